v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* row_driver.sch   wordline drivers of four rows, pull-ups on VVDD
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/row_write.tcl from layout/params/row.tcl.} 0 -120 0 0 0.3 0.3 {}
T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=WLB0}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=WLB1}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=WLB2}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=WLB3}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=WL0}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=WL1}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=WL2}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=WL3}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=VVDD}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=XDN0_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=WL0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=WLB0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 160 0 0 {name=XDN0_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 130 0 1 {name=l5 lab=WL0}
C {devices/lab_pin.sym} 280 160 0 0 {name=l6 lab=WLB0}
C {devices/lab_pin.sym} 320 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=XDP0_1 W=3.00 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 30 0 1 {name=l9 lab=WL0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=WLB0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l11 lab=VVDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=XDN1_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=WL1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=WLB1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=XDN1_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 130 0 1 {name=l17 lab=WL1}
C {devices/lab_pin.sym} 680 160 0 0 {name=l18 lab=WLB1}
C {devices/lab_pin.sym} 720 190 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 720 160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=XDP1_1 W=3.00 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 30 0 1 {name=l21 lab=WL1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=WLB1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l23 lab=VVDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=XDN2_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l25 lab=WL2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l26 lab=WLB2}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=XDN2_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l29 lab=WL2}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l30 lab=WLB2}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=XDP2_1 W=3.00 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l33 lab=WL2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l34 lab=WLB2}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l35 lab=VVDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=XDN3_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l37 lab=WL3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l38 lab=WLB3}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 160 0 0 {name=XDN3_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l41 lab=WL3}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l42 lab=WLB3}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=XDP3_1 W=3.00 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l45 lab=WL3}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l46 lab=WLB3}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l47 lab=VVDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=XC_1 W=2.00 L=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 370 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l50 lab=VVDD}
C {devices/lab_pin.sym} 320 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=XC_2 W=2.00 L=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 530 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 280 560 0 0 {name=l54 lab=VVDD}
C {devices/lab_pin.sym} 320 590 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 560 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=XC_3 W=2.00 L=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 690 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 280 720 0 0 {name=l58 lab=VVDD}
C {devices/lab_pin.sym} 320 750 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 720 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=XC_4 W=2.00 L=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 850 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 280 880 0 0 {name=l62 lab=VVDD}
C {devices/lab_pin.sym} 320 910 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 880 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=XC_5 W=2.00 L=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l66 lab=VVDD}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=XC_6 W=2.00 L=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l70 lab=VVDD}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1360 0 0 {name=XC_7 W=2.00 L=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 280 1360 0 0 {name=l74 lab=VVDD}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 320 1360 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1520 0 0 {name=XC_8 W=2.00 L=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1490 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l78 lab=VVDD}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l80 lab=VSS}
