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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=XI0P_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=DI}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 160 0 0 {name=XI0P_2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 190 0 1 {name=l9 lab=DI}
C {devices/lab_pin.sym} 480 160 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 520 130 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 520 160 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=XC1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=PCB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=XC2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 lab=PCB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=ACC}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=XC1P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l21 lab=CM}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=XC2P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l25 lab=PCB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l26 lab=ACC}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l27 lab=CM}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=XC3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l29 lab=PC}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l30 lab=PCB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=XC3P_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l33 lab=PC}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l34 lab=PCB}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 160 0 0 {name=XC3P_2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l37 lab=PC}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l38 lab=PCB}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=XC4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 370 0 1 {name=l41 lab=EN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l42 lab=PC}
C {devices/lab_pin.sym} 320 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=XC4P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 430 0 1 {name=l45 lab=EN}
C {devices/lab_pin.sym} 480 400 0 0 {name=l46 lab=PC}
C {devices/lab_pin.sym} 520 370 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=XS1A_1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 370 0 1 {name=l49 lab=N2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l50 lab=D}
C {devices/lab_pin.sym} 720 430 0 1 {name=l51 lab=S1}
C {devices/lab_pin.sym} 720 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=XS1A_2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 530 0 1 {name=l53 lab=N2}
C {devices/lab_pin.sym} 680 560 0 0 {name=l54 lab=D}
C {devices/lab_pin.sym} 720 590 0 1 {name=l55 lab=S1}
C {devices/lab_pin.sym} 720 560 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=XS1B_1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 370 0 1 {name=l57 lab=S1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 920 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=XS1B_2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 530 0 1 {name=l61 lab=S1}
C {devices/lab_pin.sym} 880 560 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 920 590 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 560 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=XS2A_1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l65 lab=N3}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l66 lab=DI}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l67 lab=S2}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 560 0 0 {name=XS2A_2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l69 lab=N3}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l70 lab=DI}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l71 lab=S2}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=XS2B_1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l73 lab=S2}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l74 lab=EN}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 560 0 0 {name=XS2B_2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l77 lab=S2}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l78 lab=EN}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1320 560 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=XU1A_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l81 lab=N3}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l82 lab=DI}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l83 lab=T1}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=XU1B_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l85 lab=T1}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l86 lab=PC}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=XU2A_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 830 0 1 {name=l89 lab=N2}
C {devices/lab_pin.sym} 280 800 0 0 {name=l90 lab=D}
C {devices/lab_pin.sym} 320 770 0 1 {name=l91 lab=T2}
C {devices/lab_pin.sym} 320 800 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=XU2B_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 830 0 1 {name=l93 lab=T2}
C {devices/lab_pin.sym} 480 800 0 0 {name=l94 lab=PC}
C {devices/lab_pin.sym} 520 770 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 520 800 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=XI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 770 0 1 {name=l97 lab=N3}
C {devices/lab_pin.sym} 680 800 0 0 {name=l98 lab=N2}
C {devices/lab_pin.sym} 720 830 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=XI1P W=0.42 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 830 0 1 {name=l101 lab=N3}
C {devices/lab_pin.sym} 880 800 0 0 {name=l102 lab=N2}
C {devices/lab_pin.sym} 920 770 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 920 800 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=XK1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l105 lab=N2}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l106 lab=N3}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=XK1P W=0.42 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l109 lab=N2}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l110 lab=N3}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=XG1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l113 lab=GLN}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l114 lab=WEN}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l115 lab=GM}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=XG2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l117 lab=GM}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l118 lab=N2}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=XG1P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l121 lab=GLN}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l122 lab=WEN}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=XG2P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l125 lab=GLN}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l126 lab=N2}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=XH1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l129 lab=GLBN}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l130 lab=WEN}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l131 lab=HM}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=XH2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l133 lab=HM}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l134 lab=N3}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1200 0 0 {name=XH1P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l137 lab=GLBN}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l138 lab=WEN}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1200 0 0 {name=XH2P W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l141 lab=GLBN}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l142 lab=N3}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=XJ1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l145 lab=GL}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l146 lab=GLN}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=XJ1P_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l149 lab=GL}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l150 lab=GLN}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1360 0 0 {name=XJ1P_2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 1390 0 1 {name=l153 lab=GL}
C {devices/lab_pin.sym} 1680 1360 0 0 {name=l154 lab=GLN}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1720 1360 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=XJ2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l157 lab=GLB}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l158 lab=GLBN}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1600 0 0 {name=XJ2P_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l161 lab=GLB}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l162 lab=GLBN}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1760 0 0 {name=XJ2P_2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 1790 0 1 {name=l165 lab=GLB}
C {devices/lab_pin.sym} 480 1760 0 0 {name=l166 lab=GLBN}
C {devices/lab_pin.sym} 520 1730 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 520 1760 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=XDL_1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l169 lab=DL}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l170 lab=GL}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=XDL_2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l173 lab=DL}
C {devices/lab_pin.sym} 680 1760 0 0 {name=l174 lab=GL}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 720 1760 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=XDLB_1 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l177 lab=DLB}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l178 lab=GLB}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=XDLB_2 W=1.00 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l181 lab=DLB}
C {devices/lab_pin.sym} 880 1760 0 0 {name=l182 lab=GLB}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 920 1760 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1600 0 0 {name=XUL_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l185 lab=DL}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l186 lab=GLBN}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1760 0 0 {name=XUL_2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 1790 0 1 {name=l189 lab=DL}
C {devices/lab_pin.sym} 1080 1760 0 0 {name=l190 lab=GLBN}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 1120 1760 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1600 0 0 {name=XULB_1 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l193 lab=DLB}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l194 lab=GLN}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1760 0 0 {name=XULB_2 W=0.84 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l197 lab=DLB}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l198 lab=GLN}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 1320 1760 0 1 {name=l200 lab=VDD}
