* a call with a net too few, for the leakage tests
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends inv
.subckt pair IN OUT VDD VSS
x1 IN OUT VDD inv
.ends pair
