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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=XS1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=SN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=SM}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=XS2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=SM}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=LE}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=XS1P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 lab=SN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=XS2P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=SN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=LE}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=XR1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l17 lab=RN}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=OUTB}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l19 lab=RM}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=XR2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=RM}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=LE}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=XR1P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l25 lab=RN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=OUTB}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=XR2P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l29 lab=RN}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 lab=LE}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=XQ1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 lab=QI}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=SN}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 lab=QM}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=XQ2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 370 0 1 {name=l37 lab=QM}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=QBI}
C {devices/lab_pin.sym} 520 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=XQ1P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 430 0 1 {name=l41 lab=QI}
C {devices/lab_pin.sym} 680 400 0 0 {name=l42 lab=SN}
C {devices/lab_pin.sym} 720 370 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=XQ2P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 430 0 1 {name=l45 lab=QI}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=QBI}
C {devices/lab_pin.sym} 920 370 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=XP1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l49 lab=QBI}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l50 lab=RN}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l51 lab=PM}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=XP2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l53 lab=PM}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l54 lab=QI}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=XP1P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l57 lab=QBI}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 lab=RN}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=XP2P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l61 lab=QBI}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l62 lab=QI}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=XBN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 770 0 1 {name=l65 lab=Q}
C {devices/lab_pin.sym} 280 800 0 0 {name=l66 lab=QBI}
C {devices/lab_pin.sym} 320 830 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=XBP_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 830 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 480 800 0 0 {name=l70 lab=QBI}
C {devices/lab_pin.sym} 520 770 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 520 800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 960 0 0 {name=XBP_2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 990 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 480 960 0 0 {name=l74 lab=QBI}
C {devices/lab_pin.sym} 520 930 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 520 960 0 1 {name=l76 lab=VDD}
