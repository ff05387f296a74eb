v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* column_slice.sch   column periphery of one bit, four columns
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/column_write.tcl.} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=BL2}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=BLB2}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=BL3}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=BLB3}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=PRE_N}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=SEL0}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=SEL1}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=SEL2}
C {devices/ipin.sym} 0 480 0 0 {name=p13 lab=SEL3}
C {devices/ipin.sym} 0 520 0 0 {name=p14 lab=SELB0}
C {devices/ipin.sym} 0 560 0 0 {name=p15 lab=SELB1}
C {devices/ipin.sym} 0 600 0 0 {name=p16 lab=SELB2}
C {devices/ipin.sym} 0 640 0 0 {name=p17 lab=SELB3}
C {devices/ipin.sym} 0 680 0 0 {name=p18 lab=SE}
C {devices/ipin.sym} 0 720 0 0 {name=p19 lab=D}
C {devices/ipin.sym} 0 760 0 0 {name=p20 lab=CLK}
C {devices/ipin.sym} 0 800 0 0 {name=p21 lab=ACC}
C {devices/ipin.sym} 0 840 0 0 {name=p22 lab=WEN}
C {devices/ipin.sym} 0 880 0 0 {name=p23 lab=LE}
C {devices/opin.sym} 0 920 0 0 {name=p24 lab=Q}
C {devices/iopin.sym} 0 960 0 0 {name=p25 lab=VDD}
C {devices/iopin.sym} 0 1000 0 0 {name=p26 lab=VSS}
C {precharge.sym} 400 0 0 0 {name=xpre}
C {devices/lab_pin.sym} 310 -90 0 0 {name=l1 lab=BL0}
C {devices/lab_pin.sym} 310 -70 0 0 {name=l2 lab=BLB0}
C {devices/lab_pin.sym} 310 -50 0 0 {name=l3 lab=BL1}
C {devices/lab_pin.sym} 310 -30 0 0 {name=l4 lab=BLB1}
C {devices/lab_pin.sym} 310 -10 0 0 {name=l5 lab=BL2}
C {devices/lab_pin.sym} 310 10 0 0 {name=l6 lab=BLB2}
C {devices/lab_pin.sym} 310 30 0 0 {name=l7 lab=BL3}
C {devices/lab_pin.sym} 310 50 0 0 {name=l8 lab=BLB3}
C {devices/lab_pin.sym} 310 70 0 0 {name=l9 lab=PRE_N}
C {devices/lab_pin.sym} 310 90 0 0 {name=l10 lab=VDD}
C {column_mux.sym} 800 0 0 0 {name=xmux}
C {devices/lab_pin.sym} 710 -200 0 0 {name=l11 lab=BL0}
C {devices/lab_pin.sym} 710 -180 0 0 {name=l12 lab=BLB0}
C {devices/lab_pin.sym} 710 -160 0 0 {name=l13 lab=BL1}
C {devices/lab_pin.sym} 710 -140 0 0 {name=l14 lab=BLB1}
C {devices/lab_pin.sym} 710 -120 0 0 {name=l15 lab=BL2}
C {devices/lab_pin.sym} 710 -100 0 0 {name=l16 lab=BLB2}
C {devices/lab_pin.sym} 710 -80 0 0 {name=l17 lab=BL3}
C {devices/lab_pin.sym} 710 -60 0 0 {name=l18 lab=BLB3}
C {devices/lab_pin.sym} 710 -40 0 0 {name=l19 lab=SEL0}
C {devices/lab_pin.sym} 710 -20 0 0 {name=l20 lab=SEL1}
C {devices/lab_pin.sym} 710 0 0 0 {name=l21 lab=SEL2}
C {devices/lab_pin.sym} 710 20 0 0 {name=l22 lab=SEL3}
C {devices/lab_pin.sym} 710 40 0 0 {name=l23 lab=SELB0}
C {devices/lab_pin.sym} 710 60 0 0 {name=l24 lab=SELB1}
C {devices/lab_pin.sym} 710 80 0 0 {name=l25 lab=SELB2}
C {devices/lab_pin.sym} 710 100 0 0 {name=l26 lab=SELB3}
C {devices/lab_pin.sym} 710 120 0 0 {name=l27 lab=PRE_N}
C {devices/lab_pin.sym} 710 140 0 0 {name=l28 lab=DL}
C {devices/lab_pin.sym} 710 160 0 0 {name=l29 lab=DLB}
C {devices/lab_pin.sym} 710 180 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 710 200 0 0 {name=l31 lab=VSS}
C {sense_amplifier.sym} 1200 0 0 0 {name=xsa}
C {devices/lab_pin.sym} 1110 -30 0 0 {name=l32 lab=DL}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l33 lab=DLB}
C {devices/lab_pin.sym} 1110 30 0 0 {name=l34 lab=SE}
C {devices/lab_pin.sym} 1290 -20 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 1290 20 0 1 {name=l36 lab=OUTB}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1200 80 0 1 {name=l38 lab=VSS}
C {write_driver_latch.sym} 1600 0 0 0 {name=xwd}
C {devices/lab_pin.sym} 1510 -70 0 0 {name=l39 lab=D}
C {devices/lab_pin.sym} 1510 -50 0 0 {name=l40 lab=CLK}
C {devices/lab_pin.sym} 1510 -30 0 0 {name=l41 lab=ACC}
C {devices/lab_pin.sym} 1510 -10 0 0 {name=l42 lab=WEN}
C {devices/lab_pin.sym} 1510 10 0 0 {name=l43 lab=DL}
C {devices/lab_pin.sym} 1510 30 0 0 {name=l44 lab=DLB}
C {devices/lab_pin.sym} 1510 50 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1510 70 0 0 {name=l46 lab=VSS}
C {output_latch.sym} 2000 0 0 0 {name=xol}
C {devices/lab_pin.sym} 1910 -50 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1910 -30 0 0 {name=l48 lab=OUTB}
C {devices/lab_pin.sym} 1910 -10 0 0 {name=l49 lab=LE}
C {devices/lab_pin.sym} 1910 10 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 1910 30 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1910 50 0 0 {name=l52 lab=VSS}
