v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* control.sch   control block of the macro with its replica column, dummy rows and write replica
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/control_write.tcl from layout/params/control.tcl.} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=CE}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=A0}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=A1}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=A2}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=A3}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=A4}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=A5}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=AL2}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=AL3}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=AL4}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=AL5}
C {devices/opin.sym} 0 520 0 0 {name=p14 lab=SEL0}
C {devices/opin.sym} 0 560 0 0 {name=p15 lab=SEL1}
C {devices/opin.sym} 0 600 0 0 {name=p16 lab=SEL2}
C {devices/opin.sym} 0 640 0 0 {name=p17 lab=SEL3}
C {devices/opin.sym} 0 680 0 0 {name=p18 lab=SELB0}
C {devices/opin.sym} 0 720 0 0 {name=p19 lab=SELB1}
C {devices/opin.sym} 0 760 0 0 {name=p20 lab=SELB2}
C {devices/opin.sym} 0 800 0 0 {name=p21 lab=SELB3}
C {devices/opin.sym} 0 840 0 0 {name=p22 lab=PRE}
C {devices/opin.sym} 0 880 0 0 {name=p23 lab=ACC}
C {devices/opin.sym} 0 920 0 0 {name=p24 lab=WEN}
C {devices/opin.sym} 0 960 0 0 {name=p25 lab=WLEN}
C {devices/opin.sym} 0 1000 0 0 {name=p26 lab=SE}
C {devices/opin.sym} 0 1040 0 0 {name=p27 lab=LE}
C {devices/opin.sym} 0 1080 0 0 {name=p28 lab=CEB}
C {devices/iopin.sym} 0 1120 0 0 {name=p29 lab=RBL}
C {devices/iopin.sym} 0 1160 0 0 {name=p30 lab=VDD}
C {devices/iopin.sym} 0 1200 0 0 {name=p31 lab=VSS}
C {control_logic.sym} 400 0 0 0 {name=xlogic}
C {devices/lab_pin.sym} 310 -410 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 310 -390 0 0 {name=l2 lab=CE}
C {devices/lab_pin.sym} 310 -370 0 0 {name=l3 lab=WE}
C {devices/lab_pin.sym} 310 -350 0 0 {name=l4 lab=A0}
C {devices/lab_pin.sym} 310 -330 0 0 {name=l5 lab=A1}
C {devices/lab_pin.sym} 310 -310 0 0 {name=l6 lab=A2}
C {devices/lab_pin.sym} 310 -290 0 0 {name=l7 lab=A3}
C {devices/lab_pin.sym} 310 -270 0 0 {name=l8 lab=A4}
C {devices/lab_pin.sym} 310 -250 0 0 {name=l9 lab=A5}
C {devices/lab_pin.sym} 310 -230 0 0 {name=l10 lab=RBL}
C {devices/lab_pin.sym} 310 -210 0 0 {name=l11 lab=OC}
C {devices/lab_pin.sym} 310 -190 0 0 {name=l12 lab=OCB}
C {devices/lab_pin.sym} 310 -170 0 0 {name=l13 lab=WDONE}
C {devices/lab_pin.sym} 310 -150 0 0 {name=l14 lab=AL2}
C {devices/lab_pin.sym} 310 -130 0 0 {name=l15 lab=AL3}
C {devices/lab_pin.sym} 310 -110 0 0 {name=l16 lab=AL4}
C {devices/lab_pin.sym} 310 -90 0 0 {name=l17 lab=AL5}
C {devices/lab_pin.sym} 310 -70 0 0 {name=l18 lab=SEL0}
C {devices/lab_pin.sym} 310 -50 0 0 {name=l19 lab=SEL1}
C {devices/lab_pin.sym} 310 -30 0 0 {name=l20 lab=SEL2}
C {devices/lab_pin.sym} 310 -10 0 0 {name=l21 lab=SEL3}
C {devices/lab_pin.sym} 310 10 0 0 {name=l22 lab=SELB0}
C {devices/lab_pin.sym} 310 30 0 0 {name=l23 lab=SELB1}
C {devices/lab_pin.sym} 310 50 0 0 {name=l24 lab=SELB2}
C {devices/lab_pin.sym} 310 70 0 0 {name=l25 lab=SELB3}
C {devices/lab_pin.sym} 310 90 0 0 {name=l26 lab=SELW}
C {devices/lab_pin.sym} 310 110 0 0 {name=l27 lab=SELWB}
C {devices/lab_pin.sym} 310 130 0 0 {name=l28 lab=PRE}
C {devices/lab_pin.sym} 310 150 0 0 {name=l29 lab=ACC}
C {devices/lab_pin.sym} 310 170 0 0 {name=l30 lab=WEN}
C {devices/lab_pin.sym} 310 190 0 0 {name=l31 lab=WENB}
C {devices/lab_pin.sym} 310 210 0 0 {name=l32 lab=OPEN}
C {devices/lab_pin.sym} 310 230 0 0 {name=l33 lab=OPENB}
C {devices/lab_pin.sym} 310 250 0 0 {name=l34 lab=WLEN}
C {devices/lab_pin.sym} 310 270 0 0 {name=l35 lab=WLX}
C {devices/lab_pin.sym} 310 290 0 0 {name=l36 lab=RWL}
C {devices/lab_pin.sym} 310 310 0 0 {name=l37 lab=SE}
C {devices/lab_pin.sym} 310 330 0 0 {name=l38 lab=LE}
C {devices/lab_pin.sym} 310 350 0 0 {name=l39 lab=CEB}
C {devices/lab_pin.sym} 310 370 0 0 {name=l40 lab=VVDD}
C {devices/lab_pin.sym} 310 390 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 310 410 0 0 {name=l42 lab=VSS}
C {sense_amplifier.sym} 800 0 0 0 {name=xtiming}
C {devices/lab_pin.sym} 710 -30 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 710 0 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 710 30 0 0 {name=l45 lab=SE}
C {devices/lab_pin.sym} 890 -20 0 1 {name=l46 lab=OC}
C {devices/lab_pin.sym} 890 20 0 1 {name=l47 lab=OCB}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 800 80 0 1 {name=l49 lab=VSS}
C {replica_column.sym} 1200 0 0 0 {name=xreplica}
C {devices/lab_pin.sym} 1110 -30 0 0 {name=l50 lab=RBL}
C {devices/lab_pin.sym} 1110 -10 0 0 {name=l51 lab=RWL}
C {devices/lab_pin.sym} 1110 10 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1110 30 0 0 {name=l53 lab=VSS}
C {dummy_row.sym} 1600 0 0 0 {name=xrwl}
C {devices/lab_pin.sym} 1510 -20 0 0 {name=l54 lab=RWL}
C {devices/lab_pin.sym} 1510 0 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1510 20 0 0 {name=l56 lab=VSS}
C {dummy_row.sym} 2000 0 0 0 {name=xwlx}
C {devices/lab_pin.sym} 1910 -20 0 0 {name=l57 lab=WLX}
C {devices/lab_pin.sym} 1910 0 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1910 20 0 0 {name=l59 lab=VSS}
C {write_replica.sym} 2400 0 0 0 {name=xwrite}
C {devices/lab_pin.sym} 2310 -120 0 0 {name=l60 lab=WLX}
C {devices/lab_pin.sym} 2310 -100 0 0 {name=l61 lab=PRE}
C {devices/lab_pin.sym} 2310 -80 0 0 {name=l62 lab=SELW}
C {devices/lab_pin.sym} 2310 -60 0 0 {name=l63 lab=SELWB}
C {devices/lab_pin.sym} 2310 -40 0 0 {name=l64 lab=CLK}
C {devices/lab_pin.sym} 2310 -20 0 0 {name=l65 lab=ACC}
C {devices/lab_pin.sym} 2310 0 0 0 {name=l66 lab=WEN}
C {devices/lab_pin.sym} 2310 20 0 0 {name=l67 lab=WENB}
C {devices/lab_pin.sym} 2310 40 0 0 {name=l68 lab=OPEN}
C {devices/lab_pin.sym} 2310 60 0 0 {name=l69 lab=OPENB}
C {devices/lab_pin.sym} 2310 80 0 0 {name=l70 lab=WDONE}
C {devices/lab_pin.sym} 2310 100 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2310 120 0 0 {name=l72 lab=VSS}
