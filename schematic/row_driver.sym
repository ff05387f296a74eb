v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* row_driver.sym   wordline drivers of four rows, pull-ups on VVDD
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
L 4 -70 -120 70 -120 {}
L 4 70 -120 70 120 {}
L 4 70 120 -70 120 {}
L 4 -70 120 -70 -120 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=WLB0 dir=in}
T {WLB0} -65 -106 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=WLB1 dir=in}
T {WLB1} -65 -86 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=WLB2 dir=in}
T {WLB2} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=WLB3 dir=in}
T {WLB3} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=WL0 dir=out}
T {WL0} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=WL1 dir=out}
T {WL1} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=WL2 dir=out}
T {WL2} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=WL3 dir=out}
T {WL3} -65 34 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=VVDD dir=inout}
T {VVDD} -65 54 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=VDD dir=inout}
T {VDD} -65 74 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=VSS dir=inout}
T {VSS} -65 94 0 0 0.2 0.2 {}
T {@symname} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -136 0 0 0.2 0.2 {}
