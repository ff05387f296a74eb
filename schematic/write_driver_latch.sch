v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write_driver_latch.sch   write driver with its input D latch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/column_write.tcl from layout/params/column.tcl.} 0 -120 0 0 0.3 0.3 {}
T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=ACC}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=WEN}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=DL}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=DLB}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=XI0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=DI}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=XI0P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=DI}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=XC1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=PCB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=XC2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=PCB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ACC}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=XC1P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l17 lab=CM}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=XC2P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=PCB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=ACC}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=CM}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=XC3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 lab=PC}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=PCB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=XC3P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l29 lab=PC}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 lab=PCB}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=XTN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 lab=N2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=PCB}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 lab=DI}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=XTP W=0.42 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 430 0 1 {name=l37 lab=N2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=PC}
C {devices/lab_pin.sym} 520 370 0 1 {name=l39 lab=DI}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=XI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 370 0 1 {name=l41 lab=N3}
C {devices/lab_pin.sym} 680 400 0 0 {name=l42 lab=N2}
C {devices/lab_pin.sym} 720 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=XI1P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 430 0 1 {name=l45 lab=N3}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=N2}
C {devices/lab_pin.sym} 920 370 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=XF1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l49 lab=FN}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l50 lab=N3}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=XF2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l53 lab=N2}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l54 lab=PC}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l55 lab=FN}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=XF1P W=0.42 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l57 lab=FP}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 lab=N3}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=XF2P W=0.42 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l61 lab=N2}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l62 lab=PCB}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l63 lab=FP}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=XW0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 770 0 1 {name=l65 lab=WENB}
C {devices/lab_pin.sym} 280 800 0 0 {name=l66 lab=WEN}
C {devices/lab_pin.sym} 320 830 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=XW0P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 830 0 1 {name=l69 lab=WENB}
C {devices/lab_pin.sym} 480 800 0 0 {name=l70 lab=WEN}
C {devices/lab_pin.sym} 520 770 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 520 800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=XG1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 770 0 1 {name=l73 lab=GL}
C {devices/lab_pin.sym} 680 800 0 0 {name=l74 lab=N3}
C {devices/lab_pin.sym} 720 830 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=XG2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 770 0 1 {name=l77 lab=GL}
C {devices/lab_pin.sym} 880 800 0 0 {name=l78 lab=WENB}
C {devices/lab_pin.sym} 920 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=XG1P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l81 lab=GM}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l82 lab=WENB}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=XG2P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l85 lab=GL}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l86 lab=N3}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l87 lab=GM}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=XH1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l89 lab=GLB}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l90 lab=N2}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=XH2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l93 lab=GLB}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l94 lab=WENB}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=XH1P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l97 lab=HM}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l98 lab=WENB}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=XH2P W=0.84 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l101 lab=GLB}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l102 lab=N2}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l103 lab=HM}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=XDL_1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l105 lab=DL}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l106 lab=GL}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1360 0 0 {name=XDL_2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l109 lab=DL}
C {devices/lab_pin.sym} 680 1360 0 0 {name=l110 lab=GL}
C {devices/lab_pin.sym} 720 1390 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 720 1360 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=XDLB_1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l113 lab=DLB}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l114 lab=GLB}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1360 0 0 {name=XDLB_2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l117 lab=DLB}
C {devices/lab_pin.sym} 880 1360 0 0 {name=l118 lab=GLB}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 920 1360 0 1 {name=l120 lab=VSS}
