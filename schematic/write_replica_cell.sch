v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write_replica_cell.sch   bitcell copy of the write replica, its data latch and flip detector
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/control_write.tcl from layout/params/control.tcl.} 0 -120 0 0 0.3 0.3 {}
T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=WL}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=OPEN}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=OPENB}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=WENB}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=D}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=WDONE}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=XPD1 W=0.96 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=Q}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=XPU1 W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=Q}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=XPG1 W=0.63 L=0.90 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=WL}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=Q}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=XPD2 W=0.96 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=QB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=XPU2 W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l17 lab=QB}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=XPG2 W=0.63 L=0.90 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=QB}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=XBAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 lab=QBB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=QB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=XBAP W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l29 lab=QBB}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 lab=QB}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=XBBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 lab=D}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=QBB}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=XBBP W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 430 0 1 {name=l37 lab=D}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=QBB}
C {devices/lab_pin.sym} 520 370 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=XLPIP1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 430 0 1 {name=l41 lab=LP_a}
C {devices/lab_pin.sym} 680 400 0 0 {name=l42 lab=D}
C {devices/lab_pin.sym} 720 370 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=XLPIP2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 430 0 1 {name=l45 lab=PB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=OPENB}
C {devices/lab_pin.sym} 920 370 0 1 {name=l47 lab=LP_a}
C {devices/lab_pin.sym} 920 400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=XLPIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l49 lab=PB}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l50 lab=OPEN}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l51 lab=LP_b}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=XLPIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l53 lab=LP_b}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l54 lab=D}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=XLPON W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l57 lab=P}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 lab=PB}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=XLPOP W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l61 lab=P}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l62 lab=PB}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=XLPFP1 W=1.00 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 830 0 1 {name=l65 lab=LP_c}
C {devices/lab_pin.sym} 280 800 0 0 {name=l66 lab=P}
C {devices/lab_pin.sym} 320 770 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=XLPFP2 W=1.00 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 830 0 1 {name=l69 lab=PB}
C {devices/lab_pin.sym} 480 800 0 0 {name=l70 lab=OPEN}
C {devices/lab_pin.sym} 520 770 0 1 {name=l71 lab=LP_c}
C {devices/lab_pin.sym} 520 800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=XLPFN1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 770 0 1 {name=l73 lab=PB}
C {devices/lab_pin.sym} 680 800 0 0 {name=l74 lab=OPENB}
C {devices/lab_pin.sym} 720 830 0 1 {name=l75 lab=LP_d}
C {devices/lab_pin.sym} 720 800 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=XLPFN2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 770 0 1 {name=l77 lab=LP_d}
C {devices/lab_pin.sym} 880 800 0 0 {name=l78 lab=P}
C {devices/lab_pin.sym} 920 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 800 0 0 {name=XFP1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l81 lab=WDONE}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l82 lab=WENB}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l83 lab=F_a}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=XFP2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l85 lab=F_a}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l86 lab=PB}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l87 lab=F_b}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=XFP3 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l89 lab=F_b}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 800 0 0 {name=XFP4 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l93 lab=F_a}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l94 lab=P}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l95 lab=F_c}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=XFP5 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l97 lab=F_c}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=XFN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l101 lab=WDONE}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l102 lab=WENB}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=XFN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l105 lab=WDONE}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l106 lab=QB}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l107 lab=F_d}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=XFN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l109 lab=WDONE}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l110 lab=PB}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l111 lab=F_d}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1200 0 0 {name=XFN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l113 lab=F_d}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l114 lab=Q}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=XFN5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l117 lab=F_d}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l118 lab=P}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l120 lab=VSS}
