v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bitcell_load_frame.sch   load bitcell with its well and substrate strap
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 200 -220 220 -220 {lab=BL}
N 380 -220 400 -220 {lab=BLB}
N 200 -180 220 -180 {lab=WL}
N 300 -280 300 -260 {lab=VDD}
N 300 -140 300 -120 {lab=VSS}
T {The strap contains only well and substrate taps and adds no device.} 20 -60 0 0 0.25 0.25 {}
C {devices/iopin.sym} 20 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 20 -260 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -220 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 20 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 20 -140 0 0 {name=p5 lab=VSS}
C {bitcell_load.sym} 300 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l2 lab=BLB}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l3 lab=WL}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l5 lab=VSS}
