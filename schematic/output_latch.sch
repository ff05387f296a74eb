v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* output_latch.sch   output latch, set only with LE high
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/column_write.tcl from layout/params/column.tcl.} 0 -120 0 0 0.3 0.3 {}
T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=OUTB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=LE}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=XS1N_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=SN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=SM}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 160 0 0 {name=XS1N_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 130 0 1 {name=l5 lab=SN}
C {devices/lab_pin.sym} 280 160 0 0 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 320 190 0 1 {name=l7 lab=SM}
C {devices/lab_pin.sym} 320 160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=XS1N_3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 290 0 1 {name=l9 lab=SN}
C {devices/lab_pin.sym} 280 320 0 0 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 320 350 0 1 {name=l11 lab=SM}
C {devices/lab_pin.sym} 320 320 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 480 0 0 {name=XS1N_4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 450 0 1 {name=l13 lab=SN}
C {devices/lab_pin.sym} 280 480 0 0 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 320 510 0 1 {name=l15 lab=SM}
C {devices/lab_pin.sym} 320 480 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=XS2N_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=SM}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=LE}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 0 0 {name=XS2N_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 130 0 1 {name=l21 lab=SM}
C {devices/lab_pin.sym} 480 160 0 0 {name=l22 lab=LE}
C {devices/lab_pin.sym} 520 190 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 320 0 0 {name=XS2N_3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 290 0 1 {name=l25 lab=SM}
C {devices/lab_pin.sym} 480 320 0 0 {name=l26 lab=LE}
C {devices/lab_pin.sym} 520 350 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 320 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 480 0 0 {name=XS2N_4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 450 0 1 {name=l29 lab=SM}
C {devices/lab_pin.sym} 480 480 0 0 {name=l30 lab=LE}
C {devices/lab_pin.sym} 520 510 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 480 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=XS1P W=0.42 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 30 0 1 {name=l33 lab=SN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=OUT}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=XS2P W=0.42 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 30 0 1 {name=l37 lab=SN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 lab=LE}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=XQ1P_1 W=1.20 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l41 lab=Q}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l42 lab=SN}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 160 0 0 {name=XQ1P_2 W=1.20 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l45 lab=Q}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l46 lab=SN}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=XR1N_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l49 lab=Q}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l50 lab=OUTB}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l51 lab=RM}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 160 0 0 {name=XR1N_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l53 lab=Q}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l54 lab=OUTB}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l55 lab=RM}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=XR2N_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l57 lab=RM}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l58 lab=LE}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 160 0 0 {name=XR2N_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l61 lab=RM}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l62 lab=LE}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=XK1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l65 lab=QBI}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 720 0 0 {name=XK1P W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 750 0 1 {name=l69 lab=QBI}
C {devices/lab_pin.sym} 280 720 0 0 {name=l70 lab=Q}
C {devices/lab_pin.sym} 320 690 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 320 720 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=XK2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 690 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 480 720 0 0 {name=l74 lab=QBI}
C {devices/lab_pin.sym} 520 750 0 1 {name=l75 lab=KM}
C {devices/lab_pin.sym} 520 720 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=XK3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 690 0 1 {name=l77 lab=KM}
C {devices/lab_pin.sym} 680 720 0 0 {name=l78 lab=SN}
C {devices/lab_pin.sym} 720 750 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 720 720 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=XK2P W=0.42 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 750 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 880 720 0 0 {name=l82 lab=QBI}
C {devices/lab_pin.sym} 920 690 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 920 720 0 1 {name=l84 lab=VDD}
