v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* slice_read.sch   reads through the column slice, and Q across a write
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Read of a 1, a write of 0 with SE raised and LE low, then a read of the 0} 40 -800 0 0 0.4 0.4 {}
T {CLK falls and D changes while the write's access is still on} 40 -770 0 0 0.25 0.25 {}
T {Column 0 selected, columns 1 to 3 left on the slice's precharge} 40 -460 0 0 0.4 0.4 {}
T {Accessed cell and fifteen cells holding Q = 0 on BL0 and BLB0} 700 -600 0 0 0.4 0.4 {}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -670 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -610 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VPRE value="pwl(0 0 2n 0 2.05n \{vdd\} 17.5n \{vdd\} 17.55n 0 35.5n 0 35.55n \{vdd\} 57n \{vdd\} 57.05n 0 95n 0 95.05n \{vdd\} 110.5n \{vdd\} 110.55n 0)" savecurrent=false}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l3 lab=pre_n}
C {devices/gnd.sym} 220 -610 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VSEL value="pwl(0 0 2n 0 2.05n \{vdd\} 17.5n \{vdd\} 17.55n 0 35.5n 0 35.55n \{vdd\} 57n \{vdd\} 57.05n 0 95n 0 95.05n \{vdd\} 110.5n \{vdd\} 110.55n 0)" savecurrent=false}
C {devices/lab_pin.sym} 340 -670 0 0 {name=l5 lab=sel0}
C {devices/gnd.sym} 340 -610 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 460 -640 0 0 {name=VSELB value="pwl(0 \{vdd\} 2n \{vdd\} 2.05n 0 17.5n 0 17.55n \{vdd\} 35.5n \{vdd\} 35.55n 0 57n 0 57.05n \{vdd\} 95n \{vdd\} 95.05n 0 110.5n 0 110.55n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 460 -670 0 0 {name=l7 lab=selb0}
C {devices/gnd.sym} 460 -610 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 580 -640 0 0 {name=VCLK value="pwl(0 0 1.9n 0 1.95n \{vdd\} 17.5n \{vdd\} 17.55n 0 35n 0 35.05n \{vdd\} 37n \{vdd\} 37.05n 0 95n 0 95.05n \{vdd\} 110.5n \{vdd\} 110.55n 0)" savecurrent=false}
C {devices/lab_pin.sym} 580 -670 0 0 {name=l9 lab=clk}
C {devices/gnd.sym} 580 -610 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 700 -640 0 0 {name=VACC value="pwl(0 0 2n 0 2.05n \{vdd\} 17.5n \{vdd\} 17.55n 0 35.1n 0 35.15n \{vdd\} 57n \{vdd\} 57.05n 0 95n 0 95.05n \{vdd\} 110.5n \{vdd\} 110.55n 0)" savecurrent=false}
C {devices/lab_pin.sym} 700 -670 0 0 {name=l11 lab=acc}
C {devices/gnd.sym} 700 -610 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 820 -640 0 0 {name=VWL value="pwl(0 0 2.5n 0 2.55n \{vdd\} 17n \{vdd\} 17.05n 0 36n 0 36.05n \{vdd\} 56.5n \{vdd\} 56.55n 0 95.5n 0 95.55n \{vdd\} 110n \{vdd\} 110.05n 0)" savecurrent=false}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l13 lab=wl}
C {devices/gnd.sym} 820 -610 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 940 -640 0 0 {name=VSE value="pwl(0 0 5.5n 0 5.55n \{vdd\} 17n \{vdd\} 17.05n 0 38n 0 38.05n \{vdd\} 56.5n \{vdd\} 56.55n 0 98.5n 0 98.55n \{vdd\} 110n \{vdd\} 110.05n 0)" savecurrent=false}
C {devices/lab_pin.sym} 940 -670 0 0 {name=l15 lab=se}
C {devices/gnd.sym} 940 -610 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 1060 -640 0 0 {name=VLE value="pwl(0 0 11.5n 0 11.55n \{vdd\} 16.5n \{vdd\} 16.55n 0 104.5n 0 104.55n \{vdd\} 109.5n \{vdd\} 109.55n 0)" savecurrent=false}
C {devices/lab_pin.sym} 1060 -670 0 0 {name=l17 lab=latch_en}
C {devices/gnd.sym} 1060 -610 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 1180 -640 0 0 {name=VWEN value="pwl(0 0 36n 0 36.05n \{vdd\} 56n \{vdd\} 56.05n 0)" savecurrent=false}
C {devices/lab_pin.sym} 1180 -670 0 0 {name=l19 lab=wen}
C {devices/gnd.sym} 1180 -610 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 1300 -640 0 0 {name=VD value="pwl(0 \{vdd\} 30n \{vdd\} 30.05n 0 37.5n 0 37.55n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 1300 -670 0 0 {name=l21 lab=d}
C {devices/gnd.sym} 1300 -610 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 1420 -640 0 0 {name=VHELD value=0 savecurrent=false}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l23 lab=wl_held}
C {devices/gnd.sym} 1420 -610 0 0 {name=l24 lab=0}
C {column_slice.sym} 400 -100 0 0 {name=xslice}
C {devices/lab_pin.sym} 310 -350 0 0 {name=l30 lab=bl0}
C {devices/lab_pin.sym} 310 -330 0 0 {name=l31 lab=blb0}
C {devices/lab_pin.sym} 310 -310 0 0 {name=l32 lab=bl1}
C {devices/lab_pin.sym} 310 -290 0 0 {name=l33 lab=blb1}
C {devices/lab_pin.sym} 310 -270 0 0 {name=l34 lab=bl2}
C {devices/lab_pin.sym} 310 -250 0 0 {name=l35 lab=blb2}
C {devices/lab_pin.sym} 310 -230 0 0 {name=l36 lab=bl3}
C {devices/lab_pin.sym} 310 -210 0 0 {name=l37 lab=blb3}
C {devices/lab_pin.sym} 310 -190 0 0 {name=l38 lab=pre_n}
C {devices/lab_pin.sym} 310 -170 0 0 {name=l39 lab=sel0}
C {devices/lab_pin.sym} 310 -150 0 0 {name=l40 lab=0}
C {devices/lab_pin.sym} 310 -130 0 0 {name=l41 lab=0}
C {devices/lab_pin.sym} 310 -110 0 0 {name=l42 lab=0}
C {devices/lab_pin.sym} 310 -90 0 0 {name=l43 lab=selb0}
C {devices/lab_pin.sym} 310 -70 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 310 -50 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 310 -30 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 310 -10 0 0 {name=l47 lab=se}
C {devices/lab_pin.sym} 310 10 0 0 {name=l48 lab=d}
C {devices/lab_pin.sym} 310 30 0 0 {name=l49 lab=clk}
C {devices/lab_pin.sym} 310 50 0 0 {name=l50 lab=acc}
C {devices/lab_pin.sym} 310 70 0 0 {name=l51 lab=wen}
C {devices/lab_pin.sym} 310 90 0 0 {name=l52 lab=latch_en}
C {devices/lab_pin.sym} 310 110 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 310 130 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 310 150 0 0 {name=l55 lab=0}
C {bitcell_frame.sym} 800 -440 0 0 {name=xcell}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l60 lab=bl0}
C {devices/lab_pin.sym} 880 -460 0 1 {name=l61 lab=blb0}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l62 lab=wl}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l63 lab=vdd}
C {devices/gnd.sym} 800 -380 0 0 {name=l64 lab=0}
C {bitcell_frame.sym} 1040 -440 0 0 {name=xrow1}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l65 lab=bl0}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l66 lab=blb0}
C {devices/lab_pin.sym} 960 -420 0 0 {name=l67 lab=wl_held}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l68 lab=vdd}
C {devices/gnd.sym} 1040 -380 0 0 {name=l69 lab=0}
C {bitcell_frame.sym} 1280 -440 0 0 {name=xrow2}
C {devices/lab_pin.sym} 1200 -460 0 0 {name=l70 lab=bl0}
C {devices/lab_pin.sym} 1360 -460 0 1 {name=l71 lab=blb0}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l72 lab=wl_held}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l73 lab=vdd}
C {devices/gnd.sym} 1280 -380 0 0 {name=l74 lab=0}
C {bitcell_frame.sym} 1520 -440 0 0 {name=xrow3}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l75 lab=bl0}
C {devices/lab_pin.sym} 1600 -460 0 1 {name=l76 lab=blb0}
C {devices/lab_pin.sym} 1440 -420 0 0 {name=l77 lab=wl_held}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l78 lab=vdd}
C {devices/gnd.sym} 1520 -380 0 0 {name=l79 lab=0}
C {bitcell_frame.sym} 800 -270 0 0 {name=xrow4}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l80 lab=bl0}
C {devices/lab_pin.sym} 880 -290 0 1 {name=l81 lab=blb0}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l82 lab=wl_held}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l83 lab=vdd}
C {devices/gnd.sym} 800 -210 0 0 {name=l84 lab=0}
C {bitcell_frame.sym} 1040 -270 0 0 {name=xrow5}
C {devices/lab_pin.sym} 960 -290 0 0 {name=l85 lab=bl0}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l86 lab=blb0}
C {devices/lab_pin.sym} 960 -250 0 0 {name=l87 lab=wl_held}
C {devices/lab_pin.sym} 1040 -330 0 0 {name=l88 lab=vdd}
C {devices/gnd.sym} 1040 -210 0 0 {name=l89 lab=0}
C {bitcell_frame.sym} 1280 -270 0 0 {name=xrow6}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l90 lab=bl0}
C {devices/lab_pin.sym} 1360 -290 0 1 {name=l91 lab=blb0}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l92 lab=wl_held}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l93 lab=vdd}
C {devices/gnd.sym} 1280 -210 0 0 {name=l94 lab=0}
C {bitcell_frame.sym} 1520 -270 0 0 {name=xrow7}
C {devices/lab_pin.sym} 1440 -290 0 0 {name=l95 lab=bl0}
C {devices/lab_pin.sym} 1600 -290 0 1 {name=l96 lab=blb0}
C {devices/lab_pin.sym} 1440 -250 0 0 {name=l97 lab=wl_held}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l98 lab=vdd}
C {devices/gnd.sym} 1520 -210 0 0 {name=l99 lab=0}
C {bitcell_frame.sym} 800 -100 0 0 {name=xrow8}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l100 lab=bl0}
C {devices/lab_pin.sym} 880 -120 0 1 {name=l101 lab=blb0}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l102 lab=wl_held}
C {devices/lab_pin.sym} 800 -160 0 0 {name=l103 lab=vdd}
C {devices/gnd.sym} 800 -40 0 0 {name=l104 lab=0}
C {bitcell_frame.sym} 1040 -100 0 0 {name=xrow9}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l105 lab=bl0}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l106 lab=blb0}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l107 lab=wl_held}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=l108 lab=vdd}
C {devices/gnd.sym} 1040 -40 0 0 {name=l109 lab=0}
C {bitcell_frame.sym} 1280 -100 0 0 {name=xrow10}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l110 lab=bl0}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=l111 lab=blb0}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l112 lab=wl_held}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l113 lab=vdd}
C {devices/gnd.sym} 1280 -40 0 0 {name=l114 lab=0}
C {bitcell_frame.sym} 1520 -100 0 0 {name=xrow11}
C {devices/lab_pin.sym} 1440 -120 0 0 {name=l115 lab=bl0}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l116 lab=blb0}
C {devices/lab_pin.sym} 1440 -80 0 0 {name=l117 lab=wl_held}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l118 lab=vdd}
C {devices/gnd.sym} 1520 -40 0 0 {name=l119 lab=0}
C {bitcell_frame.sym} 800 70 0 0 {name=xrow12}
C {devices/lab_pin.sym} 720 50 0 0 {name=l120 lab=bl0}
C {devices/lab_pin.sym} 880 50 0 1 {name=l121 lab=blb0}
C {devices/lab_pin.sym} 720 90 0 0 {name=l122 lab=wl_held}
C {devices/lab_pin.sym} 800 10 0 0 {name=l123 lab=vdd}
C {devices/gnd.sym} 800 130 0 0 {name=l124 lab=0}
C {bitcell_frame.sym} 1040 70 0 0 {name=xrow13}
C {devices/lab_pin.sym} 960 50 0 0 {name=l125 lab=bl0}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l126 lab=blb0}
C {devices/lab_pin.sym} 960 90 0 0 {name=l127 lab=wl_held}
C {devices/lab_pin.sym} 1040 10 0 0 {name=l128 lab=vdd}
C {devices/gnd.sym} 1040 130 0 0 {name=l129 lab=0}
C {bitcell_frame.sym} 1280 70 0 0 {name=xrow14}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l130 lab=bl0}
C {devices/lab_pin.sym} 1360 50 0 1 {name=l131 lab=blb0}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l132 lab=wl_held}
C {devices/lab_pin.sym} 1280 10 0 0 {name=l133 lab=vdd}
C {devices/gnd.sym} 1280 130 0 0 {name=l134 lab=0}
C {bitcell_frame.sym} 1520 70 0 0 {name=xrow15}
C {devices/lab_pin.sym} 1440 50 0 0 {name=l135 lab=bl0}
C {devices/lab_pin.sym} 1600 50 0 1 {name=l136 lab=blb0}
C {devices/lab_pin.sym} 1440 90 0 0 {name=l137 lab=wl_held}
C {devices/lab_pin.sym} 1520 10 0 0 {name=l138 lab=vdd}
C {devices/gnd.sym} 1520 130 0 0 {name=l139 lab=0}
C {devices/code_shown.sym} 1900 -800 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* slice_read.spice   reads through the column slice, and Q across a write
* ----------------------------------------------------------------------------

