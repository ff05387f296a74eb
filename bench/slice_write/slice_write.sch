v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* slice_write.sch   write through the column slice into a bitcell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supplies and the write sequence, a 0 in the first period and a 1 in the second} 40 -760 0 0 0.4 0.4 {}
T {Column 0 selected, columns 1 to 3 left on the slice's precharge} 40 -460 0 0 0.4 0.4 {}
T {Accessed cell and fifteen cells on a held wordline, all on BL0 and BLB0} 700 -600 0 0 0.4 0.4 {}
T {The fifteen hold Q = 1, opposite to the first write. Their data moves either flip time by under 5 ps.} 700 -570 0 0 0.25 0.25 {}
T {The flip time runs from WEN at half supply, 0.5 ns after the wordline, to the crossing of Q and QB.} 40 -730 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -670 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -610 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 260 -640 0 0 {name=VPRE value="pulse(0 \{vdd\} 1n 50p 50p \{width + 4n\} \{period\})" savecurrent=false}
C {devices/lab_pin.sym} 260 -670 0 0 {name=l3 lab=pre_n}
C {devices/gnd.sym} 260 -610 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 420 -640 0 0 {name=VSEL value="pulse(0 \{vdd\} 1.5n 50p 50p \{width + 3n\} \{period\})" savecurrent=false}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l5 lab=sel0}
C {devices/gnd.sym} 420 -610 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 580 -640 0 0 {name=VSELB value="pulse(\{vdd\} 0 1.5n 50p 50p \{width + 3n\} \{period\})" savecurrent=false}
C {devices/lab_pin.sym} 580 -670 0 0 {name=l7 lab=selb0}
C {devices/gnd.sym} 580 -610 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 740 -640 0 0 {name=VD value="pwl(0 0 \{width + 6n\} 0 \{width + 6.05n\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 740 -670 0 0 {name=l9 lab=d}
C {devices/gnd.sym} 740 -610 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 900 -640 0 0 {name=VCLK value="pulse(0 \{vdd\} 2n 50p 50p \{width + 3.5n\} \{period\})" savecurrent=false}
C {devices/lab_pin.sym} 900 -670 0 0 {name=l11 lab=clk}
C {devices/gnd.sym} 900 -610 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 1060 -640 0 0 {name=VWL value="pulse(0 \{vdd\} 3n 50p 50p \{width + 1n\} \{period\})" savecurrent=false}
C {devices/lab_pin.sym} 1060 -670 0 0 {name=l13 lab=wl}
C {devices/gnd.sym} 1060 -610 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 1220 -640 0 0 {name=VWEN value="pulse(0 \{vdd\} 3.5n 50p 50p \{width\} \{period\})" savecurrent=false}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l15 lab=wen}
C {devices/gnd.sym} 1220 -610 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 1380 -640 0 0 {name=VHELD value=0 savecurrent=false}
C {devices/lab_pin.sym} 1380 -670 0 0 {name=l17 lab=wl_held}
C {devices/gnd.sym} 1380 -610 0 0 {name=l18 lab=0}
C {column_slice.sym} 400 -100 0 0 {name=xslice}
C {devices/lab_pin.sym} 310 -350 0 0 {name=l19 lab=bl0}
C {devices/lab_pin.sym} 310 -330 0 0 {name=l20 lab=blb0}
C {devices/lab_pin.sym} 310 -310 0 0 {name=l21 lab=bl1}
C {devices/lab_pin.sym} 310 -290 0 0 {name=l22 lab=blb1}
C {devices/lab_pin.sym} 310 -270 0 0 {name=l23 lab=bl2}
C {devices/lab_pin.sym} 310 -250 0 0 {name=l24 lab=blb2}
C {devices/lab_pin.sym} 310 -230 0 0 {name=l25 lab=bl3}
C {devices/lab_pin.sym} 310 -210 0 0 {name=l26 lab=blb3}
C {devices/lab_pin.sym} 310 -190 0 0 {name=l27 lab=pre_n}
C {devices/lab_pin.sym} 310 -170 0 0 {name=l28 lab=sel0}
C {devices/lab_pin.sym} 310 -150 0 0 {name=l29 lab=0}
C {devices/lab_pin.sym} 310 -130 0 0 {name=l30 lab=0}
C {devices/lab_pin.sym} 310 -110 0 0 {name=l31 lab=0}
C {devices/lab_pin.sym} 310 -90 0 0 {name=l32 lab=selb0}
C {devices/lab_pin.sym} 310 -70 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 310 -50 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 310 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 310 -10 0 0 {name=l36 lab=0}
C {devices/lab_pin.sym} 310 10 0 0 {name=l37 lab=d}
C {devices/lab_pin.sym} 310 30 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 310 50 0 0 {name=l39 lab=0}
C {devices/lab_pin.sym} 310 70 0 0 {name=l40 lab=wen}
C {devices/lab_pin.sym} 310 90 0 0 {name=l41 lab=0}
C {devices/lab_pin.sym} 310 110 0 0 {name=l42 lab=dout}
C {devices/lab_pin.sym} 310 130 0 0 {name=l43 lab=vdd}
C {devices/gnd.sym} 310 150 0 0 {name=l44 lab=0}
C {bitcell_frame.sym} 800 -440 0 0 {name=xcell}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l45 lab=bl0}
C {devices/lab_pin.sym} 880 -460 0 1 {name=l46 lab=blb0}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l47 lab=wl}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l48 lab=vdd}
C {devices/gnd.sym} 800 -380 0 0 {name=l49 lab=0}
C {bitcell_frame.sym} 1040 -440 0 0 {name=xrow1}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l50 lab=bl0}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l51 lab=blb0}
C {devices/lab_pin.sym} 960 -420 0 0 {name=l52 lab=wl_held}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l53 lab=vdd}
C {devices/gnd.sym} 1040 -380 0 0 {name=l54 lab=0}
C {bitcell_frame.sym} 1280 -440 0 0 {name=xrow2}
C {devices/lab_pin.sym} 1200 -460 0 0 {name=l55 lab=bl0}
C {devices/lab_pin.sym} 1360 -460 0 1 {name=l56 lab=blb0}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l57 lab=wl_held}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l58 lab=vdd}
C {devices/gnd.sym} 1280 -380 0 0 {name=l59 lab=0}
C {bitcell_frame.sym} 1520 -440 0 0 {name=xrow3}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l60 lab=bl0}
C {devices/lab_pin.sym} 1600 -460 0 1 {name=l61 lab=blb0}
C {devices/lab_pin.sym} 1440 -420 0 0 {name=l62 lab=wl_held}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l63 lab=vdd}
C {devices/gnd.sym} 1520 -380 0 0 {name=l64 lab=0}
C {bitcell_frame.sym} 800 -270 0 0 {name=xrow4}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l65 lab=bl0}
C {devices/lab_pin.sym} 880 -290 0 1 {name=l66 lab=blb0}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l67 lab=wl_held}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l68 lab=vdd}
C {devices/gnd.sym} 800 -210 0 0 {name=l69 lab=0}
C {bitcell_frame.sym} 1040 -270 0 0 {name=xrow5}
C {devices/lab_pin.sym} 960 -290 0 0 {name=l70 lab=bl0}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l71 lab=blb0}
C {devices/lab_pin.sym} 960 -250 0 0 {name=l72 lab=wl_held}
C {devices/lab_pin.sym} 1040 -330 0 0 {name=l73 lab=vdd}
C {devices/gnd.sym} 1040 -210 0 0 {name=l74 lab=0}
C {bitcell_frame.sym} 1280 -270 0 0 {name=xrow6}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l75 lab=bl0}
C {devices/lab_pin.sym} 1360 -290 0 1 {name=l76 lab=blb0}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l77 lab=wl_held}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l78 lab=vdd}
C {devices/gnd.sym} 1280 -210 0 0 {name=l79 lab=0}
C {bitcell_frame.sym} 1520 -270 0 0 {name=xrow7}
C {devices/lab_pin.sym} 1440 -290 0 0 {name=l80 lab=bl0}
C {devices/lab_pin.sym} 1600 -290 0 1 {name=l81 lab=blb0}
C {devices/lab_pin.sym} 1440 -250 0 0 {name=l82 lab=wl_held}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l83 lab=vdd}
C {devices/gnd.sym} 1520 -210 0 0 {name=l84 lab=0}
C {bitcell_frame.sym} 800 -100 0 0 {name=xrow8}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l85 lab=bl0}
C {devices/lab_pin.sym} 880 -120 0 1 {name=l86 lab=blb0}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l87 lab=wl_held}
C {devices/lab_pin.sym} 800 -160 0 0 {name=l88 lab=vdd}
C {devices/gnd.sym} 800 -40 0 0 {name=l89 lab=0}
C {bitcell_frame.sym} 1040 -100 0 0 {name=xrow9}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l90 lab=bl0}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l91 lab=blb0}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l92 lab=wl_held}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=l93 lab=vdd}
C {devices/gnd.sym} 1040 -40 0 0 {name=l94 lab=0}
C {bitcell_frame.sym} 1280 -100 0 0 {name=xrow10}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l95 lab=bl0}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=l96 lab=blb0}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l97 lab=wl_held}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l98 lab=vdd}
C {devices/gnd.sym} 1280 -40 0 0 {name=l99 lab=0}
C {bitcell_frame.sym} 1520 -100 0 0 {name=xrow11}
C {devices/lab_pin.sym} 1440 -120 0 0 {name=l100 lab=bl0}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l101 lab=blb0}
C {devices/lab_pin.sym} 1440 -80 0 0 {name=l102 lab=wl_held}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l103 lab=vdd}
C {devices/gnd.sym} 1520 -40 0 0 {name=l104 lab=0}
C {bitcell_frame.sym} 800 70 0 0 {name=xrow12}
C {devices/lab_pin.sym} 720 50 0 0 {name=l105 lab=bl0}
C {devices/lab_pin.sym} 880 50 0 1 {name=l106 lab=blb0}
C {devices/lab_pin.sym} 720 90 0 0 {name=l107 lab=wl_held}
C {devices/lab_pin.sym} 800 10 0 0 {name=l108 lab=vdd}
C {devices/gnd.sym} 800 130 0 0 {name=l109 lab=0}
C {bitcell_frame.sym} 1040 70 0 0 {name=xrow13}
C {devices/lab_pin.sym} 960 50 0 0 {name=l110 lab=bl0}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l111 lab=blb0}
C {devices/lab_pin.sym} 960 90 0 0 {name=l112 lab=wl_held}
C {devices/lab_pin.sym} 1040 10 0 0 {name=l113 lab=vdd}
C {devices/gnd.sym} 1040 130 0 0 {name=l114 lab=0}
C {bitcell_frame.sym} 1280 70 0 0 {name=xrow14}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l115 lab=bl0}
C {devices/lab_pin.sym} 1360 50 0 1 {name=l116 lab=blb0}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l117 lab=wl_held}
C {devices/lab_pin.sym} 1280 10 0 0 {name=l118 lab=vdd}
C {devices/gnd.sym} 1280 130 0 0 {name=l119 lab=0}
C {bitcell_frame.sym} 1520 70 0 0 {name=xrow15}
C {devices/lab_pin.sym} 1440 50 0 0 {name=l120 lab=bl0}
C {devices/lab_pin.sym} 1600 50 0 1 {name=l121 lab=blb0}
C {devices/lab_pin.sym} 1440 90 0 0 {name=l122 lab=wl_held}
C {devices/lab_pin.sym} 1520 10 0 0 {name=l123 lab=vdd}
C {devices/gnd.sym} 1520 130 0 0 {name=l124 lab=0}
C {devices/code_shown.sym} 1900 -760 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* slice_write.spice   write through the column slice into a bitcell
* ----------------------------------------------------------------------------

