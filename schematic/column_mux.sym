v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* column_mux.sym   4:1 transmission-gate mux onto the data lines, with their precharge
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -220 70 -220 {}
L 4 70 -220 70 220 {}
L 4 70 220 -70 220 {}
L 4 -70 220 -70 -220 {}
L 4 -90 -200 -70 -200 {}
B 5 -92.5 -202.5 -87.5 -197.5 {name=BL0 dir=inout}
T {BL0} -65 -206 0 0 0.2 0.2 {}
L 4 -90 -180 -70 -180 {}
B 5 -92.5 -182.5 -87.5 -177.5 {name=BLB0 dir=inout}
T {BLB0} -65 -186 0 0 0.2 0.2 {}
L 4 -90 -160 -70 -160 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=BL1 dir=inout}
T {BL1} -65 -166 0 0 0.2 0.2 {}
L 4 -90 -140 -70 -140 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=BLB1 dir=inout}
T {BLB1} -65 -146 0 0 0.2 0.2 {}
L 4 -90 -120 -70 -120 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=BL2 dir=inout}
T {BL2} -65 -126 0 0 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=BLB2 dir=inout}
T {BLB2} -65 -106 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=BL3 dir=inout}
T {BL3} -65 -86 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=BLB3 dir=inout}
T {BLB3} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=SEL0 dir=in}
T {SEL0} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=SEL1 dir=in}
T {SEL1} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=SEL2 dir=in}
T {SEL2} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=SEL3 dir=in}
T {SEL3} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=SELB0 dir=in}
T {SELB0} -65 34 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=SELB1 dir=in}
T {SELB1} -65 54 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=SELB2 dir=in}
T {SELB2} -65 74 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=SELB3 dir=in}
T {SELB3} -65 94 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
B 5 -92.5 117.5 -87.5 122.5 {name=PRE_N dir=in}
T {PRE_N} -65 114 0 0 0.2 0.2 {}
L 4 -90 140 -70 140 {}
B 5 -92.5 137.5 -87.5 142.5 {name=DL dir=inout}
T {DL} -65 134 0 0 0.2 0.2 {}
L 4 -90 160 -70 160 {}
B 5 -92.5 157.5 -87.5 162.5 {name=DLB dir=inout}
T {DLB} -65 154 0 0 0.2 0.2 {}
L 4 -90 180 -70 180 {}
B 5 -92.5 177.5 -87.5 182.5 {name=VDD dir=inout}
T {VDD} -65 174 0 0 0.2 0.2 {}
L 4 -90 200 -70 200 {}
B 5 -92.5 197.5 -87.5 202.5 {name=VSS dir=inout}
T {VSS} -65 194 0 0 0.2 0.2 {}
T {@symname} 0 -236 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -236 0 0 0.2 0.2 {}
