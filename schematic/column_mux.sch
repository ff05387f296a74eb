v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* column_mux.sch   4:1 transmission-gate mux onto the data lines, with their precharge
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/column_write.tcl from layout/params/column.tcl.} 0 -120 0 0 0.3 0.3 {}
T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=BL2}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=BLB2}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=BL3}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=BLB3}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=SEL0}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=SEL1}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=SEL2}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=SEL3}
C {devices/ipin.sym} 0 480 0 0 {name=p13 lab=SELB0}
C {devices/ipin.sym} 0 520 0 0 {name=p14 lab=SELB1}
C {devices/ipin.sym} 0 560 0 0 {name=p15 lab=SELB2}
C {devices/ipin.sym} 0 600 0 0 {name=p16 lab=SELB3}
C {devices/ipin.sym} 0 640 0 0 {name=p17 lab=PRE_N}
C {devices/iopin.sym} 0 680 0 0 {name=p18 lab=DL}
C {devices/iopin.sym} 0 720 0 0 {name=p19 lab=DLB}
C {devices/iopin.sym} 0 760 0 0 {name=p20 lab=VDD}
C {devices/iopin.sym} 0 800 0 0 {name=p21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=XMN0A W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=DL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=SEL0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=BL0}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=XMN0B W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=DLB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=SEL0}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=BLB0}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=XMP0A W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 lab=DL}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=SELB0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l11 lab=BL0}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=XMP0B W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=DLB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=SELB0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=BLB0}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=XMN1A W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l17 lab=DL}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=SEL1}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l19 lab=BL1}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=XMN1B W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=DLB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=SEL1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=BLB1}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=XMP1A W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l25 lab=DL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=SELB1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l27 lab=BL1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=XMP1B W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l29 lab=DLB}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 lab=SELB1}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l31 lab=BLB1}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=XMN2A W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 lab=DL}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=SEL2}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 lab=BL2}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=XMN2B W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 370 0 1 {name=l37 lab=DLB}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=SEL2}
C {devices/lab_pin.sym} 520 430 0 1 {name=l39 lab=BLB2}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=XMP2A W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 430 0 1 {name=l41 lab=DL}
C {devices/lab_pin.sym} 680 400 0 0 {name=l42 lab=SELB2}
C {devices/lab_pin.sym} 720 370 0 1 {name=l43 lab=BL2}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=XMP2B W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 430 0 1 {name=l45 lab=DLB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=SELB2}
C {devices/lab_pin.sym} 920 370 0 1 {name=l47 lab=BLB2}
C {devices/lab_pin.sym} 920 400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=XMN3A W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l49 lab=DL}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l50 lab=SEL3}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l51 lab=BL3}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=XMN3B W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l53 lab=DLB}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l54 lab=SEL3}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l55 lab=BLB3}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=XMP3A W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l57 lab=DL}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 lab=SELB3}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l59 lab=BL3}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=XMP3B W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l61 lab=DLB}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l62 lab=SELB3}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l63 lab=BLB3}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=XDCA W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 830 0 1 {name=l65 lab=DL}
C {devices/lab_pin.sym} 280 800 0 0 {name=l66 lab=PRE_N}
C {devices/lab_pin.sym} 320 770 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=XDCB W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 830 0 1 {name=l69 lab=DLB}
C {devices/lab_pin.sym} 480 800 0 0 {name=l70 lab=PRE_N}
C {devices/lab_pin.sym} 520 770 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 520 800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=XDE W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 830 0 1 {name=l73 lab=DL}
C {devices/lab_pin.sym} 680 800 0 0 {name=l74 lab=PRE_N}
C {devices/lab_pin.sym} 720 770 0 1 {name=l75 lab=DLB}
C {devices/lab_pin.sym} 720 800 0 1 {name=l76 lab=VDD}
