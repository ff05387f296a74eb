v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write_replica.sym   write replica: bitcell copy on a loaded column, written through a column slice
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
L 4 -70 -140 70 -140 {}
L 4 70 -140 70 140 {}
L 4 70 140 -70 140 {}
L 4 -70 140 -70 -140 {}
L 4 -90 -120 -70 -120 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=WL dir=in}
T {WL} -65 -126 0 0 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=PRE dir=in}
T {PRE} -65 -106 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=SELW dir=in}
T {SELW} -65 -86 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=SELWB dir=in}
T {SELWB} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=CLK dir=in}
T {CLK} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=ACC dir=in}
T {ACC} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=WEN dir=in}
T {WEN} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=WENB dir=in}
T {WENB} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=OPEN dir=in}
T {OPEN} -65 34 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=OPENB dir=in}
T {OPENB} -65 54 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=WDONE dir=out}
T {WDONE} -65 74 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=VDD dir=inout}
T {VDD} -65 94 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
B 5 -92.5 117.5 -87.5 122.5 {name=VSS dir=inout}
T {VSS} -65 114 0 0 0.2 0.2 {}
T {@symname} 0 -156 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -156 0 0 0.2 0.2 {}
