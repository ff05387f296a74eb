v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* row_nand.sch   row NANDs of four rows
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/row_write.tcl from layout/params/row.tcl.} 0 -120 0 0 0.3 0.3 {}
T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=PB0}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=PB1}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=PB2}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=PB3}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=WLEN}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=WLB0}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=WLB1}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=WLB2}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=WLB3}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=XA0N1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=WLB0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=WLEN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=M0A}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=XA0N2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=M0A}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=PB0}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=M0B}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=XA0N3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=M0B}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=PA}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=XA0P1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=WLB0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=WLEN}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=XA0P2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l17 lab=WLB0}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=PB0}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=XA0P3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=WLB0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=PA}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=XA1N1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 lab=WLB1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=WLEN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 lab=M1A}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=XA1N2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l29 lab=M1A}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 lab=PB1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l31 lab=M1B}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=XA1N3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 lab=M1B}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=PA}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=XA1P1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 430 0 1 {name=l37 lab=WLB1}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=WLEN}
C {devices/lab_pin.sym} 520 370 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=XA1P2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 430 0 1 {name=l41 lab=WLB1}
C {devices/lab_pin.sym} 680 400 0 0 {name=l42 lab=PB1}
C {devices/lab_pin.sym} 720 370 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=XA1P3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 430 0 1 {name=l45 lab=WLB1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=PA}
C {devices/lab_pin.sym} 920 370 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=XA2N1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l49 lab=WLB2}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l50 lab=WLEN}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l51 lab=M2A}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=XA2N2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l53 lab=M2A}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l54 lab=PB2}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l55 lab=M2B}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=XA2N3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l57 lab=M2B}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 lab=PA}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=XA2P1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l61 lab=WLB2}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l62 lab=WLEN}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=XA2P2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 830 0 1 {name=l65 lab=WLB2}
C {devices/lab_pin.sym} 280 800 0 0 {name=l66 lab=PB2}
C {devices/lab_pin.sym} 320 770 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=XA2P3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 830 0 1 {name=l69 lab=WLB2}
C {devices/lab_pin.sym} 480 800 0 0 {name=l70 lab=PA}
C {devices/lab_pin.sym} 520 770 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 520 800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=XA3N1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 770 0 1 {name=l73 lab=WLB3}
C {devices/lab_pin.sym} 680 800 0 0 {name=l74 lab=WLEN}
C {devices/lab_pin.sym} 720 830 0 1 {name=l75 lab=M3A}
C {devices/lab_pin.sym} 720 800 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=XA3N2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 770 0 1 {name=l77 lab=M3A}
C {devices/lab_pin.sym} 880 800 0 0 {name=l78 lab=PB3}
C {devices/lab_pin.sym} 920 830 0 1 {name=l79 lab=M3B}
C {devices/lab_pin.sym} 920 800 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 800 0 0 {name=XA3N3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l81 lab=M3B}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l82 lab=PA}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=XA3P1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l85 lab=WLB3}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l86 lab=WLEN}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=XA3P2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l89 lab=WLB3}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l90 lab=PB3}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 800 0 0 {name=XA3P3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l93 lab=WLB3}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l94 lab=PA}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l96 lab=VDD}
