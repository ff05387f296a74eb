# ----------------------------------------------------------------------------
# bitcell_greatest.tcl   bitcell range edge, every device greatest
# ----------------------------------------------------------------------------

set bitcell_sizes {
    XPD1  {w 1.30  l 1.00}
    XPD2  {w 1.30  l 1.00}
    XPG1  {w 0.84  l 1.00}
    XPG2  {w 0.84  l 1.00}
    XPU1  {w 0.84  l 1.00}
    XPU2  {w 0.84  l 1.00}
}
