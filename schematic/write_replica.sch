v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write_replica.sch   write replica: bitcell copy on a loaded column, written through a column slice
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/control_write.tcl from layout/params/control.tcl.} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=WL}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=PRE}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=SELW}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=SELWB}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=ACC}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=WEN}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=WENB}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=OPEN}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=OPENB}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=WDONE}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=VSS}
C {write_replica_cell.sym} 400 0 0 0 {name=xcell}
C {devices/lab_pin.sym} 310 -90 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} 310 -70 0 0 {name=l2 lab=BLB}
C {devices/lab_pin.sym} 310 -50 0 0 {name=l3 lab=WL}
C {devices/lab_pin.sym} 310 -30 0 0 {name=l4 lab=OPEN}
C {devices/lab_pin.sym} 310 -10 0 0 {name=l5 lab=OPENB}
C {devices/lab_pin.sym} 310 10 0 0 {name=l6 lab=WENB}
C {devices/lab_pin.sym} 310 30 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 310 50 0 0 {name=l8 lab=WDONE}
C {devices/lab_pin.sym} 310 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 310 90 0 0 {name=l10 lab=VSS}
C {bitcell_load.sym} 800 0 0 0 {name=xl1}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l11 lab=BL}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l12 lab=BLB}
C {devices/lab_pin.sym} 720 20 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 800 60 0 1 {name=l15 lab=VSS}
C {bitcell_load.sym} 1200 0 0 0 {name=xl2}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l16 lab=BL}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l17 lab=BLB}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l20 lab=VSS}
C {bitcell_load.sym} 1600 0 0 0 {name=xl3}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l21 lab=BL}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=l22 lab=BLB}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1600 -60 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1600 60 0 1 {name=l25 lab=VSS}
C {bitcell_load.sym} 2000 0 0 0 {name=xl4}
C {devices/lab_pin.sym} 1920 -20 0 0 {name=l26 lab=BL}
C {devices/lab_pin.sym} 2080 -20 0 1 {name=l27 lab=BLB}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 2000 -60 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l30 lab=VSS}
C {bitcell_load.sym} 2400 0 0 0 {name=xl5}
C {devices/lab_pin.sym} 2320 -20 0 0 {name=l31 lab=BL}
C {devices/lab_pin.sym} 2480 -20 0 1 {name=l32 lab=BLB}
C {devices/lab_pin.sym} 2320 20 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2400 -60 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l35 lab=VSS}
C {bitcell_load.sym} 2800 0 0 0 {name=xl6}
C {devices/lab_pin.sym} 2720 -20 0 0 {name=l36 lab=BL}
C {devices/lab_pin.sym} 2880 -20 0 1 {name=l37 lab=BLB}
C {devices/lab_pin.sym} 2720 20 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 2800 -60 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2800 60 0 1 {name=l40 lab=VSS}
C {bitcell_load.sym} 3200 0 0 0 {name=xl7}
C {devices/lab_pin.sym} 3120 -20 0 0 {name=l41 lab=BL}
C {devices/lab_pin.sym} 3280 -20 0 1 {name=l42 lab=BLB}
C {devices/lab_pin.sym} 3120 20 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 3200 -60 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 3200 60 0 1 {name=l45 lab=VSS}
C {bitcell_load.sym} 3600 0 0 0 {name=xl8}
C {devices/lab_pin.sym} 3520 -20 0 0 {name=l46 lab=BL}
C {devices/lab_pin.sym} 3680 -20 0 1 {name=l47 lab=BLB}
C {devices/lab_pin.sym} 3520 20 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 3600 -60 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 3600 60 0 1 {name=l50 lab=VSS}
C {bitcell_load.sym} 4000 0 0 0 {name=xl9}
C {devices/lab_pin.sym} 3920 -20 0 0 {name=l51 lab=BL}
C {devices/lab_pin.sym} 4080 -20 0 1 {name=l52 lab=BLB}
C {devices/lab_pin.sym} 3920 20 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 4000 -60 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 4000 60 0 1 {name=l55 lab=VSS}
C {bitcell_load.sym} 4400 0 0 0 {name=xl10}
C {devices/lab_pin.sym} 4320 -20 0 0 {name=l56 lab=BL}
C {devices/lab_pin.sym} 4480 -20 0 1 {name=l57 lab=BLB}
C {devices/lab_pin.sym} 4320 20 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 4400 -60 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 4400 60 0 1 {name=l60 lab=VSS}
C {bitcell_load.sym} 4800 0 0 0 {name=xl11}
C {devices/lab_pin.sym} 4720 -20 0 0 {name=l61 lab=BL}
C {devices/lab_pin.sym} 4880 -20 0 1 {name=l62 lab=BLB}
C {devices/lab_pin.sym} 4720 20 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 4800 -60 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 4800 60 0 1 {name=l65 lab=VSS}
C {bitcell_load.sym} 5200 0 0 0 {name=xl12}
C {devices/lab_pin.sym} 5120 -20 0 0 {name=l66 lab=BL}
C {devices/lab_pin.sym} 5280 -20 0 1 {name=l67 lab=BLB}
C {devices/lab_pin.sym} 5120 20 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 5200 -60 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 5200 60 0 1 {name=l70 lab=VSS}
C {bitcell_load.sym} 5600 0 0 0 {name=xl13}
C {devices/lab_pin.sym} 5520 -20 0 0 {name=l71 lab=BL}
C {devices/lab_pin.sym} 5680 -20 0 1 {name=l72 lab=BLB}
C {devices/lab_pin.sym} 5520 20 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 5600 -60 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 5600 60 0 1 {name=l75 lab=VSS}
C {bitcell_load.sym} 6000 0 0 0 {name=xl14}
C {devices/lab_pin.sym} 5920 -20 0 0 {name=l76 lab=BL}
C {devices/lab_pin.sym} 6080 -20 0 1 {name=l77 lab=BLB}
C {devices/lab_pin.sym} 5920 20 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 6000 -60 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 6000 60 0 1 {name=l80 lab=VSS}
C {bitcell_load.sym} 6400 0 0 0 {name=xl15}
C {devices/lab_pin.sym} 6320 -20 0 0 {name=l81 lab=BL}
C {devices/lab_pin.sym} 6480 -20 0 1 {name=l82 lab=BLB}
C {devices/lab_pin.sym} 6320 20 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 6400 -60 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 6400 60 0 1 {name=l85 lab=VSS}
C {column_slice.sym} 6800 0 0 0 {name=xslice}
C {devices/lab_pin.sym} 6710 -250 0 0 {name=l86 lab=BL}
C {devices/lab_pin.sym} 6710 -230 0 0 {name=l87 lab=BLB}
C {devices/lab_pin.sym} 6710 -210 0 0 {name=l88 lab=BL1}
C {devices/lab_pin.sym} 6710 -190 0 0 {name=l89 lab=BLB1}
C {devices/lab_pin.sym} 6710 -170 0 0 {name=l90 lab=BL2}
C {devices/lab_pin.sym} 6710 -150 0 0 {name=l91 lab=BLB2}
C {devices/lab_pin.sym} 6710 -130 0 0 {name=l92 lab=BL3}
C {devices/lab_pin.sym} 6710 -110 0 0 {name=l93 lab=BLB3}
C {devices/lab_pin.sym} 6710 -90 0 0 {name=l94 lab=PRE}
C {devices/lab_pin.sym} 6710 -70 0 0 {name=l95 lab=SELW}
C {devices/lab_pin.sym} 6710 -50 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 6710 -30 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 6710 -10 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 6710 10 0 0 {name=l99 lab=SELWB}
C {devices/lab_pin.sym} 6710 30 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 6710 50 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 6710 70 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 6710 90 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 6710 110 0 0 {name=l104 lab=D}
C {devices/lab_pin.sym} 6710 130 0 0 {name=l105 lab=CLK}
C {devices/lab_pin.sym} 6710 150 0 0 {name=l106 lab=ACC}
C {devices/lab_pin.sym} 6710 170 0 0 {name=l107 lab=WEN}
C {devices/lab_pin.sym} 6710 190 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 6710 210 0 0 {name=l109 lab=WQ}
C {devices/lab_pin.sym} 6710 230 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 6710 250 0 0 {name=l111 lab=VSS}
