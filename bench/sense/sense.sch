v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sense.sch   sensing delay and standby current of the sense amplifier
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {One data line at VDD and the other 100 mV lower, in both polarities} 40 -760 0 0 0.4 0.4 {}
T {Standby: SE low, both data lines at VDD, own supply} 40 -260 0 0 0.4 0.4 {}
N 100 -670 100 -690 {lab=vdd}
N 100 -610 100 -590 {lab=0}
N 220 -670 220 -690 {lab=low}
N 220 -610 220 -590 {lab=0}
N 340 -670 340 -690 {lab=se}
N 340 -610 340 -590 {lab=0}
N 460 -670 460 -690 {lab=standby}
N 460 -610 460 -590 {lab=0}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -690 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -590 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VLOW value="\{vdd - 0.1\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l3 lab=low}
C {devices/gnd.sym} 220 -590 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VSE value="pwl(0 0 1n 0 1.02n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 340 -690 0 0 {name=l5 lab=se}
C {devices/gnd.sym} 340 -590 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 460 -640 0 0 {name=VSTANDBY value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 460 -690 0 0 {name=l7 lab=standby}
C {devices/gnd.sym} 460 -590 0 0 {name=l8 lab=0}
C {sense_amplifier.sym} 200 -420 0 0 {name=xhigh}
C {devices/lab_pin.sym} 110 -450 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 110 -420 0 0 {name=l10 lab=low}
C {devices/lab_pin.sym} 110 -390 0 0 {name=l11 lab=se}
C {devices/lab_pin.sym} 290 -440 0 1 {name=l12 lab=out_high}
C {devices/lab_pin.sym} 290 -400 0 1 {name=l13 lab=outb_high}
C {devices/lab_pin.sym} 200 -500 0 0 {name=l14 lab=vdd}
C {devices/gnd.sym} 200 -340 0 0 {name=l15 lab=0}
C {sense_amplifier.sym} 500 -420 0 0 {name=xlow}
C {devices/lab_pin.sym} 410 -450 0 0 {name=l16 lab=low}
C {devices/lab_pin.sym} 410 -420 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 410 -390 0 0 {name=l18 lab=se}
C {devices/lab_pin.sym} 590 -440 0 1 {name=l19 lab=out_low}
C {devices/lab_pin.sym} 590 -400 0 1 {name=l20 lab=outb_low}
C {devices/lab_pin.sym} 500 -500 0 0 {name=l21 lab=vdd}
C {devices/gnd.sym} 500 -340 0 0 {name=l22 lab=0}
C {sense_amplifier.sym} 200 -140 0 0 {name=xstandby}
C {devices/lab_pin.sym} 110 -170 0 0 {name=l23 lab=standby}
C {devices/lab_pin.sym} 110 -140 0 0 {name=l24 lab=standby}
C {devices/gnd.sym} 110 -110 0 0 {name=l25 lab=0}
C {devices/lab_pin.sym} 290 -160 0 1 {name=l26 lab=out_standby}
C {devices/lab_pin.sym} 290 -120 0 1 {name=l27 lab=outb_standby}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l28 lab=standby}
C {devices/gnd.sym} 200 -60 0 0 {name=l29 lab=0}
C {devices/capa.sym} 700 -440 0 0 {name=C1 value=2f}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l30 lab=out_high}
C {devices/gnd.sym} 700 -410 0 0 {name=l31 lab=0}
C {devices/capa.sym} 780 -440 0 0 {name=C2 value=2f}
C {devices/lab_pin.sym} 780 -470 0 0 {name=l32 lab=outb_high}
C {devices/gnd.sym} 780 -410 0 0 {name=l33 lab=0}
C {devices/capa.sym} 860 -440 0 0 {name=C3 value=2f}
C {devices/lab_pin.sym} 860 -470 0 0 {name=l34 lab=out_low}
C {devices/gnd.sym} 860 -410 0 0 {name=l35 lab=0}
C {devices/capa.sym} 940 -440 0 0 {name=C4 value=2f}
C {devices/lab_pin.sym} 940 -470 0 0 {name=l36 lab=outb_low}
C {devices/gnd.sym} 940 -410 0 0 {name=l37 lab=0}
C {devices/code_shown.sym} 1100 -760 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* sense.spice   sensing delay and standby current of the sense amplifier
* ----------------------------------------------------------------------------

.param vdd=1.0"}
C {sky130_fd_pr/corner.sym} 1100 -560 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 1100 -400 0 0 {name=MEASURE
only_toplevel=true
value="* Delay from SE to the rising output, DL high in xhigh and DLB high in
* xlow. The standby current is read after 9 ns with SE held low.
.tran 2p 10n
.meas tran rise_out trig v(se) val='vdd/2' rise=1 targ v(out_high) val='vdd/2' rise=1
.meas tran rise_outb trig v(se) val='vdd/2' rise=1 targ v(outb_low) val='vdd/2' rise=1
.meas tran standby_current avg i(VSTANDBY) from=9n to=10n
.meas tran sense_delay_ns param='max(rise_out, rise_outb) * 1e9'
.meas tran standby_pa param='-standby_current * 1e12'"}
