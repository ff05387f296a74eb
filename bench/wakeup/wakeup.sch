v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* wakeup.sch   wake-up of VVDD and a wordline fired after it
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Row periphery leaving standby: CEB falls, then WLEN fires row 10 once VVDD is up} 40 -800 0 0 0.4 0.4 {}
T {A5 A4 A3 A2 = 1010 selects PA2 and PB2. Seventeen cells load WL10, their bitlines at VDD.} 40 -770 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -670 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -610 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VBL value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l3 lab=bl}
C {devices/gnd.sym} 220 -610 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VCEB value="pwl(0 \{vdd\} 1n \{vdd\} 1.05n 0)" savecurrent=false}
C {devices/lab_pin.sym} 340 -670 0 0 {name=l5 lab=ceb}
C {devices/gnd.sym} 340 -610 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 460 -640 0 0 {name=VWLEN value="pwl(0 0 \{fire\} 0 \{fire + 50p\} \{vdd\} \{fire + 10n\} \{vdd\} \{fire + 10.05n\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 460 -670 0 0 {name=l7 lab=wlen}
C {devices/gnd.sym} 460 -610 0 0 {name=l8 lab=0}
C {row_periphery.sym} 400 -150 0 0 {name=xrow}
C {devices/gnd.sym} 310 -380 0 0 {name=l9 lab=0}
C {devices/lab_pin.sym} 310 -360 0 0 {name=l10 lab=vdd}
C {devices/gnd.sym} 310 -340 0 0 {name=l11 lab=0}
C {devices/lab_pin.sym} 310 -320 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 310 -300 0 0 {name=l13 lab=wlen}
C {devices/lab_pin.sym} 310 -280 0 0 {name=l14 lab=ceb}
C {devices/lab_pin.sym} 310 -260 0 0 {name=l15 lab=wl0}
C {devices/lab_pin.sym} 310 -240 0 0 {name=l16 lab=wl1}
C {devices/lab_pin.sym} 310 -220 0 0 {name=l17 lab=wl2}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l18 lab=wl3}
C {devices/lab_pin.sym} 310 -180 0 0 {name=l19 lab=wl4}
C {devices/lab_pin.sym} 310 -160 0 0 {name=l20 lab=wl5}
C {devices/lab_pin.sym} 310 -140 0 0 {name=l21 lab=wl6}
C {devices/lab_pin.sym} 310 -120 0 0 {name=l22 lab=wl7}
C {devices/lab_pin.sym} 310 -100 0 0 {name=l23 lab=wl8}
C {devices/lab_pin.sym} 310 -80 0 0 {name=l24 lab=wl9}
C {devices/lab_pin.sym} 310 -60 0 0 {name=l25 lab=wl10}
C {devices/lab_pin.sym} 310 -40 0 0 {name=l26 lab=wl11}
C {devices/lab_pin.sym} 310 -20 0 0 {name=l27 lab=wl12}
C {devices/lab_pin.sym} 310 0 0 0 {name=l28 lab=wl13}
C {devices/lab_pin.sym} 310 20 0 0 {name=l29 lab=wl14}
C {devices/lab_pin.sym} 310 40 0 0 {name=l30 lab=wl15}
C {devices/lab_pin.sym} 310 60 0 0 {name=l31 lab=vdd}
C {devices/gnd.sym} 310 80 0 0 {name=l32 lab=0}
C {bitcell_frame.sym} 750 -300 0 0 {name=xcell0}
C {devices/lab_pin.sym} 670 -320 0 0 {name=l33 lab=bl}
C {devices/lab_pin.sym} 830 -320 0 1 {name=l34 lab=bl}
C {devices/lab_pin.sym} 670 -280 0 0 {name=l35 lab=wl10}
C {devices/lab_pin.sym} 750 -360 0 0 {name=l36 lab=vdd}
C {devices/gnd.sym} 750 -240 0 0 {name=l37 lab=0}
C {bitcell_frame.sym} 950 -300 0 0 {name=xcell1}
C {devices/lab_pin.sym} 870 -320 0 0 {name=l38 lab=bl}
C {devices/lab_pin.sym} 1030 -320 0 1 {name=l39 lab=bl}
C {devices/lab_pin.sym} 870 -280 0 0 {name=l40 lab=wl10}
C {devices/lab_pin.sym} 950 -360 0 0 {name=l41 lab=vdd}
C {devices/gnd.sym} 950 -240 0 0 {name=l42 lab=0}
C {bitcell_frame.sym} 1150 -300 0 0 {name=xcell2}
C {devices/lab_pin.sym} 1070 -320 0 0 {name=l43 lab=bl}
C {devices/lab_pin.sym} 1230 -320 0 1 {name=l44 lab=bl}
C {devices/lab_pin.sym} 1070 -280 0 0 {name=l45 lab=wl10}
C {devices/lab_pin.sym} 1150 -360 0 0 {name=l46 lab=vdd}
C {devices/gnd.sym} 1150 -240 0 0 {name=l47 lab=0}
C {bitcell_frame.sym} 1350 -300 0 0 {name=xcell3}
C {devices/lab_pin.sym} 1270 -320 0 0 {name=l48 lab=bl}
C {devices/lab_pin.sym} 1430 -320 0 1 {name=l49 lab=bl}
C {devices/lab_pin.sym} 1270 -280 0 0 {name=l50 lab=wl10}
C {devices/lab_pin.sym} 1350 -360 0 0 {name=l51 lab=vdd}
C {devices/gnd.sym} 1350 -240 0 0 {name=l52 lab=0}
C {bitcell_frame.sym} 1550 -300 0 0 {name=xcell4}
C {devices/lab_pin.sym} 1470 -320 0 0 {name=l53 lab=bl}
C {devices/lab_pin.sym} 1630 -320 0 1 {name=l54 lab=bl}
C {devices/lab_pin.sym} 1470 -280 0 0 {name=l55 lab=wl10}
C {devices/lab_pin.sym} 1550 -360 0 0 {name=l56 lab=vdd}
C {devices/gnd.sym} 1550 -240 0 0 {name=l57 lab=0}
C {bitcell_frame.sym} 1750 -300 0 0 {name=xcell5}
C {devices/lab_pin.sym} 1670 -320 0 0 {name=l58 lab=bl}
C {devices/lab_pin.sym} 1830 -320 0 1 {name=l59 lab=bl}
C {devices/lab_pin.sym} 1670 -280 0 0 {name=l60 lab=wl10}
C {devices/lab_pin.sym} 1750 -360 0 0 {name=l61 lab=vdd}
C {devices/gnd.sym} 1750 -240 0 0 {name=l62 lab=0}
C {bitcell_frame.sym} 1950 -300 0 0 {name=xcell6}
C {devices/lab_pin.sym} 1870 -320 0 0 {name=l63 lab=bl}
C {devices/lab_pin.sym} 2030 -320 0 1 {name=l64 lab=bl}
C {devices/lab_pin.sym} 1870 -280 0 0 {name=l65 lab=wl10}
C {devices/lab_pin.sym} 1950 -360 0 0 {name=l66 lab=vdd}
C {devices/gnd.sym} 1950 -240 0 0 {name=l67 lab=0}
C {bitcell_frame.sym} 2150 -300 0 0 {name=xcell7}
C {devices/lab_pin.sym} 2070 -320 0 0 {name=l68 lab=bl}
C {devices/lab_pin.sym} 2230 -320 0 1 {name=l69 lab=bl}
C {devices/lab_pin.sym} 2070 -280 0 0 {name=l70 lab=wl10}
C {devices/lab_pin.sym} 2150 -360 0 0 {name=l71 lab=vdd}
C {devices/gnd.sym} 2150 -240 0 0 {name=l72 lab=0}
C {bitcell_frame.sym} 2350 -300 0 0 {name=xcell8}
C {devices/lab_pin.sym} 2270 -320 0 0 {name=l73 lab=bl}
C {devices/lab_pin.sym} 2430 -320 0 1 {name=l74 lab=bl}
C {devices/lab_pin.sym} 2270 -280 0 0 {name=l75 lab=wl10}
C {devices/lab_pin.sym} 2350 -360 0 0 {name=l76 lab=vdd}
C {devices/gnd.sym} 2350 -240 0 0 {name=l77 lab=0}
C {bitcell_frame.sym} 750 -140 0 0 {name=xcell9}
C {devices/lab_pin.sym} 670 -160 0 0 {name=l78 lab=bl}
C {devices/lab_pin.sym} 830 -160 0 1 {name=l79 lab=bl}
C {devices/lab_pin.sym} 670 -120 0 0 {name=l80 lab=wl10}
C {devices/lab_pin.sym} 750 -200 0 0 {name=l81 lab=vdd}
C {devices/gnd.sym} 750 -80 0 0 {name=l82 lab=0}
C {bitcell_frame.sym} 950 -140 0 0 {name=xcell10}
C {devices/lab_pin.sym} 870 -160 0 0 {name=l83 lab=bl}
C {devices/lab_pin.sym} 1030 -160 0 1 {name=l84 lab=bl}
C {devices/lab_pin.sym} 870 -120 0 0 {name=l85 lab=wl10}
C {devices/lab_pin.sym} 950 -200 0 0 {name=l86 lab=vdd}
C {devices/gnd.sym} 950 -80 0 0 {name=l87 lab=0}
C {bitcell_frame.sym} 1150 -140 0 0 {name=xcell11}
C {devices/lab_pin.sym} 1070 -160 0 0 {name=l88 lab=bl}
C {devices/lab_pin.sym} 1230 -160 0 1 {name=l89 lab=bl}
C {devices/lab_pin.sym} 1070 -120 0 0 {name=l90 lab=wl10}
C {devices/lab_pin.sym} 1150 -200 0 0 {name=l91 lab=vdd}
C {devices/gnd.sym} 1150 -80 0 0 {name=l92 lab=0}
C {bitcell_frame.sym} 1350 -140 0 0 {name=xcell12}
C {devices/lab_pin.sym} 1270 -160 0 0 {name=l93 lab=bl}
C {devices/lab_pin.sym} 1430 -160 0 1 {name=l94 lab=bl}
C {devices/lab_pin.sym} 1270 -120 0 0 {name=l95 lab=wl10}
C {devices/lab_pin.sym} 1350 -200 0 0 {name=l96 lab=vdd}
C {devices/gnd.sym} 1350 -80 0 0 {name=l97 lab=0}
C {bitcell_frame.sym} 1550 -140 0 0 {name=xcell13}
C {devices/lab_pin.sym} 1470 -160 0 0 {name=l98 lab=bl}
C {devices/lab_pin.sym} 1630 -160 0 1 {name=l99 lab=bl}
C {devices/lab_pin.sym} 1470 -120 0 0 {name=l100 lab=wl10}
C {devices/lab_pin.sym} 1550 -200 0 0 {name=l101 lab=vdd}
C {devices/gnd.sym} 1550 -80 0 0 {name=l102 lab=0}
C {bitcell_frame.sym} 1750 -140 0 0 {name=xcell14}
C {devices/lab_pin.sym} 1670 -160 0 0 {name=l103 lab=bl}
C {devices/lab_pin.sym} 1830 -160 0 1 {name=l104 lab=bl}
C {devices/lab_pin.sym} 1670 -120 0 0 {name=l105 lab=wl10}
C {devices/lab_pin.sym} 1750 -200 0 0 {name=l106 lab=vdd}
C {devices/gnd.sym} 1750 -80 0 0 {name=l107 lab=0}
C {bitcell_frame.sym} 1950 -140 0 0 {name=xcell15}
C {devices/lab_pin.sym} 1870 -160 0 0 {name=l108 lab=bl}
C {devices/lab_pin.sym} 2030 -160 0 1 {name=l109 lab=bl}
C {devices/lab_pin.sym} 1870 -120 0 0 {name=l110 lab=wl10}
C {devices/lab_pin.sym} 1950 -200 0 0 {name=l111 lab=vdd}
C {devices/gnd.sym} 1950 -80 0 0 {name=l112 lab=0}
C {bitcell_frame.sym} 2150 -140 0 0 {name=xcell16}
C {devices/lab_pin.sym} 2070 -160 0 0 {name=l113 lab=bl}
C {devices/lab_pin.sym} 2230 -160 0 1 {name=l114 lab=bl}
C {devices/lab_pin.sym} 2070 -120 0 0 {name=l115 lab=wl10}
C {devices/lab_pin.sym} 2150 -200 0 0 {name=l116 lab=vdd}
C {devices/gnd.sym} 2150 -80 0 0 {name=l117 lab=0}
C {devices/code_shown.sym} 2700 -800 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* wakeup.spice   wake-up of VVDD and a wordline fired after it
* ----------------------------------------------------------------------------

