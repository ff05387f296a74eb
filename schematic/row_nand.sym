v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* row_nand.sym   row NANDs of four rows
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
L 4 -70 -130 70 -130 {}
L 4 70 -130 70 130 {}
L 4 70 130 -70 130 {}
L 4 -70 130 -70 -130 {}
L 4 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=PA dir=in}
T {PA} -65 -116 0 0 0.2 0.2 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=PB0 dir=in}
T {PB0} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=PB1 dir=in}
T {PB1} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=PB2 dir=in}
T {PB2} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=PB3 dir=in}
T {PB3} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=WLEN dir=in}
T {WLEN} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=WLB0 dir=out}
T {WLB0} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=WLB1 dir=out}
T {WLB1} -65 24 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=WLB2 dir=out}
T {WLB2} -65 44 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=WLB3 dir=out}
T {WLB3} -65 64 0 0 0.2 0.2 {}
L 4 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=VDD dir=inout}
T {VDD} -65 84 0 0 0.2 0.2 {}
L 4 -90 110 -70 110 {}
B 5 -92.5 107.5 -87.5 112.5 {name=VSS dir=inout}
T {VSS} -65 104 0 0 0.2 0.2 {}
T {@symname} 0 -146 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -146 0 0 0.2 0.2 {}
