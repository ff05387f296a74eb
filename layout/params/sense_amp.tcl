# ----------------------------------------------------------------------------
# sense_amp.tcl   device sizes of the sense amplifier
# ----------------------------------------------------------------------------
# Widths and lengths in um, per finger. XA and XB are the input pair on DL
# and DLB, and their fingers count per device. The sizes come from the
# schematic offset runs of doc/sense_amp.rst.

set sense_amp_sizes {
    XA     {model nfet_01v8_lvt  w 0.50  l 0.30  fingers 8}
    XB     {model nfet_01v8_lvt  w 0.50  l 0.30  fingers 8}
    XD     {model nfet_01v8_lvt  w 0.50  l 0.30  fingers 1}
    XT     {model nfet_01v8      w 1.00  l 0.30  fingers 4}
    XN     {model nfet_01v8_lvt  w 1.00  l 0.30  fingers 2}
    XP     {model pfet_01v8_lvt  w 1.00  l 0.35  fingers 2}
    XR     {model pfet_01v8_lvt  w 0.42  l 0.35  fingers 1}
    XON    {model nfet_01v8      w 0.42  l 0.15  fingers 1}
    XOP    {model pfet_01v8_lvt  w 0.84  l 0.50  fingers 1}
}

# Spacing of the guard rings from what they enclose
set sense_amp_ring_spacing 0.50
