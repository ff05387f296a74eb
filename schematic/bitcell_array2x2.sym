v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bitcell_array2x2.sym   two rows by two columns of bitcells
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
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -60 -100 -60 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 60 -100 60 -80 {}
L 4 -120 20 -100 20 {}
L 4 -120 -20 -100 -20 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=BL0 dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=BLB0 dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=BL1 dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=BLB1 dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=WL0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=WL1 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VDD dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
T {BL0} -60 -76 0 0 0.2 0.2 {hcenter=true}
T {BLB0} -20 -76 0 0 0.2 0.2 {hcenter=true}
T {BL1} 20 -76 0 0 0.2 0.2 {hcenter=true}
T {BLB1} 60 -76 0 0 0.2 0.2 {hcenter=true}
T {WL0} -94 14 0 0 0.2 0.2 {}
T {WL1} -94 -26 0 0 0.2 0.2 {}
T {VDD} 94 -26 0 1 0.2 0.2 {}
T {VSS} 94 14 0 1 0.2 0.2 {}
T {@symname} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@name} 102 -96 0 0 0.2 0.2 {}
