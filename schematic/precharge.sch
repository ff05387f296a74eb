v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* precharge.sch   precharge and equalise of four columns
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
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=PRE_N}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=XPC0A W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1 lab=BL0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=XPC0B W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=BLB0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=XEQ0 W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 lab=BL0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l11 lab=BLB0}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=XPC1A W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=BL1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=PRE_N}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=XPC1B W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l17 lab=BLB1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=PRE_N}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=XEQ1 W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=BL1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=PRE_N}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=BLB1}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=XPC2A W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l25 lab=BL2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=PRE_N}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=XPC2B W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l29 lab=BLB2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 lab=PRE_N}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=XEQ2 W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 320 430 0 1 {name=l33 lab=BL2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=PRE_N}
C {devices/lab_pin.sym} 320 370 0 1 {name=l35 lab=BLB2}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=XPC3A W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 520 430 0 1 {name=l37 lab=BL3}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=PRE_N}
C {devices/lab_pin.sym} 520 370 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=XPC3B W=1.50 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 720 430 0 1 {name=l41 lab=BLB3}
C {devices/lab_pin.sym} 680 400 0 0 {name=l42 lab=PRE_N}
C {devices/lab_pin.sym} 720 370 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=XEQ3 W=0.42 L=0.50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=""}
C {devices/lab_pin.sym} 920 430 0 1 {name=l45 lab=BL3}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=PRE_N}
C {devices/lab_pin.sym} 920 370 0 1 {name=l47 lab=BLB3}
C {devices/lab_pin.sym} 920 400 0 1 {name=l48 lab=VDD}
