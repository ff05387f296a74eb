v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bitcell_load_frame.sym   load bitcell with its well and substrate strap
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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -54 -34 54 -34 {}
L 4 54 -34 54 34 {}
L 4 54 34 -54 34 {}
L 4 -54 34 -54 -34 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=WL dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {BL} -50 -26 0 0 0.2 0.2 {}
T {BLB} 50 -26 0 1 0.2 0.2 {}
T {WL} -50 14 0 0 0.2 0.2 {}
T {VDD} 0 -32 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 18 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 62 -56 0 0 0.2 0.2 {}
