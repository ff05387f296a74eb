v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sense_amplifier.sym   StrongARM sense amplifier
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
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 0 -70 0 {}
L 4 -90 30 -70 30 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=DL dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=DLB dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=SE dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=OUT dir=out}
B 5 87.5 17.5 92.5 22.5 {name=OUTB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {DL} -65 -36 0 0 0.2 0.2 {}
T {DLB} -65 -6 0 0 0.2 0.2 {}
T {SE} -65 24 0 0 0.2 0.2 {}
T {OUT} 65 -26 0 1 0.2 0.2 {}
T {OUTB} 65 14 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -76 0 0 0.2 0.2 {}
