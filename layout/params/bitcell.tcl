# ----------------------------------------------------------------------------
# bitcell.tcl   device sizes of the 6T bitcell
# ----------------------------------------------------------------------------
# Names follow the schematic. XPD1, XPG1 and XPU1 hold Q on the BL side.
# Widths and lengths in um.

set bitcell_sizes {
    XPD1  {w 0.96  l 0.15}
    XPD2  {w 0.96  l 0.15}
    XPG1  {w 0.63  l 0.90}
    XPG2  {w 0.63  l 0.90}
    XPU1  {w 0.42  l 0.50}
    XPU2  {w 0.42  l 0.50}
}
