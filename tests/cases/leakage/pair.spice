* inverter into a NAND2, for the leakage tests
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.50 W=1.00 nf=1 m=2
C1 Y VSS 1f
.ends inv

.subckt nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.50 W=1.00 nf=1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.50 W=1.00 nf=1
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
.ends nand2

.subckt pair IN OUT VDD VSS
x1 IN MID VDD VSS inv
x2 MID IN OUT VDD VSS
+ nand2
.ends pair
