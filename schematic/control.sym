v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* control.sym   control block of the macro with its replica column, dummy rows and write replica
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
L 4 -70 -320 70 -320 {}
L 4 70 -320 70 320 {}
L 4 70 320 -70 320 {}
L 4 -70 320 -70 -320 {}
L 4 -90 -300 -70 -300 {}
B 5 -92.5 -302.5 -87.5 -297.5 {name=CLK dir=in}
T {CLK} -65 -306 0 0 0.2 0.2 {}
L 4 -90 -280 -70 -280 {}
B 5 -92.5 -282.5 -87.5 -277.5 {name=CE dir=in}
T {CE} -65 -286 0 0 0.2 0.2 {}
L 4 -90 -260 -70 -260 {}
B 5 -92.5 -262.5 -87.5 -257.5 {name=WE dir=in}
T {WE} -65 -266 0 0 0.2 0.2 {}
L 4 -90 -240 -70 -240 {}
B 5 -92.5 -242.5 -87.5 -237.5 {name=A0 dir=in}
T {A0} -65 -246 0 0 0.2 0.2 {}
L 4 -90 -220 -70 -220 {}
B 5 -92.5 -222.5 -87.5 -217.5 {name=A1 dir=in}
T {A1} -65 -226 0 0 0.2 0.2 {}
L 4 -90 -200 -70 -200 {}
B 5 -92.5 -202.5 -87.5 -197.5 {name=A2 dir=in}
T {A2} -65 -206 0 0 0.2 0.2 {}
L 4 -90 -180 -70 -180 {}
B 5 -92.5 -182.5 -87.5 -177.5 {name=A3 dir=in}
T {A3} -65 -186 0 0 0.2 0.2 {}
L 4 -90 -160 -70 -160 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=A4 dir=in}
T {A4} -65 -166 0 0 0.2 0.2 {}
L 4 -90 -140 -70 -140 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=A5 dir=in}
T {A5} -65 -146 0 0 0.2 0.2 {}
L 4 -90 -120 -70 -120 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=AL2 dir=out}
T {AL2} -65 -126 0 0 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=AL3 dir=out}
T {AL3} -65 -106 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=AL4 dir=out}
T {AL4} -65 -86 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=AL5 dir=out}
T {AL5} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=SEL0 dir=out}
T {SEL0} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=SEL1 dir=out}
T {SEL1} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=SEL2 dir=out}
T {SEL2} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=SEL3 dir=out}
T {SEL3} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=SELB0 dir=out}
T {SELB0} -65 34 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=SELB1 dir=out}
T {SELB1} -65 54 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=SELB2 dir=out}
T {SELB2} -65 74 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=SELB3 dir=out}
T {SELB3} -65 94 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
B 5 -92.5 117.5 -87.5 122.5 {name=PRE dir=out}
T {PRE} -65 114 0 0 0.2 0.2 {}
L 4 -90 140 -70 140 {}
B 5 -92.5 137.5 -87.5 142.5 {name=ACC dir=out}
T {ACC} -65 134 0 0 0.2 0.2 {}
L 4 -90 160 -70 160 {}
B 5 -92.5 157.5 -87.5 162.5 {name=WEN dir=out}
T {WEN} -65 154 0 0 0.2 0.2 {}
L 4 -90 180 -70 180 {}
B 5 -92.5 177.5 -87.5 182.5 {name=WLEN dir=out}
T {WLEN} -65 174 0 0 0.2 0.2 {}
L 4 -90 200 -70 200 {}
B 5 -92.5 197.5 -87.5 202.5 {name=SE dir=out}
T {SE} -65 194 0 0 0.2 0.2 {}
L 4 -90 220 -70 220 {}
B 5 -92.5 217.5 -87.5 222.5 {name=LE dir=out}
T {LE} -65 214 0 0 0.2 0.2 {}
L 4 -90 240 -70 240 {}
B 5 -92.5 237.5 -87.5 242.5 {name=CEB dir=out}
T {CEB} -65 234 0 0 0.2 0.2 {}
L 4 -90 260 -70 260 {}
B 5 -92.5 257.5 -87.5 262.5 {name=RBL dir=inout}
T {RBL} -65 254 0 0 0.2 0.2 {}
L 4 -90 280 -70 280 {}
B 5 -92.5 277.5 -87.5 282.5 {name=VDD dir=inout}
T {VDD} -65 274 0 0 0.2 0.2 {}
L 4 -90 300 -70 300 {}
B 5 -92.5 297.5 -87.5 302.5 {name=VSS dir=inout}
T {VSS} -65 294 0 0 0.2 0.2 {}
T {@symname} 0 -336 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -336 0 0 0.2 0.2 {}
