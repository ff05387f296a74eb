v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* wordline_header.sch   standby header of VVDD
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/row_write.tcl from layout/params/row.tcl.} 0 -120 0 0 0.3 0.3 {}
T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=CEB}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VVDD}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=XH_1 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1 lab=VVDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=CEB}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=XH_2 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 190 0 1 {name=l5 lab=VVDD}
C {devices/lab_pin.sym} 280 160 0 0 {name=l6 lab=CEB}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 160 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=XH_3 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 350 0 1 {name=l9 lab=VVDD}
C {devices/lab_pin.sym} 280 320 0 0 {name=l10 lab=CEB}
C {devices/lab_pin.sym} 320 290 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 320 320 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=XH_4 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 510 0 1 {name=l13 lab=VVDD}
C {devices/lab_pin.sym} 280 480 0 0 {name=l14 lab=CEB}
C {devices/lab_pin.sym} 320 450 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 480 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 640 0 0 {name=XH_5 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 670 0 1 {name=l17 lab=VVDD}
C {devices/lab_pin.sym} 280 640 0 0 {name=l18 lab=CEB}
C {devices/lab_pin.sym} 320 610 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 640 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=XH_6 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 830 0 1 {name=l21 lab=VVDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l22 lab=CEB}
C {devices/lab_pin.sym} 320 770 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 960 0 0 {name=XH_7 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 990 0 1 {name=l25 lab=VVDD}
C {devices/lab_pin.sym} 280 960 0 0 {name=l26 lab=CEB}
C {devices/lab_pin.sym} 320 930 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 320 960 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1120 0 0 {name=XH_8 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l29 lab=VVDD}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l30 lab=CEB}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1280 0 0 {name=XH_9 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l33 lab=VVDD}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l34 lab=CEB}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1440 0 0 {name=XH_10 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l37 lab=VVDD}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l38 lab=CEB}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=XH_11 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l41 lab=VVDD}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l42 lab=CEB}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1760 0 0 {name=XH_12 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l45 lab=VVDD}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l46 lab=CEB}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 320 1760 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1920 0 0 {name=XH_13 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l49 lab=VVDD}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l50 lab=CEB}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 320 1920 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=XH_14 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l53 lab=VVDD}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l54 lab=CEB}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2240 0 0 {name=XH_15 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l57 lab=VVDD}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l58 lab=CEB}
C {devices/lab_pin.sym} 320 2210 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 320 2240 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2400 0 0 {name=XH_16 W=1.00 L=0.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l61 lab=VVDD}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l62 lab=CEB}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l64 lab=VDD}
