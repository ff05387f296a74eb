* replica column with r = 16, typed out by schematic/control_write.tcl for the cut test
.subckt control_logic A B
.ends
.subckt replica_column RBL RWL VDD VSS
xr0 RBL VDD RWL VDD VSS bitcell_replica
xr1 RBL VDD VSS VDD VSS bitcell_load
xr2 RBL VDD VSS VDD VSS bitcell_load
xr3 RBL VDD VSS VDD VSS bitcell_load
xr4 RBL VDD VSS VDD VSS bitcell_load
xr5 RBL VDD VSS VDD VSS bitcell_load
xr6 RBL VDD VSS VDD VSS bitcell_load
xr7 RBL VDD VSS VDD VSS bitcell_load
xr8 RBL VDD VSS VDD VSS bitcell_load
xr9 RBL VDD VSS VDD VSS bitcell_load
xr10 RBL VDD VSS VDD VSS bitcell_load
xr11 RBL VDD VSS VDD VSS bitcell_load
xr12 RBL VDD VSS VDD VSS bitcell_load
xr13 RBL VDD VSS VDD VSS bitcell_load
xr14 RBL VDD VSS VDD VSS bitcell_load
xr15 RBL VDD VSS VDD VSS bitcell_load
.ends
