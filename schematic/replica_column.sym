v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* replica_column.sym   replica bitline cut at r of h rows and its dead segment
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
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=RBL dir=inout}
T {RBL} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=RWL dir=in}
T {RWL} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=VDD dir=inout}
T {VDD} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=VSS dir=inout}
T {VSS} -65 24 0 0 0.2 0.2 {}
T {@symname} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {@name} 72 -66 0 0 0.2 0.2 {}
