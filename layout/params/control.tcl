# ----------------------------------------------------------------------------
# control.tcl   replica column, dummy rows, write replica and control block
# ----------------------------------------------------------------------------
# Read by schematic/control_write.tcl, which types out the schematics, and
# by the study and benches of the read path. The macro's layout is to read
# the same file.
#
# Replica column of h = 16 rows: the n cells nearest the column periphery
# are bitcell_replica with their gates on RWL, the next r - n are
# bitcell_load on the replica bitline RBL, and the h - r above the cut sit
# on a dead bitline tied to VDD. RBL carries nothing else but its precharge
# and the detector's input.

set replica {
    h  16
    r  16
    n  1
}

# Widths and lengths in um, per finger. The timing path from wl_en to the
# wordline and to SE is lvt (T2-1). A lvt pfet that is off in standby with
# the supply across it is drawn at L = 0.50 um, where it leaks 0.23 nA/um
# at tt; one that is on in standby (its gate's output high) at 0.35 um.
# XAN/XAP and XRN/XRP, the NAND and driver of RWL and of the wordline copy
# WLX, are the row periphery's XAN/XAP and XDN/XDP, checked by the writer;
# their drivers sit on VVDD, switched by the header XH, as in the row
# periphery. The large drivers sit on VDD, because their loads would sag a
# switched rail.
#   XL  logic before wl_en          XK  input latches
#   XF  wl_en, the SR flip-flop's   XT  timing gates, output high in standby
#       output                      XU  timing gates, output low in standby
#   XEP pull-ups of the gates that end wl_en and WLEN
#   XD  detector and its copy       XB  drivers of ACC, SEL, LE, WEN, SEB
#   XG  drivers of PRE, SE, WLEN    XPC replica bitline precharge
#   XH  header of VVDD              XVC gate capacitance on VVDD

set control_sizes {
    XLN  {model nfet_01v8      w 0.42  l 0.15  fingers 1}
    XLP  {model pfet_01v8_lvt  w 0.84  l 0.50  fingers 1}
    XKN  {model nfet_01v8      w 1.00  l 0.15  fingers 1}
    XKP  {model pfet_01v8_lvt  w 1.00  l 0.50  fingers 1}
    XFN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 2}
    XFP  {model pfet_01v8_lvt  w 1.00  l 0.50  fingers 8}
    XTN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 1}
    XTP  {model pfet_01v8_lvt  w 0.84  l 0.35  fingers 1}
    XEP  {model pfet_01v8_lvt  w 1.00  l 0.35  fingers 4}
    XUN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 1}
    XUP  {model pfet_01v8_lvt  w 0.84  l 0.50  fingers 1}
    XDN  {model nfet_01v8_lvt  w 0.84  l 0.30  fingers 3}
    XDP  {model pfet_01v8_lvt  w 1.00  l 0.50  fingers 3}
    XBN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 2}
    XBP  {model pfet_01v8_lvt  w 1.00  l 0.50  fingers 3}
    XGN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 6}
    XGP  {model pfet_01v8_lvt  w 2.00  l 0.50  fingers 12}
    XAN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 1}
    XAP  {model pfet_01v8_lvt  w 0.42  l 0.35  fingers 1}
    XRN  {model nfet_01v8_lvt  w 0.84  l 0.15  fingers 2}
    XRP  {model pfet_01v8_lvt  w 3.00  l 0.35  fingers 1}
    XPC  {model pfet_01v8_lvt  w 1.50  l 0.50  fingers 1}
    XH   {model pfet_01v8      w 1.00  l 0.20  fingers 32}
    XVC  {model nfet_01v8      w 2.00  l 1.00  fingers 72}
}
