v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sense_amplifier.sch   StrongARM sense amplifier, lvt input pair
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/sense_amplifier_write.tcl from layout/params/sense_amp.tcl.} 0 -120 0 0 0.3 0.3 {}
T {One device a finger. XD1 to XD4 are the pair's dummies, tied off.} 0 -90 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=DL}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=DLB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=SE}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=OUTB}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=XT1 W=1.00 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=T}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=SE}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=XT2 W=1.00 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 90 0 1 {name=l5 lab=T}
C {devices/lab_pin.sym} 280 120 0 0 {name=l6 lab=SE}
C {devices/lab_pin.sym} 320 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 120 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=XT3 W=1.00 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 210 0 1 {name=l9 lab=T}
C {devices/lab_pin.sym} 280 240 0 0 {name=l10 lab=SE}
C {devices/lab_pin.sym} 320 270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 240 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=XT4 W=1.00 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 330 0 1 {name=l13 lab=T}
C {devices/lab_pin.sym} 280 360 0 0 {name=l14 lab=SE}
C {devices/lab_pin.sym} 320 390 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 360 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=XA1 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=DL}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=T}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 120 0 0 {name=XA2 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 90 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 480 120 0 0 {name=l22 lab=DL}
C {devices/lab_pin.sym} 520 150 0 1 {name=l23 lab=T}
C {devices/lab_pin.sym} 520 120 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 240 0 0 {name=XA3 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 210 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 480 240 0 0 {name=l26 lab=DL}
C {devices/lab_pin.sym} 520 270 0 1 {name=l27 lab=T}
C {devices/lab_pin.sym} 520 240 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 360 0 0 {name=XA4 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 330 0 1 {name=l29 lab=X}
C {devices/lab_pin.sym} 480 360 0 0 {name=l30 lab=DL}
C {devices/lab_pin.sym} 520 390 0 1 {name=l31 lab=T}
C {devices/lab_pin.sym} 520 360 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 480 0 0 {name=XA5 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 450 0 1 {name=l33 lab=X}
C {devices/lab_pin.sym} 480 480 0 0 {name=l34 lab=DL}
C {devices/lab_pin.sym} 520 510 0 1 {name=l35 lab=T}
C {devices/lab_pin.sym} 520 480 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=XA6 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 570 0 1 {name=l37 lab=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l38 lab=DL}
C {devices/lab_pin.sym} 520 630 0 1 {name=l39 lab=T}
C {devices/lab_pin.sym} 520 600 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 720 0 0 {name=XA7 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 690 0 1 {name=l41 lab=X}
C {devices/lab_pin.sym} 480 720 0 0 {name=l42 lab=DL}
C {devices/lab_pin.sym} 520 750 0 1 {name=l43 lab=T}
C {devices/lab_pin.sym} 520 720 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 840 0 0 {name=XA8 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 810 0 1 {name=l45 lab=X}
C {devices/lab_pin.sym} 480 840 0 0 {name=l46 lab=DL}
C {devices/lab_pin.sym} 520 870 0 1 {name=l47 lab=T}
C {devices/lab_pin.sym} 520 840 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=XB1 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l49 lab=Y}
C {devices/lab_pin.sym} 680 0 0 0 {name=l50 lab=DLB}
C {devices/lab_pin.sym} 720 30 0 1 {name=l51 lab=T}
C {devices/lab_pin.sym} 720 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 120 0 0 {name=XB2 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 90 0 1 {name=l53 lab=Y}
C {devices/lab_pin.sym} 680 120 0 0 {name=l54 lab=DLB}
C {devices/lab_pin.sym} 720 150 0 1 {name=l55 lab=T}
C {devices/lab_pin.sym} 720 120 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 240 0 0 {name=XB3 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 210 0 1 {name=l57 lab=Y}
C {devices/lab_pin.sym} 680 240 0 0 {name=l58 lab=DLB}
C {devices/lab_pin.sym} 720 270 0 1 {name=l59 lab=T}
C {devices/lab_pin.sym} 720 240 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 360 0 0 {name=XB4 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 330 0 1 {name=l61 lab=Y}
C {devices/lab_pin.sym} 680 360 0 0 {name=l62 lab=DLB}
C {devices/lab_pin.sym} 720 390 0 1 {name=l63 lab=T}
C {devices/lab_pin.sym} 720 360 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 480 0 0 {name=XB5 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 450 0 1 {name=l65 lab=Y}
C {devices/lab_pin.sym} 680 480 0 0 {name=l66 lab=DLB}
C {devices/lab_pin.sym} 720 510 0 1 {name=l67 lab=T}
C {devices/lab_pin.sym} 720 480 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=XB6 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 570 0 1 {name=l69 lab=Y}
C {devices/lab_pin.sym} 680 600 0 0 {name=l70 lab=DLB}
C {devices/lab_pin.sym} 720 630 0 1 {name=l71 lab=T}
C {devices/lab_pin.sym} 720 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 720 0 0 {name=XB7 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 690 0 1 {name=l73 lab=Y}
C {devices/lab_pin.sym} 680 720 0 0 {name=l74 lab=DLB}
C {devices/lab_pin.sym} 720 750 0 1 {name=l75 lab=T}
C {devices/lab_pin.sym} 720 720 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 840 0 0 {name=XB8 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 810 0 1 {name=l77 lab=Y}
C {devices/lab_pin.sym} 680 840 0 0 {name=l78 lab=DLB}
C {devices/lab_pin.sym} 720 870 0 1 {name=l79 lab=T}
C {devices/lab_pin.sym} 720 840 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=XD1 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l81 lab=T}
C {devices/lab_pin.sym} 880 0 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 920 30 0 1 {name=l83 lab=T}
C {devices/lab_pin.sym} 920 0 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 120 0 0 {name=XD2 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 90 0 1 {name=l85 lab=T}
C {devices/lab_pin.sym} 880 120 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 920 150 0 1 {name=l87 lab=T}
C {devices/lab_pin.sym} 920 120 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 240 0 0 {name=XD3 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 210 0 1 {name=l89 lab=T}
C {devices/lab_pin.sym} 880 240 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 920 270 0 1 {name=l91 lab=T}
C {devices/lab_pin.sym} 920 240 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 360 0 0 {name=XD4 W=0.50 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 330 0 1 {name=l93 lab=T}
C {devices/lab_pin.sym} 880 360 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 920 390 0 1 {name=l95 lab=T}
C {devices/lab_pin.sym} 920 360 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=XN1_1 W=1.00 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l97 lab=ON}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l98 lab=OP}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l99 lab=X}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 120 0 0 {name=XN1_2 W=1.00 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l101 lab=ON}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l102 lab=OP}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l103 lab=X}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=XN2_1 W=1.00 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l105 lab=OP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l106 lab=ON}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l107 lab=Y}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 120 0 0 {name=XN2_2 W=1.00 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l109 lab=OP}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l110 lab=ON}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l111 lab=Y}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=XP1_1 W=1.00 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l113 lab=ON}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l114 lab=OP}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 120 0 0 {name=XP1_2 W=1.00 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l117 lab=ON}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l118 lab=OP}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=XP2_1 W=1.00 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l121 lab=OP}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l122 lab=ON}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=XP2_2 W=1.00 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l125 lab=OP}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l126 lab=ON}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=XR1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l129 lab=X}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l130 lab=SE}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=XR2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l133 lab=ON}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l134 lab=SE}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=XR3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l137 lab=OP}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l138 lab=SE}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=XR4 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l141 lab=Y}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l142 lab=SE}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=XON1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l145 lab=OUT}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l146 lab=ON}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=XON2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l149 lab=OUTB}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l150 lab=OP}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 0 0 0 {name=XOP1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l153 lab=OUT}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l154 lab=ON}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=XOP2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l157 lab=OUTB}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l158 lab=OP}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l160 lab=VDD}
