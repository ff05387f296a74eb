v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* slice_standby.sch   standby current of the column slice
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Two slices at rest, D and Q low in xlow and high in xhigh, each on its own supply} 40 -760 0 0 0.4 0.4 {}
T {Precharge on, no column selected, CLK, ACC, WEN, SE and LE low} 40 -730 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -670 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -610 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VLOW value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l3 lab=vdd_low}
C {devices/gnd.sym} 220 -610 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VHIGH value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 340 -670 0 0 {name=l5 lab=vdd_high}
C {devices/gnd.sym} 340 -610 0 0 {name=l6 lab=0}
C {column_slice.sym} 400 -100 0 0 {name=xlow}
C {column_slice.sym} 900 -100 0 0 {name=xhigh}
C {devices/lab_pin.sym} 310 -350 0 0 {name=l10 lab=bl0_low}
C {devices/lab_pin.sym} 310 -330 0 0 {name=l11 lab=blb0_low}
C {devices/lab_pin.sym} 310 -310 0 0 {name=l12 lab=bl1_low}
C {devices/lab_pin.sym} 310 -290 0 0 {name=l13 lab=blb1_low}
C {devices/lab_pin.sym} 310 -270 0 0 {name=l14 lab=bl2_low}
C {devices/lab_pin.sym} 310 -250 0 0 {name=l15 lab=blb2_low}
C {devices/lab_pin.sym} 310 -230 0 0 {name=l16 lab=bl3_low}
C {devices/lab_pin.sym} 310 -210 0 0 {name=l17 lab=blb3_low}
C {devices/lab_pin.sym} 310 -190 0 0 {name=l18 lab=0}
C {devices/lab_pin.sym} 310 -170 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 310 -150 0 0 {name=l20 lab=0}
C {devices/lab_pin.sym} 310 -130 0 0 {name=l21 lab=0}
C {devices/lab_pin.sym} 310 -110 0 0 {name=l22 lab=0}
C {devices/lab_pin.sym} 310 -90 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 310 -70 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 310 -50 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 310 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 310 -10 0 0 {name=l27 lab=0}
C {devices/lab_pin.sym} 310 10 0 0 {name=l28 lab=0}
C {devices/lab_pin.sym} 310 30 0 0 {name=l29 lab=0}
C {devices/lab_pin.sym} 310 50 0 0 {name=l30 lab=0}
C {devices/lab_pin.sym} 310 70 0 0 {name=l31 lab=0}
C {devices/lab_pin.sym} 310 90 0 0 {name=l32 lab=0}
C {devices/lab_pin.sym} 310 110 0 0 {name=l33 lab=q_low}
C {devices/lab_pin.sym} 310 130 0 0 {name=l34 lab=vdd_low}
C {devices/lab_pin.sym} 310 150 0 0 {name=l35 lab=0}
C {devices/lab_pin.sym} 810 -350 0 0 {name=l36 lab=bl0_high}
C {devices/lab_pin.sym} 810 -330 0 0 {name=l37 lab=blb0_high}
C {devices/lab_pin.sym} 810 -310 0 0 {name=l38 lab=bl1_high}
C {devices/lab_pin.sym} 810 -290 0 0 {name=l39 lab=blb1_high}
C {devices/lab_pin.sym} 810 -270 0 0 {name=l40 lab=bl2_high}
C {devices/lab_pin.sym} 810 -250 0 0 {name=l41 lab=blb2_high}
C {devices/lab_pin.sym} 810 -230 0 0 {name=l42 lab=bl3_high}
C {devices/lab_pin.sym} 810 -210 0 0 {name=l43 lab=blb3_high}
C {devices/lab_pin.sym} 810 -190 0 0 {name=l44 lab=0}
C {devices/lab_pin.sym} 810 -170 0 0 {name=l45 lab=0}
C {devices/lab_pin.sym} 810 -150 0 0 {name=l46 lab=0}
C {devices/lab_pin.sym} 810 -130 0 0 {name=l47 lab=0}
C {devices/lab_pin.sym} 810 -110 0 0 {name=l48 lab=0}
C {devices/lab_pin.sym} 810 -90 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 810 -70 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 810 -50 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 810 -30 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 810 -10 0 0 {name=l53 lab=0}
C {devices/lab_pin.sym} 810 10 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 810 30 0 0 {name=l55 lab=0}
C {devices/lab_pin.sym} 810 50 0 0 {name=l56 lab=0}
C {devices/lab_pin.sym} 810 70 0 0 {name=l57 lab=0}
C {devices/lab_pin.sym} 810 90 0 0 {name=l58 lab=0}
C {devices/lab_pin.sym} 810 110 0 0 {name=l59 lab=q_high}
C {devices/lab_pin.sym} 810 130 0 0 {name=l60 lab=vdd_high}
C {devices/lab_pin.sym} 810 150 0 0 {name=l61 lab=0}
C {devices/code_shown.sym} 1300 -760 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* slice_standby.spice   standby current of the column slice
* ----------------------------------------------------------------------------

.param vdd=1.0"}
C {sky130_fd_pr/corner.sym} 1300 -560 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 1300 -400 0 0 {name=OPERATING
only_toplevel=true
value="* A DC operating point, because a transient settles for hundreds of
* nanoseconds through the subthreshold currents of floating nodes. The
* nodesets put each output latch in one of its states, xlow holding Q = 0
* and xhigh Q = 1, since the operating point would otherwise sit on the
* latch's balance point.
.nodeset v(q_low)=0 v(xlow.xol.qbi)=\{vdd\}
.nodeset v(q_high)=\{vdd\} v(xhigh.xol.qbi)=0
.control
op
let low = -i(vlow) * 1e12
let high = -i(vhigh) * 1e12
echo level standby_low_pa $&low
echo level standby_high_pa $&high
.endc"}
