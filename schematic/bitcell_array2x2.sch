v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bitcell_array2x2.sch   two rows by two columns of bitcells
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 200 -220 220 -220 {lab=BL0}
N 380 -220 400 -220 {lab=BLB0}
N 200 -180 220 -180 {lab=WL0}
N 300 -280 300 -260 {lab=VDD}
N 300 -140 300 -120 {lab=VSS}
N 600 -220 620 -220 {lab=BL1}
N 780 -220 800 -220 {lab=BLB1}
N 600 -180 620 -180 {lab=WL0}
N 700 -280 700 -260 {lab=VDD}
N 700 -140 700 -120 {lab=VSS}
N 200 -420 220 -420 {lab=BL0}
N 380 -420 400 -420 {lab=BLB0}
N 200 -380 220 -380 {lab=WL1}
N 300 -480 300 -460 {lab=VDD}
N 300 -340 300 -320 {lab=VSS}
N 600 -420 620 -420 {lab=BL1}
N 780 -420 800 -420 {lab=BLB1}
N 600 -380 620 -380 {lab=WL1}
N 700 -480 700 -460 {lab=VDD}
N 700 -340 700 -320 {lab=VSS}
C {devices/iopin.sym} 20 -500 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 20 -460 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 20 -420 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 20 -380 0 0 {name=p4 lab=BLB1}
C {devices/ipin.sym} 40 -340 0 0 {name=p5 lab=WL0}
C {devices/ipin.sym} 40 -300 0 0 {name=p6 lab=WL1}
C {devices/iopin.sym} 20 -260 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 20 -220 0 0 {name=p8 lab=VSS}
C {bitcell.sym} 300 -200 0 0 {name=xr0c0}
C {bitcell.sym} 700 -200 0 0 {name=xr0c1}
C {bitcell.sym} 300 -400 0 0 {name=xr1c0}
C {bitcell.sym} 700 -400 0 0 {name=xr1c1}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l1 lab=BL0}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l2 lab=BLB0}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l3 lab=WL0}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l6 lab=BL1}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l7 lab=BLB1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l8 lab=WL0}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l11 lab=BL0}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l12 lab=BLB0}
C {devices/lab_pin.sym} 200 -380 0 0 {name=l13 lab=WL1}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l16 lab=BL1}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l17 lab=BLB1}
C {devices/lab_pin.sym} 600 -380 0 0 {name=l18 lab=WL1}
C {devices/lab_pin.sym} 700 -480 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l20 lab=VSS}
