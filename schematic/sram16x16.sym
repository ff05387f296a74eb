v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sram16x16.sym   16x16 SRAM with replica column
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
L 4 -70 -200 70 -200 {}
L 4 70 -200 70 200 {}
L 4 70 200 -70 200 {}
L 4 -70 200 -70 -200 {}
L 4 -90 -180 -70 -180 {}
B 5 -92.5 -182.5 -87.5 -177.5 {name=CLK dir=in}
T {CLK} -65 -186 0 0 0.2 0.2 {}
L 4 -90 -160 -70 -160 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=CE dir=in}
T {CE} -65 -166 0 0 0.2 0.2 {}
L 4 -90 -140 -70 -140 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=WE dir=in}
T {WE} -65 -146 0 0 0.2 0.2 {}
L 4 -90 -120 -70 -120 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=A0 dir=in}
T {A0} -65 -126 0 0 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=A1 dir=in}
T {A1} -65 -106 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=A2 dir=in}
T {A2} -65 -86 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=A3 dir=in}
T {A3} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=A4 dir=in}
T {A4} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=A5 dir=in}
T {A5} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=D0 dir=in}
T {D0} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=D1 dir=in}
T {D1} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=D2 dir=in}
T {D2} -65 34 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=D3 dir=in}
T {D3} -65 54 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=Q0 dir=out}
T {Q0} -65 74 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=Q1 dir=out}
T {Q1} -65 94 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
B 5 -92.5 117.5 -87.5 122.5 {name=Q2 dir=out}
T {Q2} -65 114 0 0 0.2 0.2 {}
L 4 -90 140 -70 140 {}
B 5 -92.5 137.5 -87.5 142.5 {name=Q3 dir=out}
T {Q3} -65 134 0 0 0.2 0.2 {}
L 4 -90 160 -70 160 {}
B 5 -92.5 157.5 -87.5 162.5 {name=VDD dir=inout}
T {VDD} -65 154 0 0 0.2 0.2 {}
L 4 -90 180 -70 180 {}
B 5 -92.5 177.5 -87.5 182.5 {name=VSS dir=inout}
T {VSS} -65 174 0 0 0.2 0.2 {}
T {@symname} 0 -216 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -216 0 0 0.2 0.2 {}
