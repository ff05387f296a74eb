v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* offset.sch   input offset of the sense amplifier
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supply, data lines at the common mode of a 200 mV split, sense enable} 40 -760 0 0 0.4 0.4 {}
T {VOS is a planted offset for the cross-check, 0 V in the sign-off.} 40 -730 0 0 0.25 0.25 {}
T {Amplifier with the output latch's load on each output} 40 -440 0 0 0.4 0.4 {}
N 100 -670 100 -690 {lab=vdd}
N 100 -610 100 -590 {lab=0}
N 220 -670 220 -690 {lab=dl}
N 220 -610 220 -590 {lab=0}
N 340 -670 340 -690 {lab=dlb_source}
N 340 -610 340 -590 {lab=0}
N 460 -670 460 -690 {lab=dlb}
N 460 -610 460 -590 {lab=dlb_source}
N 580 -670 580 -690 {lab=se}
N 580 -610 580 -590 {lab=0}
N 760 -300 780 -300 {lab=out}
N 760 -260 780 -260 {lab=outb}
N 880 -250 880 -230 {lab=out}
N 880 -170 880 -150 {lab=0}
N 980 -250 980 -230 {lab=outb}
N 980 -170 980 -150 {lab=0}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -690 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -590 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VDL value="\{vdd - 0.1 + vd / 2\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l3 lab=dl}
C {devices/gnd.sym} 220 -590 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VDLB value="\{vdd - 0.1 - vd / 2\}" savecurrent=false}
C {devices/lab_pin.sym} 340 -690 0 0 {name=l5 lab=dlb_source}
C {devices/gnd.sym} 340 -590 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 460 -640 0 0 {name=VOS value="\{vos\}" savecurrent=false}
C {devices/lab_pin.sym} 460 -690 0 0 {name=l7 lab=dlb}
C {devices/lab_pin.sym} 460 -590 0 0 {name=l8 lab=dlb_source}
C {devices/vsource.sym} 580 -640 0 0 {name=VSE value="pwl(0 0 0.5n 0 0.52n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 580 -690 0 0 {name=l9 lab=se}
C {devices/gnd.sym} 580 -590 0 0 {name=l10 lab=0}
C {sense_amplifier.sym} 670 -280 0 0 {name=x1}
C {devices/lab_pin.sym} 580 -310 0 0 {name=l11 lab=dl}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l12 lab=dlb}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l13 lab=se}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 780 -260 0 1 {name=l15 lab=outb}
C {devices/lab_pin.sym} 670 -360 0 0 {name=l16 lab=vdd}
C {devices/gnd.sym} 670 -200 0 0 {name=l17 lab=0}
C {devices/capa.sym} 880 -200 0 0 {name=COUT value=2f}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l18 lab=out}
C {devices/gnd.sym} 880 -150 0 0 {name=l19 lab=0}
C {devices/capa.sym} 980 -200 0 0 {name=COUTB value=2f}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l20 lab=outb}
C {devices/gnd.sym} 980 -150 0 0 {name=l21 lab=0}
C {devices/code_shown.sym} 1100 -760 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* offset.spice   input offset of the sense amplifier
* ----------------------------------------------------------------------------

.param vdd=1.0 vd=0 vos=0"}
C {sky130_fd_pr/corner.sym} 1100 -560 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 1100 -400 0 0 {name=SEARCH
only_toplevel=true
value="* Each trial senses once with DL - DLB = vd and prints vd with both
* outputs. The range ends, 250 mV either way so that a faulted amplifier
* is still measured, come first, then ten halvings keep the decision
* threshold between the highest vd that gave OUTB and the lowest that
* gave OUT, 0.49 mV apart at the end. The outputs are read
* 5.4 ns after SE, because the extracted latch takes about 3 ns to
* resolve the last halvings' fractions of a millivolt.
.control
set low = -0.25
set high = 0.25
foreach level $low $high
  alterparam vd = $level
  reset
  tran 10p 6n
  meas tran vout find v(out) at=5.9n
  meas tran voutb find v(outb) at=5.9n
  echo trial $level $&vout $&voutb
end
repeat 10
  let middle = ($low + $high) / 2
  set level = \\"$&middle\\"
  alterparam vd = $level
  reset
  tran 10p 6n
  meas tran vout find v(out) at=5.9n
  meas tran voutb find v(outb) at=5.9n
  echo trial $level $&vout $&voutb
  if vout > voutb
    set high = $level
  else
    set low = $level
  end
end
.endc"}
