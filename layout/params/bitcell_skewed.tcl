# ----------------------------------------------------------------------------
# bitcell_skewed.tcl   bitcell range edge, halves at opposite edges
# ----------------------------------------------------------------------------
# Each length is least on one side and greatest on the other, and the
# pull-down widths differ, so that no drawing step can lean on symmetry.

set bitcell_sizes {
    XPD1  {w 1.30  l 0.15}
    XPD2  {w 0.42  l 1.00}
    XPG1  {w 0.42  l 1.00}
    XPG2  {w 0.42  l 0.15}
    XPU1  {w 0.84  l 0.15}
    XPU2  {w 0.84  l 1.00}
}
