v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write.sch   write trip of the bitcell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supplies, wordline and the bitline held high} 40 -760 0 0 0.4 0.4 {}
T {Q = 1 written through BL, QB = 1 written through BLB} 40 -480 0 0 0.4 0.4 {}
N 100 -670 100 -690 {lab=vdd}
N 100 -610 100 -590 {lab=0}
N 220 -670 220 -690 {lab=wl}
N 220 -610 220 -590 {lab=0}
N 340 -670 340 -690 {lab=held}
N 340 -610 340 -590 {lab=0}
N 460 -670 460 -690 {lab=drive}
N 460 -610 460 -590 {lab=0}
N 120 -340 100 -340 {lab=drive}
N 280 -340 300 -340 {lab=held}
N 120 -300 100 -300 {lab=wl}
N 200 -380 200 -400 {lab=vdd}
N 200 -260 200 -240 {lab=0}
N 420 -340 400 -340 {lab=held}
N 580 -340 600 -340 {lab=drive}
N 420 -300 400 -300 {lab=wl}
N 500 -380 500 -400 {lab=vdd}
N 500 -260 500 -240 {lab=0}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -690 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -590 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VWL value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l3 lab=wl}
C {devices/gnd.sym} 220 -590 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VHELD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 340 -690 0 0 {name=l5 lab=held}
C {devices/gnd.sym} 340 -590 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 460 -640 0 0 {name=VDRIVE value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 460 -690 0 0 {name=l7 lab=drive}
C {devices/gnd.sym} 460 -590 0 0 {name=l8 lab=0}
C {bitcell_frame.sym} 200 -320 0 0 {name=xwq}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l9 lab=drive}
C {devices/lab_pin.sym} 300 -340 0 1 {name=l10 lab=held}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l11 lab=wl}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l12 lab=vdd}
C {devices/gnd.sym} 200 -240 0 0 {name=l13 lab=0}
C {bitcell_frame.sym} 500 -320 0 0 {name=xwqb}
C {devices/lab_pin.sym} 400 -340 0 0 {name=l14 lab=held}
C {devices/lab_pin.sym} 600 -340 0 1 {name=l15 lab=drive}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l16 lab=wl}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l17 lab=vdd}
C {devices/gnd.sym} 500 -240 0 0 {name=l18 lab=0}
C {devices/code_shown.sym} 800 -760 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* write.spice   write trip of the bitcell
* ----------------------------------------------------------------------------

.param vdd=1.0"}
C {sky130_fd_pr/corner.sym} 800 -520 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 800 -340 0 0 {name=SWEEP
only_toplevel=true
value="* Nodesets pick the stored state at the first point, and each later point
* starts from the one before it.
.nodeset v(xwq.x1.q)=\{vdd\}  v(xwq.x1.qb)=0
.nodeset v(xwqb.x1.qb)=\{vdd\} v(xwqb.x1.q)=0
.dc VDRIVE \{vdd\} 0 -1m

.control
set wr_singlescale
run
wrdata write_q.txt  v(xwq.x1.q)
wrdata write_qb.txt v(xwqb.x1.qb)
.endc"}
