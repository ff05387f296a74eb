v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* control_logic.sym   input latches, SR flip-flop, read and write timing, standby header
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
L 4 -70 -430 70 -430 {}
L 4 70 -430 70 430 {}
L 4 70 430 -70 430 {}
L 4 -70 430 -70 -430 {}
L 4 -90 -410 -70 -410 {}
B 5 -92.5 -412.5 -87.5 -407.5 {name=CLK dir=in}
T {CLK} -65 -416 0 0 0.2 0.2 {}
L 4 -90 -390 -70 -390 {}
B 5 -92.5 -392.5 -87.5 -387.5 {name=CE dir=in}
T {CE} -65 -396 0 0 0.2 0.2 {}
L 4 -90 -370 -70 -370 {}
B 5 -92.5 -372.5 -87.5 -367.5 {name=WE dir=in}
T {WE} -65 -376 0 0 0.2 0.2 {}
L 4 -90 -350 -70 -350 {}
B 5 -92.5 -352.5 -87.5 -347.5 {name=A0 dir=in}
T {A0} -65 -356 0 0 0.2 0.2 {}
L 4 -90 -330 -70 -330 {}
B 5 -92.5 -332.5 -87.5 -327.5 {name=A1 dir=in}
T {A1} -65 -336 0 0 0.2 0.2 {}
L 4 -90 -310 -70 -310 {}
B 5 -92.5 -312.5 -87.5 -307.5 {name=A2 dir=in}
T {A2} -65 -316 0 0 0.2 0.2 {}
L 4 -90 -290 -70 -290 {}
B 5 -92.5 -292.5 -87.5 -287.5 {name=A3 dir=in}
T {A3} -65 -296 0 0 0.2 0.2 {}
L 4 -90 -270 -70 -270 {}
B 5 -92.5 -272.5 -87.5 -267.5 {name=A4 dir=in}
T {A4} -65 -276 0 0 0.2 0.2 {}
L 4 -90 -250 -70 -250 {}
B 5 -92.5 -252.5 -87.5 -247.5 {name=A5 dir=in}
T {A5} -65 -256 0 0 0.2 0.2 {}
L 4 -90 -230 -70 -230 {}
B 5 -92.5 -232.5 -87.5 -227.5 {name=RBL dir=inout}
T {RBL} -65 -236 0 0 0.2 0.2 {}
L 4 -90 -210 -70 -210 {}
B 5 -92.5 -212.5 -87.5 -207.5 {name=OC dir=in}
T {OC} -65 -216 0 0 0.2 0.2 {}
L 4 -90 -190 -70 -190 {}
B 5 -92.5 -192.5 -87.5 -187.5 {name=OCB dir=in}
T {OCB} -65 -196 0 0 0.2 0.2 {}
L 4 -90 -170 -70 -170 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=WDONE dir=in}
T {WDONE} -65 -176 0 0 0.2 0.2 {}
L 4 -90 -150 -70 -150 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=AL2 dir=out}
T {AL2} -65 -156 0 0 0.2 0.2 {}
L 4 -90 -130 -70 -130 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=AL3 dir=out}
T {AL3} -65 -136 0 0 0.2 0.2 {}
L 4 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=AL4 dir=out}
T {AL4} -65 -116 0 0 0.2 0.2 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=AL5 dir=out}
T {AL5} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=SEL0 dir=out}
T {SEL0} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=SEL1 dir=out}
T {SEL1} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=SEL2 dir=out}
T {SEL2} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=SEL3 dir=out}
T {SEL3} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=SELB0 dir=out}
T {SELB0} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=SELB1 dir=out}
T {SELB1} -65 24 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=SELB2 dir=out}
T {SELB2} -65 44 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=SELB3 dir=out}
T {SELB3} -65 64 0 0 0.2 0.2 {}
L 4 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=SELW dir=out}
T {SELW} -65 84 0 0 0.2 0.2 {}
L 4 -90 110 -70 110 {}
B 5 -92.5 107.5 -87.5 112.5 {name=SELWB dir=out}
T {SELWB} -65 104 0 0 0.2 0.2 {}
L 4 -90 130 -70 130 {}
B 5 -92.5 127.5 -87.5 132.5 {name=PRE dir=out}
T {PRE} -65 124 0 0 0.2 0.2 {}
L 4 -90 150 -70 150 {}
B 5 -92.5 147.5 -87.5 152.5 {name=ACC dir=out}
T {ACC} -65 144 0 0 0.2 0.2 {}
L 4 -90 170 -70 170 {}
B 5 -92.5 167.5 -87.5 172.5 {name=WEN dir=out}
T {WEN} -65 164 0 0 0.2 0.2 {}
L 4 -90 190 -70 190 {}
B 5 -92.5 187.5 -87.5 192.5 {name=WENB dir=out}
T {WENB} -65 184 0 0 0.2 0.2 {}
L 4 -90 210 -70 210 {}
B 5 -92.5 207.5 -87.5 212.5 {name=OPEN dir=out}
T {OPEN} -65 204 0 0 0.2 0.2 {}
L 4 -90 230 -70 230 {}
B 5 -92.5 227.5 -87.5 232.5 {name=OPENB dir=out}
T {OPENB} -65 224 0 0 0.2 0.2 {}
L 4 -90 250 -70 250 {}
B 5 -92.5 247.5 -87.5 252.5 {name=WLEN dir=out}
T {WLEN} -65 244 0 0 0.2 0.2 {}
L 4 -90 270 -70 270 {}
B 5 -92.5 267.5 -87.5 272.5 {name=WLX dir=out}
T {WLX} -65 264 0 0 0.2 0.2 {}
L 4 -90 290 -70 290 {}
B 5 -92.5 287.5 -87.5 292.5 {name=RWL dir=out}
T {RWL} -65 284 0 0 0.2 0.2 {}
L 4 -90 310 -70 310 {}
B 5 -92.5 307.5 -87.5 312.5 {name=SE dir=out}
T {SE} -65 304 0 0 0.2 0.2 {}
L 4 -90 330 -70 330 {}
B 5 -92.5 327.5 -87.5 332.5 {name=LE dir=out}
T {LE} -65 324 0 0 0.2 0.2 {}
L 4 -90 350 -70 350 {}
B 5 -92.5 347.5 -87.5 352.5 {name=CEB dir=out}
T {CEB} -65 344 0 0 0.2 0.2 {}
L 4 -90 370 -70 370 {}
B 5 -92.5 367.5 -87.5 372.5 {name=VVDD dir=inout}
T {VVDD} -65 364 0 0 0.2 0.2 {}
L 4 -90 390 -70 390 {}
B 5 -92.5 387.5 -87.5 392.5 {name=VDD dir=inout}
T {VDD} -65 384 0 0 0.2 0.2 {}
L 4 -90 410 -70 410 {}
B 5 -92.5 407.5 -87.5 412.5 {name=VSS dir=inout}
T {VSS} -65 404 0 0 0.2 0.2 {}
T {@symname} 0 -446 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -446 0 0 0.2 0.2 {}
