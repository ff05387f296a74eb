v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* replica_column.sch   replica bitline cut at r of h rows and its dead segment
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by schematic/control_write.tcl from layout/params/control.tcl.} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {bitcell_replica.sym} 400 0 0 0 {name=xr0}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l1 lab=RBL}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 20 0 0 {name=l3 lab=RWL}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 400 60 0 1 {name=l5 lab=VSS}
C {bitcell_load.sym} 800 0 0 0 {name=xr1}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l6 lab=RBL}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 20 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 800 60 0 1 {name=l10 lab=VSS}
C {bitcell_load.sym} 1200 0 0 0 {name=xr2}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l11 lab=RBL}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l15 lab=VSS}
C {bitcell_load.sym} 1600 0 0 0 {name=xr3}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l16 lab=RBL}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1600 -60 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1600 60 0 1 {name=l20 lab=VSS}
C {bitcell_load.sym} 2000 0 0 0 {name=xr4}
C {devices/lab_pin.sym} 1920 -20 0 0 {name=l21 lab=RBL}
C {devices/lab_pin.sym} 2080 -20 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2000 -60 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l25 lab=VSS}
C {bitcell_load.sym} 2400 0 0 0 {name=xr5}
C {devices/lab_pin.sym} 2320 -20 0 0 {name=l26 lab=RBL}
C {devices/lab_pin.sym} 2480 -20 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2320 20 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 2400 -60 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l30 lab=VSS}
C {bitcell_load.sym} 2800 0 0 0 {name=xr6}
C {devices/lab_pin.sym} 2720 -20 0 0 {name=l31 lab=RBL}
C {devices/lab_pin.sym} 2880 -20 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 2720 20 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2800 -60 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2800 60 0 1 {name=l35 lab=VSS}
C {bitcell_load.sym} 3200 0 0 0 {name=xr7}
C {devices/lab_pin.sym} 3120 -20 0 0 {name=l36 lab=RBL}
C {devices/lab_pin.sym} 3280 -20 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 3120 20 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 3200 -60 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 3200 60 0 1 {name=l40 lab=VSS}
C {bitcell_load.sym} 3600 0 0 0 {name=xr8}
C {devices/lab_pin.sym} 3520 -20 0 0 {name=l41 lab=RBL}
C {devices/lab_pin.sym} 3680 -20 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 3520 20 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 3600 -60 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 3600 60 0 1 {name=l45 lab=VSS}
C {bitcell_load.sym} 4000 0 0 0 {name=xr9}
C {devices/lab_pin.sym} 3920 -20 0 0 {name=l46 lab=RBL}
C {devices/lab_pin.sym} 4080 -20 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 3920 20 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 4000 -60 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 4000 60 0 1 {name=l50 lab=VSS}
C {bitcell_load.sym} 4400 0 0 0 {name=xr10}
C {devices/lab_pin.sym} 4320 -20 0 0 {name=l51 lab=RBL}
C {devices/lab_pin.sym} 4480 -20 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 4320 20 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 4400 -60 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 4400 60 0 1 {name=l55 lab=VSS}
C {bitcell_load.sym} 4800 0 0 0 {name=xr11}
C {devices/lab_pin.sym} 4720 -20 0 0 {name=l56 lab=RBL}
C {devices/lab_pin.sym} 4880 -20 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 4720 20 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 4800 -60 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 4800 60 0 1 {name=l60 lab=VSS}
C {bitcell_load.sym} 5200 0 0 0 {name=xr12}
C {devices/lab_pin.sym} 5120 -20 0 0 {name=l61 lab=RBL}
C {devices/lab_pin.sym} 5280 -20 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 5120 20 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 5200 -60 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 5200 60 0 1 {name=l65 lab=VSS}
C {bitcell_load.sym} 5600 0 0 0 {name=xr13}
C {devices/lab_pin.sym} 5520 -20 0 0 {name=l66 lab=RBL}
C {devices/lab_pin.sym} 5680 -20 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 5520 20 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 5600 -60 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 5600 60 0 1 {name=l70 lab=VSS}
C {bitcell_load.sym} 6000 0 0 0 {name=xr14}
C {devices/lab_pin.sym} 5920 -20 0 0 {name=l71 lab=RBL}
C {devices/lab_pin.sym} 6080 -20 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 5920 20 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 6000 -60 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 6000 60 0 1 {name=l75 lab=VSS}
C {bitcell_load.sym} 6400 0 0 0 {name=xr15}
C {devices/lab_pin.sym} 6320 -20 0 0 {name=l76 lab=RBL}
C {devices/lab_pin.sym} 6480 -20 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 6320 20 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 6400 -60 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 6400 60 0 1 {name=l80 lab=VSS}
