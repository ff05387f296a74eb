v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* row_periphery.sch   row decoder and wordline drivers of sixteen rows
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/row_write.tcl.} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A2}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=A3}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=A4}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=A5}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=WLEN}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=CEB}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=WL0}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=WL1}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=WL2}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=WL3}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=WL4}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=WL5}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=WL6}
C {devices/opin.sym} 0 520 0 0 {name=p14 lab=WL7}
C {devices/opin.sym} 0 560 0 0 {name=p15 lab=WL8}
C {devices/opin.sym} 0 600 0 0 {name=p16 lab=WL9}
C {devices/opin.sym} 0 640 0 0 {name=p17 lab=WL10}
C {devices/opin.sym} 0 680 0 0 {name=p18 lab=WL11}
C {devices/opin.sym} 0 720 0 0 {name=p19 lab=WL12}
C {devices/opin.sym} 0 760 0 0 {name=p20 lab=WL13}
C {devices/opin.sym} 0 800 0 0 {name=p21 lab=WL14}
C {devices/opin.sym} 0 840 0 0 {name=p22 lab=WL15}
C {devices/iopin.sym} 0 880 0 0 {name=p23 lab=VDD}
C {devices/iopin.sym} 0 920 0 0 {name=p24 lab=VSS}
C {predecoder.sym} 400 0 0 0 {name=xpa}
C {devices/lab_pin.sym} 310 -80 0 0 {name=l1 lab=A4}
C {devices/lab_pin.sym} 310 -60 0 0 {name=l2 lab=A5}
C {devices/lab_pin.sym} 310 -40 0 0 {name=l3 lab=PA0}
C {devices/lab_pin.sym} 310 -20 0 0 {name=l4 lab=PA1}
C {devices/lab_pin.sym} 310 0 0 0 {name=l5 lab=PA2}
C {devices/lab_pin.sym} 310 20 0 0 {name=l6 lab=PA3}
C {devices/lab_pin.sym} 310 40 0 0 {name=l7 lab=VVDD}
C {devices/lab_pin.sym} 310 60 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 310 80 0 0 {name=l9 lab=VSS}
C {predecoder.sym} 800 0 0 0 {name=xpb}
C {devices/lab_pin.sym} 710 -80 0 0 {name=l10 lab=A2}
C {devices/lab_pin.sym} 710 -60 0 0 {name=l11 lab=A3}
C {devices/lab_pin.sym} 710 -40 0 0 {name=l12 lab=PB0}
C {devices/lab_pin.sym} 710 -20 0 0 {name=l13 lab=PB1}
C {devices/lab_pin.sym} 710 0 0 0 {name=l14 lab=PB2}
C {devices/lab_pin.sym} 710 20 0 0 {name=l15 lab=PB3}
C {devices/lab_pin.sym} 710 40 0 0 {name=l16 lab=VVDD}
C {devices/lab_pin.sym} 710 60 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 710 80 0 0 {name=l18 lab=VSS}
C {wordline_header.sym} 1200 0 0 0 {name=xheader}
C {devices/lab_pin.sym} 1110 -20 0 0 {name=l19 lab=CEB}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l20 lab=VVDD}
C {devices/lab_pin.sym} 1110 20 0 0 {name=l21 lab=VDD}
C {row_nand.sym} 1600 0 0 0 {name=xnand0}
C {devices/lab_pin.sym} 1510 -110 0 0 {name=l22 lab=PA0}
C {devices/lab_pin.sym} 1510 -90 0 0 {name=l23 lab=PB0}
C {devices/lab_pin.sym} 1510 -70 0 0 {name=l24 lab=PB1}
C {devices/lab_pin.sym} 1510 -50 0 0 {name=l25 lab=PB2}
C {devices/lab_pin.sym} 1510 -30 0 0 {name=l26 lab=PB3}
C {devices/lab_pin.sym} 1510 -10 0 0 {name=l27 lab=WLEN}
C {devices/lab_pin.sym} 1510 10 0 0 {name=l28 lab=WLB0}
C {devices/lab_pin.sym} 1510 30 0 0 {name=l29 lab=WLB1}
C {devices/lab_pin.sym} 1510 50 0 0 {name=l30 lab=WLB2}
C {devices/lab_pin.sym} 1510 70 0 0 {name=l31 lab=WLB3}
C {devices/lab_pin.sym} 1510 90 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1510 110 0 0 {name=l33 lab=VSS}
C {row_driver.sym} 2000 0 0 0 {name=xdriver0}
C {devices/lab_pin.sym} 1910 -100 0 0 {name=l34 lab=WLB0}
C {devices/lab_pin.sym} 1910 -80 0 0 {name=l35 lab=WLB1}
C {devices/lab_pin.sym} 1910 -60 0 0 {name=l36 lab=WLB2}
C {devices/lab_pin.sym} 1910 -40 0 0 {name=l37 lab=WLB3}
C {devices/lab_pin.sym} 1910 -20 0 0 {name=l38 lab=WL0}
C {devices/lab_pin.sym} 1910 0 0 0 {name=l39 lab=WL1}
C {devices/lab_pin.sym} 1910 20 0 0 {name=l40 lab=WL2}
C {devices/lab_pin.sym} 1910 40 0 0 {name=l41 lab=WL3}
C {devices/lab_pin.sym} 1910 60 0 0 {name=l42 lab=VVDD}
C {devices/lab_pin.sym} 1910 80 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1910 100 0 0 {name=l44 lab=VSS}
C {row_nand.sym} 2400 0 0 0 {name=xnand1}
C {devices/lab_pin.sym} 2310 -110 0 0 {name=l45 lab=PA1}
C {devices/lab_pin.sym} 2310 -90 0 0 {name=l46 lab=PB0}
C {devices/lab_pin.sym} 2310 -70 0 0 {name=l47 lab=PB1}
C {devices/lab_pin.sym} 2310 -50 0 0 {name=l48 lab=PB2}
C {devices/lab_pin.sym} 2310 -30 0 0 {name=l49 lab=PB3}
C {devices/lab_pin.sym} 2310 -10 0 0 {name=l50 lab=WLEN}
C {devices/lab_pin.sym} 2310 10 0 0 {name=l51 lab=WLB4}
C {devices/lab_pin.sym} 2310 30 0 0 {name=l52 lab=WLB5}
C {devices/lab_pin.sym} 2310 50 0 0 {name=l53 lab=WLB6}
C {devices/lab_pin.sym} 2310 70 0 0 {name=l54 lab=WLB7}
C {devices/lab_pin.sym} 2310 90 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 2310 110 0 0 {name=l56 lab=VSS}
C {row_driver.sym} 2800 0 0 0 {name=xdriver1}
C {devices/lab_pin.sym} 2710 -100 0 0 {name=l57 lab=WLB4}
C {devices/lab_pin.sym} 2710 -80 0 0 {name=l58 lab=WLB5}
C {devices/lab_pin.sym} 2710 -60 0 0 {name=l59 lab=WLB6}
C {devices/lab_pin.sym} 2710 -40 0 0 {name=l60 lab=WLB7}
C {devices/lab_pin.sym} 2710 -20 0 0 {name=l61 lab=WL4}
C {devices/lab_pin.sym} 2710 0 0 0 {name=l62 lab=WL5}
C {devices/lab_pin.sym} 2710 20 0 0 {name=l63 lab=WL6}
C {devices/lab_pin.sym} 2710 40 0 0 {name=l64 lab=WL7}
C {devices/lab_pin.sym} 2710 60 0 0 {name=l65 lab=VVDD}
C {devices/lab_pin.sym} 2710 80 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2710 100 0 0 {name=l67 lab=VSS}
C {row_nand.sym} 3200 0 0 0 {name=xnand2}
C {devices/lab_pin.sym} 3110 -110 0 0 {name=l68 lab=PA2}
C {devices/lab_pin.sym} 3110 -90 0 0 {name=l69 lab=PB0}
C {devices/lab_pin.sym} 3110 -70 0 0 {name=l70 lab=PB1}
C {devices/lab_pin.sym} 3110 -50 0 0 {name=l71 lab=PB2}
C {devices/lab_pin.sym} 3110 -30 0 0 {name=l72 lab=PB3}
C {devices/lab_pin.sym} 3110 -10 0 0 {name=l73 lab=WLEN}
C {devices/lab_pin.sym} 3110 10 0 0 {name=l74 lab=WLB8}
C {devices/lab_pin.sym} 3110 30 0 0 {name=l75 lab=WLB9}
C {devices/lab_pin.sym} 3110 50 0 0 {name=l76 lab=WLB10}
C {devices/lab_pin.sym} 3110 70 0 0 {name=l77 lab=WLB11}
C {devices/lab_pin.sym} 3110 90 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 3110 110 0 0 {name=l79 lab=VSS}
C {row_driver.sym} 3600 0 0 0 {name=xdriver2}
C {devices/lab_pin.sym} 3510 -100 0 0 {name=l80 lab=WLB8}
C {devices/lab_pin.sym} 3510 -80 0 0 {name=l81 lab=WLB9}
C {devices/lab_pin.sym} 3510 -60 0 0 {name=l82 lab=WLB10}
C {devices/lab_pin.sym} 3510 -40 0 0 {name=l83 lab=WLB11}
C {devices/lab_pin.sym} 3510 -20 0 0 {name=l84 lab=WL8}
C {devices/lab_pin.sym} 3510 0 0 0 {name=l85 lab=WL9}
C {devices/lab_pin.sym} 3510 20 0 0 {name=l86 lab=WL10}
C {devices/lab_pin.sym} 3510 40 0 0 {name=l87 lab=WL11}
C {devices/lab_pin.sym} 3510 60 0 0 {name=l88 lab=VVDD}
C {devices/lab_pin.sym} 3510 80 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3510 100 0 0 {name=l90 lab=VSS}
C {row_nand.sym} 4000 0 0 0 {name=xnand3}
C {devices/lab_pin.sym} 3910 -110 0 0 {name=l91 lab=PA3}
C {devices/lab_pin.sym} 3910 -90 0 0 {name=l92 lab=PB0}
C {devices/lab_pin.sym} 3910 -70 0 0 {name=l93 lab=PB1}
C {devices/lab_pin.sym} 3910 -50 0 0 {name=l94 lab=PB2}
C {devices/lab_pin.sym} 3910 -30 0 0 {name=l95 lab=PB3}
C {devices/lab_pin.sym} 3910 -10 0 0 {name=l96 lab=WLEN}
C {devices/lab_pin.sym} 3910 10 0 0 {name=l97 lab=WLB12}
C {devices/lab_pin.sym} 3910 30 0 0 {name=l98 lab=WLB13}
C {devices/lab_pin.sym} 3910 50 0 0 {name=l99 lab=WLB14}
C {devices/lab_pin.sym} 3910 70 0 0 {name=l100 lab=WLB15}
C {devices/lab_pin.sym} 3910 90 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 3910 110 0 0 {name=l102 lab=VSS}
C {row_driver.sym} 4400 0 0 0 {name=xdriver3}
C {devices/lab_pin.sym} 4310 -100 0 0 {name=l103 lab=WLB12}
C {devices/lab_pin.sym} 4310 -80 0 0 {name=l104 lab=WLB13}
C {devices/lab_pin.sym} 4310 -60 0 0 {name=l105 lab=WLB14}
C {devices/lab_pin.sym} 4310 -40 0 0 {name=l106 lab=WLB15}
C {devices/lab_pin.sym} 4310 -20 0 0 {name=l107 lab=WL12}
C {devices/lab_pin.sym} 4310 0 0 0 {name=l108 lab=WL13}
C {devices/lab_pin.sym} 4310 20 0 0 {name=l109 lab=WL14}
C {devices/lab_pin.sym} 4310 40 0 0 {name=l110 lab=WL15}
C {devices/lab_pin.sym} 4310 60 0 0 {name=l111 lab=VVDD}
C {devices/lab_pin.sym} 4310 80 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 4310 100 0 0 {name=l113 lab=VSS}
