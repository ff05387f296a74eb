v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* column_slice.sym   column periphery of one bit, four columns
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
L 4 -70 -270 70 -270 {}
L 4 70 -270 70 270 {}
L 4 70 270 -70 270 {}
L 4 -70 270 -70 -270 {}
L 4 -90 -250 -70 -250 {}
B 5 -92.5 -252.5 -87.5 -247.5 {name=BL0 dir=inout}
T {BL0} -65 -256 0 0 0.2 0.2 {}
L 4 -90 -230 -70 -230 {}
B 5 -92.5 -232.5 -87.5 -227.5 {name=BLB0 dir=inout}
T {BLB0} -65 -236 0 0 0.2 0.2 {}
L 4 -90 -210 -70 -210 {}
B 5 -92.5 -212.5 -87.5 -207.5 {name=BL1 dir=inout}
T {BL1} -65 -216 0 0 0.2 0.2 {}
L 4 -90 -190 -70 -190 {}
B 5 -92.5 -192.5 -87.5 -187.5 {name=BLB1 dir=inout}
T {BLB1} -65 -196 0 0 0.2 0.2 {}
L 4 -90 -170 -70 -170 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=BL2 dir=inout}
T {BL2} -65 -176 0 0 0.2 0.2 {}
L 4 -90 -150 -70 -150 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=BLB2 dir=inout}
T {BLB2} -65 -156 0 0 0.2 0.2 {}
L 4 -90 -130 -70 -130 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=BL3 dir=inout}
T {BL3} -65 -136 0 0 0.2 0.2 {}
L 4 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=BLB3 dir=inout}
T {BLB3} -65 -116 0 0 0.2 0.2 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=PRE_N dir=in}
T {PRE_N} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=SEL0 dir=in}
T {SEL0} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=SEL1 dir=in}
T {SEL1} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=SEL2 dir=in}
T {SEL2} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=SEL3 dir=in}
T {SEL3} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=SELB0 dir=in}
T {SELB0} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=SELB1 dir=in}
T {SELB1} -65 24 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=SELB2 dir=in}
T {SELB2} -65 44 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=SELB3 dir=in}
T {SELB3} -65 64 0 0 0.2 0.2 {}
L 4 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=SE dir=in}
T {SE} -65 84 0 0 0.2 0.2 {}
L 4 -90 110 -70 110 {}
B 5 -92.5 107.5 -87.5 112.5 {name=D dir=in}
T {D} -65 104 0 0 0.2 0.2 {}
L 4 -90 130 -70 130 {}
B 5 -92.5 127.5 -87.5 132.5 {name=CLK dir=in}
T {CLK} -65 124 0 0 0.2 0.2 {}
L 4 -90 150 -70 150 {}
B 5 -92.5 147.5 -87.5 152.5 {name=ACC dir=in}
T {ACC} -65 144 0 0 0.2 0.2 {}
L 4 -90 170 -70 170 {}
B 5 -92.5 167.5 -87.5 172.5 {name=WEN dir=in}
T {WEN} -65 164 0 0 0.2 0.2 {}
L 4 -90 190 -70 190 {}
B 5 -92.5 187.5 -87.5 192.5 {name=LE dir=in}
T {LE} -65 184 0 0 0.2 0.2 {}
L 4 -90 210 -70 210 {}
B 5 -92.5 207.5 -87.5 212.5 {name=Q dir=out}
T {Q} -65 204 0 0 0.2 0.2 {}
L 4 -90 230 -70 230 {}
B 5 -92.5 227.5 -87.5 232.5 {name=VDD dir=inout}
T {VDD} -65 224 0 0 0.2 0.2 {}
L 4 -90 250 -70 250 {}
B 5 -92.5 247.5 -87.5 252.5 {name=VSS dir=inout}
T {VSS} -65 244 0 0 0.2 0.2 {}
T {@symname} 0 -286 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -286 0 0 0.2 0.2 {}
