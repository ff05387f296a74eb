v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* predecoder.sym   2-to-4 predecoder on VVDD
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
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 100 {}
L 4 70 100 -70 100 {}
L 4 -70 100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=A0 dir=in}
T {A0} -65 -86 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=A1 dir=in}
T {A1} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=P0 dir=out}
T {P0} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=P1 dir=out}
T {P1} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=P2 dir=out}
T {P2} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=P3 dir=out}
T {P3} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VVDD dir=inout}
T {VVDD} -65 34 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=VDD dir=inout}
T {VDD} -65 54 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=VSS dir=inout}
T {VSS} -65 74 0 0 0.2 0.2 {}
T {@symname} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -116 0 0 0.2 0.2 {}
