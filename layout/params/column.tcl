# ----------------------------------------------------------------------------
# column.tcl   device sizes of the column periphery of one bit
# ----------------------------------------------------------------------------
# Widths and lengths in um, per finger. Read by the layout generators of
# layout/lib/column.tcl and by schematic/column_write.tcl, which types out
# the schematics. Every pfet_01v8 that is off in standby is drawn at L of at
# least 0.20 um (Section 5.3 of the plan); the precharge devices are on in
# standby, and the mux pfets are off with both ends at VDD.

set column_sizes {
    XPC  {model pfet_01v8  w 0.84  l 0.15  fingers 1}
    XEQ  {model pfet_01v8  w 0.42  l 0.15  fingers 1}
    XMN  {model nfet_01v8  w 1.00  l 0.15  fingers 1}
    XMP  {model pfet_01v8  w 1.00  l 0.15  fingers 1}
    XDC  {model pfet_01v8  w 0.84  l 0.15  fingers 1}
    XDE  {model pfet_01v8  w 0.42  l 0.15  fingers 1}
    XWD  {model nfet_01v8  w 1.00  l 0.15  fingers 2}
    XLN  {model nfet_01v8  w 0.42  l 0.15  fingers 1}
    XLP  {model pfet_01v8  w 0.84  l 0.20  fingers 1}
    XKN  {model nfet_01v8  w 0.42  l 0.15  fingers 1}
    XKP  {model pfet_01v8  w 0.42  l 0.20  fingers 1}
    XBN  {model nfet_01v8  w 0.84  l 0.15  fingers 1}
    XBP  {model pfet_01v8  w 0.84  l 0.20  fingers 2}
}
