* a width that is not a number, for the leakage tests
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.4o nf=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends inv
