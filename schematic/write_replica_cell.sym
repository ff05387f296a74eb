v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write_replica_cell.sym   bitcell copy of the write replica, its data latch and flip detector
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
B 5 -92.5 -92.5 -87.5 -87.5 {name=BL dir=inout}
T {BL} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=BLB dir=inout}
T {BLB} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=WL dir=in}
T {WL} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=OPEN dir=in}
T {OPEN} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=OPENB dir=in}
T {OPENB} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=WENB dir=in}
T {WENB} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=D dir=out}
T {D} -65 24 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=WDONE dir=out}
T {WDONE} -65 44 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=VDD dir=inout}
T {VDD} -65 64 0 0 0.2 0.2 {}
L 4 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=VSS dir=inout}
T {VSS} -65 84 0 0 0.2 0.2 {}
T {@symname} 0 -126 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -126 0 0 0.2 0.2 {}
