v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* setup_hold.sch   data setup and hold of the write driver latch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supply, D rising into xrise and falling into xfall, then one CLK edge} 40 -760 0 0 0.4 0.4 {}
T {Both latches open with ACC low, write drive off with WEN low} 40 -440 0 0 0.4 0.4 {}
N 100 -670 100 -690 {lab=vdd}
N 100 -610 100 -590 {lab=0}
N 220 -670 220 -690 {lab=d_rise}
N 220 -610 220 -590 {lab=0}
N 340 -670 340 -690 {lab=d_fall}
N 340 -610 340 -590 {lab=0}
N 460 -670 460 -690 {lab=clk}
N 460 -610 460 -590 {lab=0}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -690 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -590 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VDRISE value="pwl(0 0 \{data\} 0 \{data + slew\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l3 lab=d_rise}
C {devices/gnd.sym} 220 -590 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VDFALL value="pwl(0 \{vdd\} \{data\} \{vdd\} \{data + slew\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 340 -690 0 0 {name=l5 lab=d_fall}
C {devices/gnd.sym} 340 -590 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 460 -640 0 0 {name=VCLK value="pwl(0 0 \{clock\} 0 \{clock + slew\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 460 -690 0 0 {name=l7 lab=clk}
C {devices/gnd.sym} 460 -590 0 0 {name=l8 lab=0}
C {write_driver_latch.sym} 200 -300 0 0 {name=xrise}
C {devices/lab_pin.sym} 110 -370 0 0 {name=l9 lab=d_rise}
C {devices/lab_pin.sym} 110 -350 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 110 -330 0 0 {name=l11 lab=0}
C {devices/lab_pin.sym} 110 -310 0 0 {name=l12 lab=0}
C {devices/lab_pin.sym} 110 -290 0 0 {name=l13 lab=dl_rise}
C {devices/lab_pin.sym} 110 -270 0 0 {name=l14 lab=dlb_rise}
C {devices/lab_pin.sym} 110 -250 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 110 -230 0 0 {name=l16 lab=0}
C {write_driver_latch.sym} 500 -300 0 0 {name=xfall}
C {devices/lab_pin.sym} 410 -370 0 0 {name=l17 lab=d_fall}
C {devices/lab_pin.sym} 410 -350 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 410 -330 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 410 -310 0 0 {name=l20 lab=0}
C {devices/lab_pin.sym} 410 -290 0 0 {name=l21 lab=dl_fall}
C {devices/lab_pin.sym} 410 -270 0 0 {name=l22 lab=dlb_fall}
C {devices/lab_pin.sym} 410 -250 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 410 -230 0 0 {name=l24 lab=0}
C {devices/capa.sym} 700 -300 0 0 {name=C1 value=5f}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l25 lab=dl_rise}
C {devices/gnd.sym} 700 -270 0 0 {name=l26 lab=0}
C {devices/capa.sym} 780 -300 0 0 {name=C2 value=5f}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l27 lab=dlb_rise}
C {devices/gnd.sym} 780 -270 0 0 {name=l28 lab=0}
C {devices/capa.sym} 860 -300 0 0 {name=C3 value=5f}
C {devices/lab_pin.sym} 860 -330 0 0 {name=l29 lab=dl_fall}
C {devices/gnd.sym} 860 -270 0 0 {name=l30 lab=0}
C {devices/capa.sym} 940 -300 0 0 {name=C4 value=5f}
C {devices/lab_pin.sym} 940 -330 0 0 {name=l31 lab=dlb_fall}
C {devices/gnd.sym} 940 -270 0 0 {name=l32 lab=0}
C {devices/code_shown.sym} 1100 -760 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* setup_hold.spice   data setup and hold of the write driver latch
* ----------------------------------------------------------------------------

.param vdd=1.0 slew=100p data=1n clock=11n"}
C {sky130_fd_pr/corner.sym} 1100 -560 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 1100 -400 0 0 {name=WAVES
only_toplevel=true
value="* The CLK edge comes 10 ns after the D edges, so that N3 has settled at
* every corner (a falling D takes about 7 ns to reach N3 at 0.8 V). Each
* data direction has its own latch, so CLK rises only once.
.control
set wr_singlescale
save v(d_rise) v(d_fall) v(clk)
save v(xrise.pc) v(xrise.n2) v(xrise.n3)
save v(xfall.pc) v(xfall.n2) v(xfall.n3)
tran 10p 21n
wrdata d_rise.txt  v(d_rise)
wrdata d_fall.txt  v(d_fall)
wrdata clk.txt     v(clk)
wrdata rise_pc.txt v(xrise.pc)
wrdata rise_n2.txt v(xrise.n2)
wrdata rise_n3.txt v(xrise.n3)
wrdata fall_pc.txt v(xfall.pc)
wrdata fall_n2.txt v(xfall.n2)
wrdata fall_n3.txt v(xfall.n3)
.endc"}
