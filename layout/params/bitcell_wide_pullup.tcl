# ----------------------------------------------------------------------------
# bitcell_wide_pullup.tcl   bitcell range edge, pull-ups greatest width
# ----------------------------------------------------------------------------
# A wide pfet beside a narrow nfet strip brings the pull-up's diffusion
# nearest the wordline contact.

set bitcell_sizes {
    XPD1  {w 0.42  l 0.15}
    XPD2  {w 0.42  l 0.15}
    XPG1  {w 0.42  l 0.15}
    XPG2  {w 0.42  l 0.15}
    XPU1  {w 0.84  l 0.15}
    XPU2  {w 0.84  l 0.15}
}
