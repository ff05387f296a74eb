v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* row_periphery.sym   row decoder and wordline drivers of sixteen rows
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
L 4 -70 -250 70 -250 {}
L 4 70 -250 70 250 {}
L 4 70 250 -70 250 {}
L 4 -70 250 -70 -250 {}
L 4 -90 -230 -70 -230 {}
B 5 -92.5 -232.5 -87.5 -227.5 {name=A2 dir=in}
T {A2} -65 -236 0 0 0.2 0.2 {}
L 4 -90 -210 -70 -210 {}
B 5 -92.5 -212.5 -87.5 -207.5 {name=A3 dir=in}
T {A3} -65 -216 0 0 0.2 0.2 {}
L 4 -90 -190 -70 -190 {}
B 5 -92.5 -192.5 -87.5 -187.5 {name=A4 dir=in}
T {A4} -65 -196 0 0 0.2 0.2 {}
L 4 -90 -170 -70 -170 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=A5 dir=in}
T {A5} -65 -176 0 0 0.2 0.2 {}
L 4 -90 -150 -70 -150 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=WLEN dir=in}
T {WLEN} -65 -156 0 0 0.2 0.2 {}
L 4 -90 -130 -70 -130 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=CEB dir=in}
T {CEB} -65 -136 0 0 0.2 0.2 {}
L 4 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=WL0 dir=out}
T {WL0} -65 -116 0 0 0.2 0.2 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=WL1 dir=out}
T {WL1} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=WL2 dir=out}
T {WL2} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=WL3 dir=out}
T {WL3} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=WL4 dir=out}
T {WL4} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=WL5 dir=out}
T {WL5} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=WL6 dir=out}
T {WL6} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=WL7 dir=out}
T {WL7} -65 24 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=WL8 dir=out}
T {WL8} -65 44 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=WL9 dir=out}
T {WL9} -65 64 0 0 0.2 0.2 {}
L 4 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=WL10 dir=out}
T {WL10} -65 84 0 0 0.2 0.2 {}
L 4 -90 110 -70 110 {}
B 5 -92.5 107.5 -87.5 112.5 {name=WL11 dir=out}
T {WL11} -65 104 0 0 0.2 0.2 {}
L 4 -90 130 -70 130 {}
B 5 -92.5 127.5 -87.5 132.5 {name=WL12 dir=out}
T {WL12} -65 124 0 0 0.2 0.2 {}
L 4 -90 150 -70 150 {}
B 5 -92.5 147.5 -87.5 152.5 {name=WL13 dir=out}
T {WL13} -65 144 0 0 0.2 0.2 {}
L 4 -90 170 -70 170 {}
B 5 -92.5 167.5 -87.5 172.5 {name=WL14 dir=out}
T {WL14} -65 164 0 0 0.2 0.2 {}
L 4 -90 190 -70 190 {}
B 5 -92.5 187.5 -87.5 192.5 {name=WL15 dir=out}
T {WL15} -65 184 0 0 0.2 0.2 {}
L 4 -90 210 -70 210 {}
B 5 -92.5 207.5 -87.5 212.5 {name=VDD dir=inout}
T {VDD} -65 204 0 0 0.2 0.2 {}
L 4 -90 230 -70 230 {}
B 5 -92.5 227.5 -87.5 232.5 {name=VSS dir=inout}
T {VSS} -65 224 0 0 0.2 0.2 {}
T {@symname} 0 -266 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -266 0 0 0.2 0.2 {}
