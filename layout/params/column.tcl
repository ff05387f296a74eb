# ----------------------------------------------------------------------------
# column.tcl   device sizes of the column periphery of one bit
# ----------------------------------------------------------------------------
# Widths and lengths in um, per finger. Read by the layout generators of
# layout/lib/column.tcl and by schematic/column_write.tcl, which types out
# the schematics. At 1.0 V a pfet_01v8 gives 1.4 uA for 0.84/0.15 um at sf
# and -40 C, against 13 uA for a pfet_01v8_lvt at 0.84/0.35 and 66 uA for a
# nfet_01v8, so every pfet that drives an edge is lvt. Every lvt pfet is at
# L = 0.50 um, where it leaks 0.21 nA/um at tt against 2.25 nA/um at 0.35.
# The precharge pfets on the bitlines and data lines are off through a read
# and would leak the cell's read current away at 0.35 um, so XPC, XDC and
# XMP are widened to keep the precharge time and the read split.
# The input latch is written from both sides, so that its keeper (XKP) can
# be a small standard pfet. The output latch drives Q directly from the
# amplifier's outputs (XQN, XQD, XQP); its keeper inverter XKI is lvt.

set column_sizes {
    XPC  {model pfet_01v8_lvt  w 1.50  l 0.50  fingers 1}
    XEQ  {model pfet_01v8_lvt  w 0.42  l 0.50  fingers 1}
    XMN  {model nfet_01v8      w 1.00  l 0.15  fingers 1}
    XMP  {model pfet_01v8_lvt  w 1.50  l 0.50  fingers 1}
    XDC  {model pfet_01v8_lvt  w 1.50  l 0.50  fingers 1}
    XDE  {model pfet_01v8_lvt  w 0.42  l 0.50  fingers 1}
    XWD  {model nfet_01v8      w 1.00  l 0.15  fingers 2}
    XWP  {model pfet_01v8_lvt  w 0.84  l 0.50  fingers 2}
    XLN  {model nfet_01v8      w 0.42  l 0.15  fingers 1}
    XLP  {model pfet_01v8_lvt  w 0.84  l 0.50  fingers 1}
    XKP  {model pfet_01v8      w 0.42  l 0.20  fingers 1}
    XIP  {model pfet_01v8_lvt  w 0.84  l 0.50  fingers 2}
    XCP  {model pfet_01v8_lvt  w 0.84  l 0.50  fingers 2}
    XGN  {model nfet_01v8      w 0.84  l 0.15  fingers 1}
    XSN  {model nfet_01v8      w 1.00  l 0.15  fingers 2}
    XSP  {model pfet_01v8_lvt  w 0.84  l 0.50  fingers 1}
    XQN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 4}
    XQD  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 2}
    XQP  {model pfet_01v8_lvt  w 1.20  l 0.50  fingers 2}
    XKI  {model pfet_01v8_lvt  w 0.42  l 0.50  fingers 1}
}