.param vdd=1.0"}
C {sky130_fd_pr/corner.sym} 1900 -600 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 1900 -440 0 0 {name=SEQUENCE
only_toplevel=true
value="* The accessed cell starts at Q = 1 and the others hold Q = 0, so that
* their leakage pulls on BL while the read of the 1 discharges BLB. Each
* read gives the cell 3 ns before SE, the amplifier 6 ns before LE and the
* output latch 5 ns of LE. The read of the 0 starts 38 ns after the write,
* because the amplifier, raised through the whole write, takes over 20 ns
* to reset at sf and -40 C. reset_ns runs from SE falling after the first
* read to OUT back under 0.2 VDD.
.ic v(xcell.x1.q)=\{vdd\} v(xcell.x1.qb)=0
.ic v(xrow1.x1.q)=0 v(xrow1.x1.qb)=\{vdd\}
.ic v(xrow2.x1.q)=0 v(xrow2.x1.qb)=\{vdd\}
.ic v(xrow3.x1.q)=0 v(xrow3.x1.qb)=\{vdd\}
.ic v(xrow4.x1.q)=0 v(xrow4.x1.qb)=\{vdd\}
.ic v(xrow5.x1.q)=0 v(xrow5.x1.qb)=\{vdd\}
.ic v(xrow6.x1.q)=0 v(xrow6.x1.qb)=\{vdd\}
.ic v(xrow7.x1.q)=0 v(xrow7.x1.qb)=\{vdd\}
.ic v(xrow8.x1.q)=0 v(xrow8.x1.qb)=\{vdd\}
.ic v(xrow9.x1.q)=0 v(xrow9.x1.qb)=\{vdd\}
.ic v(xrow10.x1.q)=0 v(xrow10.x1.qb)=\{vdd\}
.ic v(xrow11.x1.q)=0 v(xrow11.x1.qb)=\{vdd\}
.ic v(xrow12.x1.q)=0 v(xrow12.x1.qb)=\{vdd\}
.ic v(xrow13.x1.q)=0 v(xrow13.x1.qb)=\{vdd\}
.ic v(xrow14.x1.q)=0 v(xrow14.x1.qb)=\{vdd\}
.ic v(xrow15.x1.q)=0 v(xrow15.x1.qb)=\{vdd\}
.save v(vdd) v(q) v(xcell.x1.q) v(xslice.dl) v(xslice.dlb) v(se) v(xslice.out)
.tran 50p 124n

.control
run
meas tran q_one find v(q) at=30n
meas tran q_held find v(q) at=70n
meas tran cell_written find v(xcell.x1.q) at=70n
meas tran q_zero find v(q) at=123n
meas tran dl_one find v(xslice.dl) at=5.5n
meas tran dlb_one find v(xslice.dlb) at=5.5n
meas tran dl_zero find v(xslice.dl) at=98.5n
let half = v(vdd)[0] / 2
let fifth = v(vdd)[0] / 5
meas tran reset_time trig v(se) val=$&half fall=1 targ v(xslice.out) val=$&fifth fall=1
meas tran dlb_zero find v(xslice.dlb) at=98.5n
echo level q_one $&q_one
echo level q_held $&q_held
echo level cell_written $&cell_written
echo level q_zero $&q_zero
echo level dl_one $&dl_one
echo level dlb_one $&dlb_one
echo level dl_zero $&dl_zero
echo level dlb_zero $&dlb_zero
let reset_ns = reset_time * 1e9
echo level reset_ns $&reset_ns
.endc"}
