v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* precharge.sym   precharge and equalise of four columns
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
L 4 -70 -110 70 -110 {}
L 4 70 -110 70 110 {}
L 4 70 110 -70 110 {}
L 4 -70 110 -70 -110 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=BL0 dir=inout}
T {BL0} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=BLB0 dir=inout}
T {BLB0} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=BL1 dir=inout}
T {BL1} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=BLB1 dir=inout}
T {BLB1} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=BL2 dir=inout}
T {BL2} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=BLB2 dir=inout}
T {BLB2} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=BL3 dir=inout}
T {BL3} -65 24 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=BLB3 dir=inout}
T {BLB3} -65 44 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=PRE_N dir=in}
T {PRE_N} -65 64 0 0 0.2 0.2 {}
L 4 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=VDD dir=inout}
T {VDD} -65 84 0 0 0.2 0.2 {}
T {@symname} 0 -126 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -126 0 0 0.2 0.2 {}
