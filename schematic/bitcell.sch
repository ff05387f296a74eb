v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bitcell.sch   6T SRAM bitcell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -360 20 -330 {lab=BL}
N 20 -270 20 -240 {lab=Q}
N -60 -300 -20 -300 {lab=WL}
N 20 -300 110 -300 {lab=VSS}
N 320 -330 320 -270 {lab=Q}
N 280 -360 280 -240 {lab=QB}
N 320 -420 320 -390 {lab=VDD}
N 320 -210 320 -180 {lab=VSS}
N 320 -360 410 -360 {lab=VDD}
N 320 -240 410 -240 {lab=VSS}
N 320 -300 410 -300 {lab=Q}
N 220 -300 280 -300 {lab=QB}
N 680 -330 680 -270 {lab=QB}
N 720 -360 720 -240 {lab=Q}
N 680 -420 680 -390 {lab=VDD}
N 680 -210 680 -180 {lab=VSS}
N 590 -360 680 -360 {lab=VDD}
N 590 -240 680 -240 {lab=VSS}
N 590 -300 680 -300 {lab=QB}
N 720 -300 780 -300 {lab=Q}
N 980 -360 980 -330 {lab=BLB}
N 980 -270 980 -240 {lab=QB}
N 1020 -300 1060 -300 {lab=WL}
N 890 -300 980 -300 {lab=VSS}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -280 -340 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -300 -300 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=XPG1 W=0.63 L=0.90 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=XPU1 W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=XPD1 W=0.96 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 700 -360 0 1 {name=XPU2 W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 1 {name=XPD2 W=0.96 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 1 {name=XPG2 W=0.63 L=0.90 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 lab=Q}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l3 lab=WL}
C {devices/lab_pin.sym} 110 -300 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 410 -360 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 410 -240 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 410 -300 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 590 -360 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 590 -240 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 590 -300 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l16 lab=Q}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l17 lab=BLB}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l18 lab=QB}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l19 lab=WL}
C {devices/lab_pin.sym} 890 -300 0 0 {name=l20 lab=VSS}
