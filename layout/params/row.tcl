# ----------------------------------------------------------------------------
# row.tcl   device sizes of the row periphery
# ----------------------------------------------------------------------------
# Widths and lengths in um, per finger. Read by layout/lib/row.tcl and by
# schematic/row_write.tcl. The row NANDs and the wordline drivers carry the
# rising wordline, an edge of the read's timing path, so they are lvt. The
# drivers' pfets and the predecoders sit on VVDD, which the header XH cuts
# off from VDD while CEB is high in standby. XC, gate capacitance on VVDD in
# each group of drivers, supplies a wordline's charge, because the header,
# a standard pfet, carries little current at sf and -40 C.

set row_sizes {
    XDN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 2}
    XDP  {model pfet_01v8_lvt  w 3.00  l 0.35  fingers 1}
    XAN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 1}
    XAP  {model pfet_01v8_lvt  w 0.42  l 0.35  fingers 1}
    XPN  {model nfet_01v8      w 0.42  l 0.15  fingers 1}
    XPP  {model pfet_01v8      w 0.84  l 0.15  fingers 1}
    XH   {model pfet_01v8      w 1.00  l 0.20  fingers 16}
    XC   {model nfet_01v8      w 2.00  l 1.00  fingers 8}
}
