v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* row_standby.sch   standby current of the row periphery
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Two row peripheries in standby, each on its own supply} 40 -800 0 0 0.4 0.4 {}
T {CEB high and WLEN low. The address is 0000 in xlow and 1111 in xhigh.} 40 -770 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -670 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -610 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VLOW value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l3 lab=vdd_low}
C {devices/gnd.sym} 220 -610 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VHIGH value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 340 -670 0 0 {name=l5 lab=vdd_high}
C {devices/gnd.sym} 340 -610 0 0 {name=l6 lab=0}
C {row_periphery.sym} 400 -150 0 0 {name=xlow}
C {devices/gnd.sym} 310 -380 0 0 {name=l7 lab=0}
C {devices/gnd.sym} 310 -360 0 0 {name=l8 lab=0}
C {devices/gnd.sym} 310 -340 0 0 {name=l9 lab=0}
C {devices/gnd.sym} 310 -320 0 0 {name=l10 lab=0}
C {devices/gnd.sym} 310 -300 0 0 {name=l11 lab=0}
C {devices/lab_pin.sym} 310 -280 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 310 -260 0 0 {name=l13 lab=wl0_low}
C {devices/lab_pin.sym} 310 -240 0 0 {name=l14 lab=wl1_low}
C {devices/lab_pin.sym} 310 -220 0 0 {name=l15 lab=wl2_low}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l16 lab=wl3_low}
C {devices/lab_pin.sym} 310 -180 0 0 {name=l17 lab=wl4_low}
C {devices/lab_pin.sym} 310 -160 0 0 {name=l18 lab=wl5_low}
C {devices/lab_pin.sym} 310 -140 0 0 {name=l19 lab=wl6_low}
C {devices/lab_pin.sym} 310 -120 0 0 {name=l20 lab=wl7_low}
C {devices/lab_pin.sym} 310 -100 0 0 {name=l21 lab=wl8_low}
C {devices/lab_pin.sym} 310 -80 0 0 {name=l22 lab=wl9_low}
C {devices/lab_pin.sym} 310 -60 0 0 {name=l23 lab=wl10_low}
C {devices/lab_pin.sym} 310 -40 0 0 {name=l24 lab=wl11_low}
C {devices/lab_pin.sym} 310 -20 0 0 {name=l25 lab=wl12_low}
C {devices/lab_pin.sym} 310 0 0 0 {name=l26 lab=wl13_low}
C {devices/lab_pin.sym} 310 20 0 0 {name=l27 lab=wl14_low}
C {devices/lab_pin.sym} 310 40 0 0 {name=l28 lab=wl15_low}
C {devices/lab_pin.sym} 310 60 0 0 {name=l29 lab=vdd_low}
C {devices/gnd.sym} 310 80 0 0 {name=l30 lab=0}
C {row_periphery.sym} 900 -150 0 0 {name=xhigh}
C {devices/lab_pin.sym} 810 -380 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 810 -360 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 810 -340 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 810 -320 0 0 {name=l34 lab=vdd}
C {devices/gnd.sym} 810 -300 0 0 {name=l35 lab=0}
C {devices/lab_pin.sym} 810 -280 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 810 -260 0 0 {name=l37 lab=wl0_high}
C {devices/lab_pin.sym} 810 -240 0 0 {name=l38 lab=wl1_high}
C {devices/lab_pin.sym} 810 -220 0 0 {name=l39 lab=wl2_high}
C {devices/lab_pin.sym} 810 -200 0 0 {name=l40 lab=wl3_high}
C {devices/lab_pin.sym} 810 -180 0 0 {name=l41 lab=wl4_high}
C {devices/lab_pin.sym} 810 -160 0 0 {name=l42 lab=wl5_high}
C {devices/lab_pin.sym} 810 -140 0 0 {name=l43 lab=wl6_high}
C {devices/lab_pin.sym} 810 -120 0 0 {name=l44 lab=wl7_high}
C {devices/lab_pin.sym} 810 -100 0 0 {name=l45 lab=wl8_high}
C {devices/lab_pin.sym} 810 -80 0 0 {name=l46 lab=wl9_high}
C {devices/lab_pin.sym} 810 -60 0 0 {name=l47 lab=wl10_high}
C {devices/lab_pin.sym} 810 -40 0 0 {name=l48 lab=wl11_high}
C {devices/lab_pin.sym} 810 -20 0 0 {name=l49 lab=wl12_high}
C {devices/lab_pin.sym} 810 0 0 0 {name=l50 lab=wl13_high}
C {devices/lab_pin.sym} 810 20 0 0 {name=l51 lab=wl14_high}
C {devices/lab_pin.sym} 810 40 0 0 {name=l52 lab=wl15_high}
C {devices/lab_pin.sym} 810 60 0 0 {name=l53 lab=vdd_high}
C {devices/gnd.sym} 810 80 0 0 {name=l54 lab=0}
C {devices/code_shown.sym} 1300 -800 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* row_standby.spice   standby current of the row periphery
* ----------------------------------------------------------------------------

.param vdd=1.0"}
C {sky130_fd_pr/corner.sym} 1300 -600 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 1300 -440 0 0 {name=OPERATING
only_toplevel=true
value="* A DC operating point, because VVDD and the inner nodes of the NAND stacks
* settle through leakage alone, over far longer than a transient can run.
* GMIN is cut from 1 pS because ngspice puts it across every junction, and
* at 1 pA a junction the default gave 72 pA against 4 pA at tt. Below 1 fS
* the operating point fails to converge at the cold corners.
.option gmin=1e-15
.control
op
let low = -i(vlow) * 1e12
let high = -i(vhigh) * 1e12
echo level standby_low_pa $&low
echo level standby_high_pa $&high
.endc"}
