v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* wordline.sch   wordline rise and fall through NAND and driver
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Two copies of one row: header, NAND, driver and seventeen cells on the wordline, with the other three groups of drivers idle on VVDD} 40 -800 0 0 0.4 0.4 {}
T {PA and PB0 high, so WLEN alone fires row 0. Rows 1 to 3 of each cell are held off by PB1 to PB3 low.} 40 -770 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -640 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -670 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 -610 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 220 -640 0 0 {name=VBL value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l3 lab=bl}
C {devices/gnd.sym} 220 -610 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 340 -640 0 0 {name=VWLEN value="pwl(0 0 0.5n 0 0.55n \{vdd\} 20.5n \{vdd\} 20.55n 0)" savecurrent=false}
C {devices/lab_pin.sym} 340 -670 0 0 {name=l5 lab=wlen}
C {devices/gnd.sym} 340 -610 0 0 {name=l6 lab=0}
T {Copy a} 40 -480 0 0 0.4 0.4 {}
C {wordline_header.sym} 200 -300 0 0 {name=xheader_a}
C {devices/gnd.sym} 110 -320 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} 110 -300 0 0 {name=l8 lab=vvdd_a}
C {devices/lab_pin.sym} 110 -280 0 0 {name=l9 lab=vdd}
C {row_nand.sym} 450 -300 0 0 {name=xnand_a}
C {devices/lab_pin.sym} 360 -410 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 360 -390 0 0 {name=l11 lab=vdd}
C {devices/gnd.sym} 360 -370 0 0 {name=l12 lab=0}
C {devices/gnd.sym} 360 -350 0 0 {name=l13 lab=0}
C {devices/gnd.sym} 360 -330 0 0 {name=l14 lab=0}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l15 lab=wlen}
C {devices/lab_pin.sym} 360 -290 0 0 {name=l16 lab=wlb_a}
C {devices/lab_pin.sym} 360 -270 0 0 {name=l17 lab=wlb1_a}
C {devices/lab_pin.sym} 360 -250 0 0 {name=l18 lab=wlb2_a}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l19 lab=wlb3_a}
C {devices/lab_pin.sym} 360 -210 0 0 {name=l20 lab=vdd}
C {devices/gnd.sym} 360 -190 0 0 {name=l21 lab=0}
C {row_driver.sym} 700 -300 0 0 {name=xdriver_a}
C {devices/lab_pin.sym} 610 -400 0 0 {name=l22 lab=wlb_a}
C {devices/lab_pin.sym} 610 -380 0 0 {name=l23 lab=wlb1_a}
C {devices/lab_pin.sym} 610 -360 0 0 {name=l24 lab=wlb2_a}
C {devices/lab_pin.sym} 610 -340 0 0 {name=l25 lab=wlb3_a}
C {devices/lab_pin.sym} 610 -320 0 0 {name=l26 lab=wl_a}
C {devices/lab_pin.sym} 610 -300 0 0 {name=l27 lab=wl1_a}
C {devices/lab_pin.sym} 610 -280 0 0 {name=l28 lab=wl2_a}
C {devices/lab_pin.sym} 610 -260 0 0 {name=l29 lab=wl3_a}
C {devices/lab_pin.sym} 610 -240 0 0 {name=l30 lab=vvdd_a}
C {devices/lab_pin.sym} 610 -220 0 0 {name=l31 lab=vdd}
C {devices/gnd.sym} 610 -200 0 0 {name=l32 lab=0}
C {bitcell_frame.sym} 950 -380 0 0 {name=xa0}
C {devices/lab_pin.sym} 870 -400 0 0 {name=l33 lab=bl}
C {devices/lab_pin.sym} 1030 -400 0 1 {name=l34 lab=bl}
C {devices/lab_pin.sym} 870 -360 0 0 {name=l35 lab=wl_a}
C {devices/lab_pin.sym} 950 -440 0 0 {name=l36 lab=vdd}
C {devices/gnd.sym} 950 -320 0 0 {name=l37 lab=0}
C {bitcell_frame.sym} 1150 -380 0 0 {name=xa1}
C {devices/lab_pin.sym} 1070 -400 0 0 {name=l38 lab=bl}
C {devices/lab_pin.sym} 1230 -400 0 1 {name=l39 lab=bl}
C {devices/lab_pin.sym} 1070 -360 0 0 {name=l40 lab=wl_a}
C {devices/lab_pin.sym} 1150 -440 0 0 {name=l41 lab=vdd}
C {devices/gnd.sym} 1150 -320 0 0 {name=l42 lab=0}
C {bitcell_frame.sym} 1350 -380 0 0 {name=xa2}
C {devices/lab_pin.sym} 1270 -400 0 0 {name=l43 lab=bl}
C {devices/lab_pin.sym} 1430 -400 0 1 {name=l44 lab=bl}
C {devices/lab_pin.sym} 1270 -360 0 0 {name=l45 lab=wl_a}
C {devices/lab_pin.sym} 1350 -440 0 0 {name=l46 lab=vdd}
C {devices/gnd.sym} 1350 -320 0 0 {name=l47 lab=0}
C {bitcell_frame.sym} 1550 -380 0 0 {name=xa3}
C {devices/lab_pin.sym} 1470 -400 0 0 {name=l48 lab=bl}
C {devices/lab_pin.sym} 1630 -400 0 1 {name=l49 lab=bl}
C {devices/lab_pin.sym} 1470 -360 0 0 {name=l50 lab=wl_a}
C {devices/lab_pin.sym} 1550 -440 0 0 {name=l51 lab=vdd}
C {devices/gnd.sym} 1550 -320 0 0 {name=l52 lab=0}
C {bitcell_frame.sym} 1750 -380 0 0 {name=xa4}
C {devices/lab_pin.sym} 1670 -400 0 0 {name=l53 lab=bl}
C {devices/lab_pin.sym} 1830 -400 0 1 {name=l54 lab=bl}
C {devices/lab_pin.sym} 1670 -360 0 0 {name=l55 lab=wl_a}
C {devices/lab_pin.sym} 1750 -440 0 0 {name=l56 lab=vdd}
C {devices/gnd.sym} 1750 -320 0 0 {name=l57 lab=0}
C {bitcell_frame.sym} 1950 -380 0 0 {name=xa5}
C {devices/lab_pin.sym} 1870 -400 0 0 {name=l58 lab=bl}
C {devices/lab_pin.sym} 2030 -400 0 1 {name=l59 lab=bl}
C {devices/lab_pin.sym} 1870 -360 0 0 {name=l60 lab=wl_a}
C {devices/lab_pin.sym} 1950 -440 0 0 {name=l61 lab=vdd}
C {devices/gnd.sym} 1950 -320 0 0 {name=l62 lab=0}
C {bitcell_frame.sym} 2150 -380 0 0 {name=xa6}
C {devices/lab_pin.sym} 2070 -400 0 0 {name=l63 lab=bl}
C {devices/lab_pin.sym} 2230 -400 0 1 {name=l64 lab=bl}
C {devices/lab_pin.sym} 2070 -360 0 0 {name=l65 lab=wl_a}
C {devices/lab_pin.sym} 2150 -440 0 0 {name=l66 lab=vdd}
C {devices/gnd.sym} 2150 -320 0 0 {name=l67 lab=0}
C {bitcell_frame.sym} 2350 -380 0 0 {name=xa7}
C {devices/lab_pin.sym} 2270 -400 0 0 {name=l68 lab=bl}
C {devices/lab_pin.sym} 2430 -400 0 1 {name=l69 lab=bl}
C {devices/lab_pin.sym} 2270 -360 0 0 {name=l70 lab=wl_a}
C {devices/lab_pin.sym} 2350 -440 0 0 {name=l71 lab=vdd}
C {devices/gnd.sym} 2350 -320 0 0 {name=l72 lab=0}
C {bitcell_frame.sym} 2550 -380 0 0 {name=xa8}
C {devices/lab_pin.sym} 2470 -400 0 0 {name=l73 lab=bl}
C {devices/lab_pin.sym} 2630 -400 0 1 {name=l74 lab=bl}
C {devices/lab_pin.sym} 2470 -360 0 0 {name=l75 lab=wl_a}
C {devices/lab_pin.sym} 2550 -440 0 0 {name=l76 lab=vdd}
C {devices/gnd.sym} 2550 -320 0 0 {name=l77 lab=0}
C {bitcell_frame.sym} 950 -220 0 0 {name=xa9}
C {devices/lab_pin.sym} 870 -240 0 0 {name=l78 lab=bl}
C {devices/lab_pin.sym} 1030 -240 0 1 {name=l79 lab=bl}
C {devices/lab_pin.sym} 870 -200 0 0 {name=l80 lab=wl_a}
C {devices/lab_pin.sym} 950 -280 0 0 {name=l81 lab=vdd}
C {devices/gnd.sym} 950 -160 0 0 {name=l82 lab=0}
C {bitcell_frame.sym} 1150 -220 0 0 {name=xa10}
C {devices/lab_pin.sym} 1070 -240 0 0 {name=l83 lab=bl}
C {devices/lab_pin.sym} 1230 -240 0 1 {name=l84 lab=bl}
C {devices/lab_pin.sym} 1070 -200 0 0 {name=l85 lab=wl_a}
C {devices/lab_pin.sym} 1150 -280 0 0 {name=l86 lab=vdd}
C {devices/gnd.sym} 1150 -160 0 0 {name=l87 lab=0}
C {bitcell_frame.sym} 1350 -220 0 0 {name=xa11}
C {devices/lab_pin.sym} 1270 -240 0 0 {name=l88 lab=bl}
C {devices/lab_pin.sym} 1430 -240 0 1 {name=l89 lab=bl}
C {devices/lab_pin.sym} 1270 -200 0 0 {name=l90 lab=wl_a}
C {devices/lab_pin.sym} 1350 -280 0 0 {name=l91 lab=vdd}
C {devices/gnd.sym} 1350 -160 0 0 {name=l92 lab=0}
C {bitcell_frame.sym} 1550 -220 0 0 {name=xa12}
C {devices/lab_pin.sym} 1470 -240 0 0 {name=l93 lab=bl}
C {devices/lab_pin.sym} 1630 -240 0 1 {name=l94 lab=bl}
C {devices/lab_pin.sym} 1470 -200 0 0 {name=l95 lab=wl_a}
C {devices/lab_pin.sym} 1550 -280 0 0 {name=l96 lab=vdd}
C {devices/gnd.sym} 1550 -160 0 0 {name=l97 lab=0}
C {bitcell_frame.sym} 1750 -220 0 0 {name=xa13}
C {devices/lab_pin.sym} 1670 -240 0 0 {name=l98 lab=bl}
C {devices/lab_pin.sym} 1830 -240 0 1 {name=l99 lab=bl}
C {devices/lab_pin.sym} 1670 -200 0 0 {name=l100 lab=wl_a}
C {devices/lab_pin.sym} 1750 -280 0 0 {name=l101 lab=vdd}
C {devices/gnd.sym} 1750 -160 0 0 {name=l102 lab=0}
C {bitcell_frame.sym} 1950 -220 0 0 {name=xa14}
C {devices/lab_pin.sym} 1870 -240 0 0 {name=l103 lab=bl}
C {devices/lab_pin.sym} 2030 -240 0 1 {name=l104 lab=bl}
C {devices/lab_pin.sym} 1870 -200 0 0 {name=l105 lab=wl_a}
C {devices/lab_pin.sym} 1950 -280 0 0 {name=l106 lab=vdd}
C {devices/gnd.sym} 1950 -160 0 0 {name=l107 lab=0}
C {bitcell_frame.sym} 2150 -220 0 0 {name=xa15}
C {devices/lab_pin.sym} 2070 -240 0 0 {name=l108 lab=bl}
C {devices/lab_pin.sym} 2230 -240 0 1 {name=l109 lab=bl}
C {devices/lab_pin.sym} 2070 -200 0 0 {name=l110 lab=wl_a}
C {devices/lab_pin.sym} 2150 -280 0 0 {name=l111 lab=vdd}
C {devices/gnd.sym} 2150 -160 0 0 {name=l112 lab=0}
C {bitcell_frame.sym} 2350 -220 0 0 {name=xa16}
C {devices/lab_pin.sym} 2270 -240 0 0 {name=l113 lab=bl}
C {devices/lab_pin.sym} 2430 -240 0 1 {name=l114 lab=bl}
C {devices/lab_pin.sym} 2270 -200 0 0 {name=l115 lab=wl_a}
C {devices/lab_pin.sym} 2350 -280 0 0 {name=l116 lab=vdd}
C {devices/gnd.sym} 2350 -160 0 0 {name=l117 lab=0}
T {Copy b} 40 20 0 0 0.4 0.4 {}
C {wordline_header.sym} 200 200 0 0 {name=xheader_b}
C {devices/gnd.sym} 110 180 0 0 {name=l118 lab=0}
C {devices/lab_pin.sym} 110 200 0 0 {name=l119 lab=vvdd_b}
C {devices/lab_pin.sym} 110 220 0 0 {name=l120 lab=vdd}
C {row_nand.sym} 450 200 0 0 {name=xnand_b}
C {devices/lab_pin.sym} 360 90 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 360 110 0 0 {name=l122 lab=vdd}
C {devices/gnd.sym} 360 130 0 0 {name=l123 lab=0}
C {devices/gnd.sym} 360 150 0 0 {name=l124 lab=0}
C {devices/gnd.sym} 360 170 0 0 {name=l125 lab=0}
C {devices/lab_pin.sym} 360 190 0 0 {name=l126 lab=wlen}
C {devices/lab_pin.sym} 360 210 0 0 {name=l127 lab=wlb_b}
C {devices/lab_pin.sym} 360 230 0 0 {name=l128 lab=wlb1_b}
C {devices/lab_pin.sym} 360 250 0 0 {name=l129 lab=wlb2_b}
C {devices/lab_pin.sym} 360 270 0 0 {name=l130 lab=wlb3_b}
C {devices/lab_pin.sym} 360 290 0 0 {name=l131 lab=vdd}
C {devices/gnd.sym} 360 310 0 0 {name=l132 lab=0}
C {row_driver.sym} 700 200 0 0 {name=xdriver_b}
C {devices/lab_pin.sym} 610 100 0 0 {name=l133 lab=wlb_b}
C {devices/lab_pin.sym} 610 120 0 0 {name=l134 lab=wlb1_b}
C {devices/lab_pin.sym} 610 140 0 0 {name=l135 lab=wlb2_b}
C {devices/lab_pin.sym} 610 160 0 0 {name=l136 lab=wlb3_b}
C {devices/lab_pin.sym} 610 180 0 0 {name=l137 lab=wl_b}
C {devices/lab_pin.sym} 610 200 0 0 {name=l138 lab=wl1_b}
C {devices/lab_pin.sym} 610 220 0 0 {name=l139 lab=wl2_b}
C {devices/lab_pin.sym} 610 240 0 0 {name=l140 lab=wl3_b}
C {devices/lab_pin.sym} 610 260 0 0 {name=l141 lab=vvdd_b}
C {devices/lab_pin.sym} 610 280 0 0 {name=l142 lab=vdd}
C {devices/gnd.sym} 610 300 0 0 {name=l143 lab=0}
C {bitcell_frame.sym} 950 120 0 0 {name=xb0}
C {devices/lab_pin.sym} 870 100 0 0 {name=l144 lab=bl}
C {devices/lab_pin.sym} 1030 100 0 1 {name=l145 lab=bl}
C {devices/lab_pin.sym} 870 140 0 0 {name=l146 lab=wl_b}
C {devices/lab_pin.sym} 950 60 0 0 {name=l147 lab=vdd}
C {devices/gnd.sym} 950 180 0 0 {name=l148 lab=0}
C {bitcell_frame.sym} 1150 120 0 0 {name=xb1}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l149 lab=bl}
C {devices/lab_pin.sym} 1230 100 0 1 {name=l150 lab=bl}
C {devices/lab_pin.sym} 1070 140 0 0 {name=l151 lab=wl_b}
C {devices/lab_pin.sym} 1150 60 0 0 {name=l152 lab=vdd}
C {devices/gnd.sym} 1150 180 0 0 {name=l153 lab=0}
C {bitcell_frame.sym} 1350 120 0 0 {name=xb2}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l154 lab=bl}
C {devices/lab_pin.sym} 1430 100 0 1 {name=l155 lab=bl}
C {devices/lab_pin.sym} 1270 140 0 0 {name=l156 lab=wl_b}
C {devices/lab_pin.sym} 1350 60 0 0 {name=l157 lab=vdd}
C {devices/gnd.sym} 1350 180 0 0 {name=l158 lab=0}
C {bitcell_frame.sym} 1550 120 0 0 {name=xb3}
C {devices/lab_pin.sym} 1470 100 0 0 {name=l159 lab=bl}
C {devices/lab_pin.sym} 1630 100 0 1 {name=l160 lab=bl}
C {devices/lab_pin.sym} 1470 140 0 0 {name=l161 lab=wl_b}
C {devices/lab_pin.sym} 1550 60 0 0 {name=l162 lab=vdd}
C {devices/gnd.sym} 1550 180 0 0 {name=l163 lab=0}
C {bitcell_frame.sym} 1750 120 0 0 {name=xb4}
C {devices/lab_pin.sym} 1670 100 0 0 {name=l164 lab=bl}
C {devices/lab_pin.sym} 1830 100 0 1 {name=l165 lab=bl}
C {devices/lab_pin.sym} 1670 140 0 0 {name=l166 lab=wl_b}
C {devices/lab_pin.sym} 1750 60 0 0 {name=l167 lab=vdd}
C {devices/gnd.sym} 1750 180 0 0 {name=l168 lab=0}
C {bitcell_frame.sym} 1950 120 0 0 {name=xb5}
C {devices/lab_pin.sym} 1870 100 0 0 {name=l169 lab=bl}
C {devices/lab_pin.sym} 2030 100 0 1 {name=l170 lab=bl}
C {devices/lab_pin.sym} 1870 140 0 0 {name=l171 lab=wl_b}
C {devices/lab_pin.sym} 1950 60 0 0 {name=l172 lab=vdd}
C {devices/gnd.sym} 1950 180 0 0 {name=l173 lab=0}
C {bitcell_frame.sym} 2150 120 0 0 {name=xb6}
C {devices/lab_pin.sym} 2070 100 0 0 {name=l174 lab=bl}
C {devices/lab_pin.sym} 2230 100 0 1 {name=l175 lab=bl}
C {devices/lab_pin.sym} 2070 140 0 0 {name=l176 lab=wl_b}
C {devices/lab_pin.sym} 2150 60 0 0 {name=l177 lab=vdd}
C {devices/gnd.sym} 2150 180 0 0 {name=l178 lab=0}
C {bitcell_frame.sym} 2350 120 0 0 {name=xb7}
C {devices/lab_pin.sym} 2270 100 0 0 {name=l179 lab=bl}
C {devices/lab_pin.sym} 2430 100 0 1 {name=l180 lab=bl}
C {devices/lab_pin.sym} 2270 140 0 0 {name=l181 lab=wl_b}
C {devices/lab_pin.sym} 2350 60 0 0 {name=l182 lab=vdd}
C {devices/gnd.sym} 2350 180 0 0 {name=l183 lab=0}
C {bitcell_frame.sym} 2550 120 0 0 {name=xb8}
C {devices/lab_pin.sym} 2470 100 0 0 {name=l184 lab=bl}
C {devices/lab_pin.sym} 2630 100 0 1 {name=l185 lab=bl}
C {devices/lab_pin.sym} 2470 140 0 0 {name=l186 lab=wl_b}
C {devices/lab_pin.sym} 2550 60 0 0 {name=l187 lab=vdd}
C {devices/gnd.sym} 2550 180 0 0 {name=l188 lab=0}
C {bitcell_frame.sym} 950 280 0 0 {name=xb9}
C {devices/lab_pin.sym} 870 260 0 0 {name=l189 lab=bl}
C {devices/lab_pin.sym} 1030 260 0 1 {name=l190 lab=bl}
C {devices/lab_pin.sym} 870 300 0 0 {name=l191 lab=wl_b}
C {devices/lab_pin.sym} 950 220 0 0 {name=l192 lab=vdd}
C {devices/gnd.sym} 950 340 0 0 {name=l193 lab=0}
C {bitcell_frame.sym} 1150 280 0 0 {name=xb10}
C {devices/lab_pin.sym} 1070 260 0 0 {name=l194 lab=bl}
C {devices/lab_pin.sym} 1230 260 0 1 {name=l195 lab=bl}
C {devices/lab_pin.sym} 1070 300 0 0 {name=l196 lab=wl_b}
C {devices/lab_pin.sym} 1150 220 0 0 {name=l197 lab=vdd}
C {devices/gnd.sym} 1150 340 0 0 {name=l198 lab=0}
C {bitcell_frame.sym} 1350 280 0 0 {name=xb11}
C {devices/lab_pin.sym} 1270 260 0 0 {name=l199 lab=bl}
C {devices/lab_pin.sym} 1430 260 0 1 {name=l200 lab=bl}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l201 lab=wl_b}
C {devices/lab_pin.sym} 1350 220 0 0 {name=l202 lab=vdd}
C {devices/gnd.sym} 1350 340 0 0 {name=l203 lab=0}
C {bitcell_frame.sym} 1550 280 0 0 {name=xb12}
C {devices/lab_pin.sym} 1470 260 0 0 {name=l204 lab=bl}
C {devices/lab_pin.sym} 1630 260 0 1 {name=l205 lab=bl}
C {devices/lab_pin.sym} 1470 300 0 0 {name=l206 lab=wl_b}
C {devices/lab_pin.sym} 1550 220 0 0 {name=l207 lab=vdd}
C {devices/gnd.sym} 1550 340 0 0 {name=l208 lab=0}
C {bitcell_frame.sym} 1750 280 0 0 {name=xb13}
C {devices/lab_pin.sym} 1670 260 0 0 {name=l209 lab=bl}
C {devices/lab_pin.sym} 1830 260 0 1 {name=l210 lab=bl}
C {devices/lab_pin.sym} 1670 300 0 0 {name=l211 lab=wl_b}
C {devices/lab_pin.sym} 1750 220 0 0 {name=l212 lab=vdd}
C {devices/gnd.sym} 1750 340 0 0 {name=l213 lab=0}
C {bitcell_frame.sym} 1950 280 0 0 {name=xb14}
C {devices/lab_pin.sym} 1870 260 0 0 {name=l214 lab=bl}
C {devices/lab_pin.sym} 2030 260 0 1 {name=l215 lab=bl}
C {devices/lab_pin.sym} 1870 300 0 0 {name=l216 lab=wl_b}
C {devices/lab_pin.sym} 1950 220 0 0 {name=l217 lab=vdd}
C {devices/gnd.sym} 1950 340 0 0 {name=l218 lab=0}
C {bitcell_frame.sym} 2150 280 0 0 {name=xb15}
C {devices/lab_pin.sym} 2070 260 0 0 {name=l219 lab=bl}
C {devices/lab_pin.sym} 2230 260 0 1 {name=l220 lab=bl}
C {devices/lab_pin.sym} 2070 300 0 0 {name=l221 lab=wl_b}
C {devices/lab_pin.sym} 2150 220 0 0 {name=l222 lab=vdd}
C {devices/gnd.sym} 2150 340 0 0 {name=l223 lab=0}
C {bitcell_frame.sym} 2350 280 0 0 {name=xb16}
C {devices/lab_pin.sym} 2270 260 0 0 {name=l224 lab=bl}
C {devices/lab_pin.sym} 2430 260 0 1 {name=l225 lab=bl}
C {devices/lab_pin.sym} 2270 300 0 0 {name=l226 lab=wl_b}
C {devices/lab_pin.sym} 2350 220 0 0 {name=l227 lab=vdd}
C {devices/gnd.sym} 2350 340 0 0 {name=l228 lab=0}
C {row_driver.sym} 1100 -700 0 0 {name=xidle1_a}
C {devices/lab_pin.sym} 1010 -800 0 0 {name=l1000 lab=vdd}
C {devices/lab_pin.sym} 1010 -780 0 0 {name=l1001 lab=vdd}
C {devices/lab_pin.sym} 1010 -760 0 0 {name=l1002 lab=vdd}
C {devices/lab_pin.sym} 1010 -740 0 0 {name=l1003 lab=vdd}
C {devices/lab_pin.sym} 1010 -720 0 0 {name=l1004 lab=idle1_wl0_a}
C {devices/lab_pin.sym} 1010 -700 0 0 {name=l1005 lab=idle1_wl1_a}
C {devices/lab_pin.sym} 1010 -680 0 0 {name=l1006 lab=idle1_wl2_a}
C {devices/lab_pin.sym} 1010 -660 0 0 {name=l1007 lab=idle1_wl3_a}
C {devices/lab_pin.sym} 1010 -640 0 0 {name=l1008 lab=vvdd_a}
C {devices/lab_pin.sym} 1010 -620 0 0 {name=l1009 lab=vdd}
C {devices/gnd.sym} 1010 -600 0 0 {name=l1010 lab=0}
C {row_driver.sym} 1500 -700 0 0 {name=xidle2_a}
C {devices/lab_pin.sym} 1410 -800 0 0 {name=l1011 lab=vdd}
C {devices/lab_pin.sym} 1410 -780 0 0 {name=l1012 lab=vdd}
C {devices/lab_pin.sym} 1410 -760 0 0 {name=l1013 lab=vdd}
C {devices/lab_pin.sym} 1410 -740 0 0 {name=l1014 lab=vdd}
C {devices/lab_pin.sym} 1410 -720 0 0 {name=l1015 lab=idle2_wl0_a}
C {devices/lab_pin.sym} 1410 -700 0 0 {name=l1016 lab=idle2_wl1_a}
C {devices/lab_pin.sym} 1410 -680 0 0 {name=l1017 lab=idle2_wl2_a}
C {devices/lab_pin.sym} 1410 -660 0 0 {name=l1018 lab=idle2_wl3_a}
C {devices/lab_pin.sym} 1410 -640 0 0 {name=l1019 lab=vvdd_a}
C {devices/lab_pin.sym} 1410 -620 0 0 {name=l1020 lab=vdd}
C {devices/gnd.sym} 1410 -600 0 0 {name=l1021 lab=0}
C {row_driver.sym} 1900 -700 0 0 {name=xidle3_a}
C {devices/lab_pin.sym} 1810 -800 0 0 {name=l1022 lab=vdd}
C {devices/lab_pin.sym} 1810 -780 0 0 {name=l1023 lab=vdd}
C {devices/lab_pin.sym} 1810 -760 0 0 {name=l1024 lab=vdd}
C {devices/lab_pin.sym} 1810 -740 0 0 {name=l1025 lab=vdd}
C {devices/lab_pin.sym} 1810 -720 0 0 {name=l1026 lab=idle3_wl0_a}
C {devices/lab_pin.sym} 1810 -700 0 0 {name=l1027 lab=idle3_wl1_a}
C {devices/lab_pin.sym} 1810 -680 0 0 {name=l1028 lab=idle3_wl2_a}
C {devices/lab_pin.sym} 1810 -660 0 0 {name=l1029 lab=idle3_wl3_a}
C {devices/lab_pin.sym} 1810 -640 0 0 {name=l1030 lab=vvdd_a}
C {devices/lab_pin.sym} 1810 -620 0 0 {name=l1031 lab=vdd}
C {devices/gnd.sym} 1810 -600 0 0 {name=l1032 lab=0}
C {row_driver.sym} 1100 600 0 0 {name=xidle1_b}
C {devices/lab_pin.sym} 1010 500 0 0 {name=l1033 lab=vdd}
C {devices/lab_pin.sym} 1010 520 0 0 {name=l1034 lab=vdd}
C {devices/lab_pin.sym} 1010 540 0 0 {name=l1035 lab=vdd}
C {devices/lab_pin.sym} 1010 560 0 0 {name=l1036 lab=vdd}
C {devices/lab_pin.sym} 1010 580 0 0 {name=l1037 lab=idle1_wl0_b}
C {devices/lab_pin.sym} 1010 600 0 0 {name=l1038 lab=idle1_wl1_b}
C {devices/lab_pin.sym} 1010 620 0 0 {name=l1039 lab=idle1_wl2_b}
C {devices/lab_pin.sym} 1010 640 0 0 {name=l1040 lab=idle1_wl3_b}
C {devices/lab_pin.sym} 1010 660 0 0 {name=l1041 lab=vvdd_b}
C {devices/lab_pin.sym} 1010 680 0 0 {name=l1042 lab=vdd}
C {devices/gnd.sym} 1010 700 0 0 {name=l1043 lab=0}
C {row_driver.sym} 1500 600 0 0 {name=xidle2_b}
C {devices/lab_pin.sym} 1410 500 0 0 {name=l1044 lab=vdd}
C {devices/lab_pin.sym} 1410 520 0 0 {name=l1045 lab=vdd}
C {devices/lab_pin.sym} 1410 540 0 0 {name=l1046 lab=vdd}
C {devices/lab_pin.sym} 1410 560 0 0 {name=l1047 lab=vdd}
C {devices/lab_pin.sym} 1410 580 0 0 {name=l1048 lab=idle2_wl0_b}
C {devices/lab_pin.sym} 1410 600 0 0 {name=l1049 lab=idle2_wl1_b}
C {devices/lab_pin.sym} 1410 620 0 0 {name=l1050 lab=idle2_wl2_b}
C {devices/lab_pin.sym} 1410 640 0 0 {name=l1051 lab=idle2_wl3_b}
C {devices/lab_pin.sym} 1410 660 0 0 {name=l1052 lab=vvdd_b}
C {devices/lab_pin.sym} 1410 680 0 0 {name=l1053 lab=vdd}
C {devices/gnd.sym} 1410 700 0 0 {name=l1054 lab=0}
C {row_driver.sym} 1900 600 0 0 {name=xidle3_b}
C {devices/lab_pin.sym} 1810 500 0 0 {name=l1055 lab=vdd}
C {devices/lab_pin.sym} 1810 520 0 0 {name=l1056 lab=vdd}
C {devices/lab_pin.sym} 1810 540 0 0 {name=l1057 lab=vdd}
C {devices/lab_pin.sym} 1810 560 0 0 {name=l1058 lab=vdd}
C {devices/lab_pin.sym} 1810 580 0 0 {name=l1059 lab=idle3_wl0_b}
C {devices/lab_pin.sym} 1810 600 0 0 {name=l1060 lab=idle3_wl1_b}
C {devices/lab_pin.sym} 1810 620 0 0 {name=l1061 lab=idle3_wl2_b}
C {devices/lab_pin.sym} 1810 640 0 0 {name=l1062 lab=idle3_wl3_b}
C {devices/lab_pin.sym} 1810 660 0 0 {name=l1063 lab=vvdd_b}
C {devices/lab_pin.sym} 1810 680 0 0 {name=l1064 lab=vdd}
C {devices/gnd.sym} 1810 700 0 0 {name=l1065 lab=0}
C {devices/code_shown.sym} 2900 -800 0 0 {name=HEADER
only_toplevel=true
place=header
value="* ----------------------------------------------------------------------------
* wordline.spice   wordline rise and fall through NAND and driver
* ----------------------------------------------------------------------------

.param vdd=1.0"}
C {sky130_fd_pr/corner.sym} 2900 -600 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 2900 -440 0 0 {name=MEASURE
only_toplevel=true
value="* The cells hold a checkerboard. skew_ps is the rise of copy b less that
* of copy a, so only mismatch moves it. Each copy has a header of its own
* and the gate capacitance of all four groups of drivers on its VVDD, as in
* row_periphery; where the header limits the rise its mismatch is in
* skew_ps too.
* WLEN stays high for 20 ns, because at sf_cold the header holds the
* wordline's rise to 0.9 VDD to over 10 ns.
.ic v(xa0.x1.q)=0 v(xa0.x1.qb)=\{vdd\}
.ic v(xa1.x1.q)=\{vdd\} v(xa1.x1.qb)=0
.ic v(xa2.x1.q)=0 v(xa2.x1.qb)=\{vdd\}
.ic v(xa3.x1.q)=\{vdd\} v(xa3.x1.qb)=0
.ic v(xa4.x1.q)=0 v(xa4.x1.qb)=\{vdd\}
.ic v(xa5.x1.q)=\{vdd\} v(xa5.x1.qb)=0
.ic v(xa6.x1.q)=0 v(xa6.x1.qb)=\{vdd\}
.ic v(xa7.x1.q)=\{vdd\} v(xa7.x1.qb)=0
.ic v(xa8.x1.q)=0 v(xa8.x1.qb)=\{vdd\}
.ic v(xa9.x1.q)=\{vdd\} v(xa9.x1.qb)=0
.ic v(xa10.x1.q)=0 v(xa10.x1.qb)=\{vdd\}
.ic v(xa11.x1.q)=\{vdd\} v(xa11.x1.qb)=0
.ic v(xa12.x1.q)=0 v(xa12.x1.qb)=\{vdd\}
.ic v(xa13.x1.q)=\{vdd\} v(xa13.x1.qb)=0
.ic v(xa14.x1.q)=0 v(xa14.x1.qb)=\{vdd\}
.ic v(xa15.x1.q)=\{vdd\} v(xa15.x1.qb)=0
.ic v(xa16.x1.q)=0 v(xa16.x1.qb)=\{vdd\}
.ic v(xb0.x1.q)=0 v(xb0.x1.qb)=\{vdd\}
.ic v(xb1.x1.q)=\{vdd\} v(xb1.x1.qb)=0
.ic v(xb2.x1.q)=0 v(xb2.x1.qb)=\{vdd\}
.ic v(xb3.x1.q)=\{vdd\} v(xb3.x1.qb)=0
.ic v(xb4.x1.q)=0 v(xb4.x1.qb)=\{vdd\}
.ic v(xb5.x1.q)=\{vdd\} v(xb5.x1.qb)=0
.ic v(xb6.x1.q)=0 v(xb6.x1.qb)=\{vdd\}
.ic v(xb7.x1.q)=\{vdd\} v(xb7.x1.qb)=0
.ic v(xb8.x1.q)=0 v(xb8.x1.qb)=\{vdd\}
.ic v(xb9.x1.q)=\{vdd\} v(xb9.x1.qb)=0
.ic v(xb10.x1.q)=0 v(xb10.x1.qb)=\{vdd\}
.ic v(xb11.x1.q)=\{vdd\} v(xb11.x1.qb)=0
.ic v(xb12.x1.q)=0 v(xb12.x1.qb)=\{vdd\}
.ic v(xb13.x1.q)=\{vdd\} v(xb13.x1.qb)=0
.ic v(xb14.x1.q)=0 v(xb14.x1.qb)=\{vdd\}
.ic v(xb15.x1.q)=\{vdd\} v(xb15.x1.qb)=0
.ic v(xb16.x1.q)=0 v(xb16.x1.qb)=\{vdd\}
.save v(wlen) v(wl_a) v(wl_b)
.tran 5p 28n 0 5p

.control
run
wrdata wlen.txt v(wlen)
wrdata wl_a.txt v(wl_a)
wrdata wl_b.txt v(wl_b)
.endc"}