.param vdd=1.0 fire=61n"}
C {sky130_fd_pr/corner.sym} 2700 -600 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 2700 -440 0 0 {name=MEASURE
only_toplevel=true
value="* The operating point at the start has CEB high, so VVDD begins at its
* standby level. WLEN fires 60 ns after CEB falls, once VVDD is up at
* every corner (up to 36 ns at sf_cold and at 0.8 V on the extracted cells),
* and stays high for 10 ns. GMIN is cut from 1 pS, because
* at 1 pA a junction the default sets the standby level of VVDD.
.option gmin=1e-15
.ic v(xcell0.x1.q)=0 v(xcell0.x1.qb)=\{vdd\}
.ic v(xcell1.x1.q)=\{vdd\} v(xcell1.x1.qb)=0
.ic v(xcell2.x1.q)=0 v(xcell2.x1.qb)=\{vdd\}
.ic v(xcell3.x1.q)=\{vdd\} v(xcell3.x1.qb)=0
.ic v(xcell4.x1.q)=0 v(xcell4.x1.qb)=\{vdd\}
.ic v(xcell5.x1.q)=\{vdd\} v(xcell5.x1.qb)=0
.ic v(xcell6.x1.q)=0 v(xcell6.x1.qb)=\{vdd\}
.ic v(xcell7.x1.q)=\{vdd\} v(xcell7.x1.qb)=0
.ic v(xcell8.x1.q)=0 v(xcell8.x1.qb)=\{vdd\}
.ic v(xcell9.x1.q)=\{vdd\} v(xcell9.x1.qb)=0
.ic v(xcell10.x1.q)=0 v(xcell10.x1.qb)=\{vdd\}
.ic v(xcell11.x1.q)=\{vdd\} v(xcell11.x1.qb)=0
.ic v(xcell12.x1.q)=0 v(xcell12.x1.qb)=\{vdd\}
.ic v(xcell13.x1.q)=\{vdd\} v(xcell13.x1.qb)=0
.ic v(xcell14.x1.q)=0 v(xcell14.x1.qb)=\{vdd\}
.ic v(xcell15.x1.q)=\{vdd\} v(xcell15.x1.qb)=0
.ic v(xcell16.x1.q)=0 v(xcell16.x1.qb)=\{vdd\}
.save v(ceb) v(wlen) v(xrow.vvdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 10p 76n 0 10p

.control
run
wrdata ceb.txt v(ceb)
wrdata wlen.txt v(wlen)
wrdata vvdd.txt v(xrow.vvdd)
wrdata wl0.txt v(wl0)
wrdata wl1.txt v(wl1)
wrdata wl2.txt v(wl2)
wrdata wl3.txt v(wl3)
wrdata wl4.txt v(wl4)
wrdata wl5.txt v(wl5)
wrdata wl6.txt v(wl6)
wrdata wl7.txt v(wl7)
wrdata wl8.txt v(wl8)
wrdata wl9.txt v(wl9)
wrdata wl10.txt v(wl10)
wrdata wl11.txt v(wl11)
wrdata wl12.txt v(wl12)
wrdata wl13.txt v(wl13)
wrdata wl14.txt v(wl14)
wrdata wl15.txt v(wl15)
.endc"}
