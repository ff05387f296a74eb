* bitcell frame at the sizes of layout/params/bitcell.tcl, continuation lines
* as xschem writes them
.subckt bitcell_frame BL BLB WL VDD VSS
x1 BL BLB WL VDD VSS bitcell
.ends
.subckt bitcell BL BLB WL VDD VSS
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.90 nf=1
+ W=0.63 mult=1 m=1
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.50 W=0.42 nf=1 mult=1 m=1
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.50 W=0.96 nf=1 mult=1 m=1
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.50 W=0.42 nf=1 mult=1 m=1
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.96 nf=1 mult=1 m=1
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 L=0.90 W=0.63 nf=1 mult=1 m=1
.ends