* WEN and the time between writes are long because the driver's gate and
* its input latch are slow at -40 C and at 0.8 V. The data of a write is
* set 60 ns before CLK rises, since the latch opens only once CLK is low.
.param vdd=1.0 width=100n period=164n"}
C {sky130_fd_pr/corner.sym} 1900 -560 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 1900 -400 0 0 {name=SEQUENCE
only_toplevel=true
value="* The accessed cell starts at Q = 1 so that both writes flip it.
.ic v(xcell.x1.q)=\{vdd\} v(xcell.x1.qb)=0
.ic v(xrow1.x1.q)=\{vdd\} v(xrow1.x1.qb)=0
.ic v(xrow2.x1.q)=\{vdd\} v(xrow2.x1.qb)=0
.ic v(xrow3.x1.q)=\{vdd\} v(xrow3.x1.qb)=0
.ic v(xrow4.x1.q)=\{vdd\} v(xrow4.x1.qb)=0
.ic v(xrow5.x1.q)=\{vdd\} v(xrow5.x1.qb)=0
.ic v(xrow6.x1.q)=\{vdd\} v(xrow6.x1.qb)=0
.ic v(xrow7.x1.q)=\{vdd\} v(xrow7.x1.qb)=0
.ic v(xrow8.x1.q)=\{vdd\} v(xrow8.x1.qb)=0
.ic v(xrow9.x1.q)=\{vdd\} v(xrow9.x1.qb)=0
.ic v(xrow10.x1.q)=\{vdd\} v(xrow10.x1.qb)=0
.ic v(xrow11.x1.q)=\{vdd\} v(xrow11.x1.qb)=0
.ic v(xrow12.x1.q)=\{vdd\} v(xrow12.x1.qb)=0
.ic v(xrow13.x1.q)=\{vdd\} v(xrow13.x1.qb)=0
.ic v(xrow14.x1.q)=\{vdd\} v(xrow14.x1.qb)=0
.ic v(xrow15.x1.q)=\{vdd\} v(xrow15.x1.qb)=0

* With a 20 ps step ngspice stops at sf_cold with a timestep too small at
* the second precharge edge, so the step is 50 ps.
.tran 50p \{2 * period\}

.control
set wr_singlescale
set wr_vecnames
run
let cell_q = v(xcell.x1.q)
let cell_qb = v(xcell.x1.qb)
wrdata slice_write.txt wen wl pre_n d cell_q cell_qb
.endc"}
