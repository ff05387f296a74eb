v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* snm.sch   read and hold butterflies of the bitcell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supplies and bitline bias} 40 -760 0 0 0.4 0.4 {}
T {Read (WL high) and hold (WL low) copies} 40 -480 0 0 0.4 0.4 {}
T {Forcing sources on the storage nodes} 40 -200 0 0 0.4 0.4 {}
T {A top-level node named xrq.x1.q joins net q of x1 inside xrq. Every link is 0 V, so one sweep drives all four.} 40 -170 0 0 0.25 0.25 {}
N 100 -670 100 -690 {lab=vdd}
N 100 -610 100 -590 {lab=0}
N 220 -670 220 -690 {lab=wl}
N 220 -610 220 -590 {lab=0}
N 340 -670 340 -690 {lab=bl}
N 340 -610 340 -590 {lab=0}
N 460 -670 460 -690 {lab=blb}
N 460 -610 460 -590 {lab=0}
N 120 -340 100 -340 {lab=bl}
N 280 -340 300 -340 {lab=blb}
N 120 -300 100 -300 {lab=wl}
N 200 -380 200 -400 {lab=vdd}
N 200 -260 200 -240 {lab=0}
N 420 -340 400 -340 {lab=bl}
N 580 -340 600 -340 {lab=blb}
N 420 -300 400 -300 {lab=wl}
N 500 -380 500 -400 {lab=vdd}
N 500 -260 500 -240 {lab=0}
N 720 -340 700 -340 {lab=bl}
N 880 -340 900 -340 {lab=blb}
N 720 -300 700 -300 {lab=0}
N 800 -380 800 -400 {lab=vdd}
N 800 -260 800 -240 {lab=0}
N 1020 -340 1000 -340 {lab=bl}
N 1180 -340 1200 -340 {lab=blb}
N 1020 -300 1000 -300 {lab=0}
N 1100 -380 1100 -400 {lab=vdd}
N 1100 -260 1100 -240 {lab=0}
N 100 -90 100 -110 {lab=force}
N 100 -30 100 -10 {lab=0}
N 300 -90 300 -110 {lab=xrq.x1.q}
N 300 -30 300 -10 {lab=force}
N 500 -90 500 -110 {lab=xrqb.x1.qb}
N 500 -30 500 -10 {lab=force}
N 700 -90 700 -110 {lab=xhq.x1.q}
N 700 -30 700 -10 {lab=force}
N 900 -90 900 -110 {lab=xhqb.x1.qb}
N 900 -30 900 -10 {lab=force}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -690 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -590 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VWL value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l3 lab=wl}
C {devices/gnd.sym} 220 -590 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VBL value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 340 -690 0 0 {name=l5 lab=bl}
C {devices/gnd.sym} 340 -590 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 460 -640 0 0 {name=VBLB value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 460 -690 0 0 {name=l7 lab=blb}
C {devices/gnd.sym} 460 -590 0 0 {name=l8 lab=0}
C {bitcell_frame.sym} 200 -320 0 0 {name=xrq}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l9 lab=bl}
C {devices/lab_pin.sym} 300 -340 0 1 {name=l10 lab=blb}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l11 lab=wl}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l12 lab=vdd}
C {devices/gnd.sym} 200 -240 0 0 {name=l13 lab=0}
C {bitcell_frame.sym} 500 -320 0 0 {name=xrqb}
C {devices/lab_pin.sym} 400 -340 0 0 {name=l14 lab=bl}
C {devices/lab_pin.sym} 600 -340 0 1 {name=l15 lab=blb}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l16 lab=wl}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l17 lab=vdd}
C {devices/gnd.sym} 500 -240 0 0 {name=l18 lab=0}
C {bitcell_frame.sym} 800 -320 0 0 {name=xhq}
C {devices/lab_pin.sym} 700 -340 0 0 {name=l19 lab=bl}
C {devices/lab_pin.sym} 900 -340 0 1 {name=l20 lab=blb}
C {devices/gnd.sym} 700 -300 0 0 {name=l21 lab=0}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l22 lab=vdd}
C {devices/gnd.sym} 800 -240 0 0 {name=l23 lab=0}
C {bitcell_frame.sym} 1100 -320 0 0 {name=xhqb}
C {devices/lab_pin.sym} 1000 -340 0 0 {name=l24 lab=bl}
C {devices/lab_pin.sym} 1200 -340 0 1 {name=l25 lab=blb}
C {devices/gnd.sym} 1000 -300 0 0 {name=l26 lab=0}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l27 lab=vdd}
C {devices/gnd.sym} 1100 -240 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 100 -60 0 0 {name=VFORCE value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 100 -110 0 0 {name=l29 lab=force}
C {devices/gnd.sym} 100 -10 0 0 {name=l30 lab=0}
C {devices/vsource.sym} 300 -60 0 0 {name=VFRQ value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l31 lab=xrq.x1.q}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l32 lab=force}
C {devices/vsource.sym} 500 -60 0 0 {name=VFRQB value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 500 -110 0 0 {name=l33 lab=xrqb.x1.qb}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l34 lab=force}
C {devices/vsource.sym} 700 -60 0 0 {name=VFHQ value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l35 lab=xhq.x1.q}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l36 lab=force}
C {devices/vsource.sym} 900 -60 0 0 {name=VFHQB value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 900 -110 0 0 {name=l37 lab=xhqb.x1.qb}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l38 lab=force}
C {devices/code_shown.sym} 1300 -760 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* snm.spice   read and hold butterflies of the bitcell
* ----------------------------------------------------------------------------

.param vdd=1.0"}
C {sky130_fd_pr/corner.sym} 1300 -520 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 1300 -340 0 0 {name=SWEEP
only_toplevel=true
value=".dc VFORCE 0 \{vdd\} 1m

.control
set wr_singlescale
run
wrdata read_q.txt  v(xrq.x1.qb)
wrdata read_qb.txt v(xrqb.x1.q)
wrdata hold_q.txt  v(xhq.x1.qb)
wrdata hold_qb.txt v(xhqb.x1.q)
.endc"}
