=======================================
Read path and control block (sram16x16)
=======================================

1. Design
=========

The control block turns a rising edge of CLK into one self-timed access. An SR flip-flop,
set by CLK while the latched CE is high, raises wl_en. wl_en turns the precharge of the
replica bitline RBL off and, through a NOR and a large inverter, raises PRE, which turns
the bitline precharge off. On a read, RWL, the wordline of the dummy row, rises once wl_en
and PRE are both high, through a copy of a row's NAND and driver. It opens the n replica
cells of the replica column onto RBL, which holds nothing else but r - n load cells, the
precharge and the detector's input, so every load on it but those two scales with r.

The main wordline starts from the same edge. A NAND of the RWL NAND's inputs, with wider
pull-downs, feeds a gate copy of nine inverters, which stands for the detector's three inverters and the time the detector
takes to answer RBL's slow ramp, and then the WLEN gate and driver, which stand for the SE
gate and driver. The row NAND and driver after WLEN take the time that the RWL NAND and
driver took. The bitline's split at SE is then the replica's own discharge, from RWL to
the detector's trip, with only a small fixed time t_fix on top of it, so that it follows
r and the cells' current.

When RBL falls through the detector's trip point, the detector output DET resets the
flip-flop, which ends wl_en, and with it RWL and the main wordline. DET also sets SE through
a NAND gate whose other input is WLX, a copy of a row's NAND and driver loaded like a
wordline and driven from WLEN. SE therefore rises only after a wordline copy has risen,
whatever the gate copy did (R2-1). SE is held in a latch whose set side is SE's own driver,
until a copy of the sense amplifier, fed with the full supply difference, has decided and a
chain of five gates has passed. The output latch enable LE is SE gated by the read. The
precharge returns only after wl_en, SE, RWL and WLX have all fallen (DR-9).

On a write, RWL and the gate copy stay low, so no replica detector can end a write
(T2-8). WLEN rises as soon as PRE is high, the write pulse WEN with it, and the write drivers
pull the selected data line low. The write replica, a cell of the array's devices on a column
of fifteen load cells, is written through a column_slice of its own, the column's own
precharge, mux and write driver, on the wordline copy WLX. Each write writes the inverse of the
cell's data, so it always flips. Its detector, a lvt complex gate, sees the node that the
write pulls down fall, and resets the flip-flop, which ends the wordline and the pulse (DR-6,
T2-9).

The input latches of A, WE and CE, and the write drivers' data latches, are open only while
CLK is low and the access is over, that is with wl_en, SE, RWL and WLX low (ACC low), so that
a clock that falls early or an input that changes after CLK falls cannot reach the access in
progress (DR-10, R2-3). The latch of WE keeps its own node, and a buffer drives WELB to the
gates of the timing path that read it; OPEN and OPENB, which clock eight latches, have
drivers of their own size. A second flip-flop, DN, keeps a second access out of one high phase
of CLK. With CE low the flip-flop cannot be set and the header of the RWL and WLX drivers is
off.

2. Devices
==========

The sizes are given in the following table. They live in ``layout/params/control.tcl``,
from which ``schematic/control_write.tcl`` types out the schematics control_logic,
write_replica_cell, replica_column, dummy_row, write_replica and control, one kit device a
finger. Every build checks that the committed schematics are the writer's output, and the
writer refuses a parameter file whose copies differ from the row periphery's NAND and driver
or the column's precharge device. The write replica's cell takes the bitcell's sizes from
``layout/params/bitcell.tcl``.

The timing path from wl_en to the wordline and to SE is lvt (T2-1). A lvt pfet that is off
in standby with the supply across it is drawn at L = 0.50 um; one that is on in standby at
0.35 um. The NAND and driver of RWL and WLX are the row periphery's, and the drivers sit on
VVDD behind a header as in the row periphery. The header and the gate capacitance on VVDD
are twice the row periphery's share for one wordline, because two lines switch at once;
with half of that, VVDD sagged to 0.84 V at sf_cold and RWL reached 0.83 V against the
wordline's 0.93 V. The large drivers of PRE, SE, WLEN, ACC, SEL, LE and WEN sit on VDD.

.. list-table::
   :header-rows: 1

   * - Entry
     - Devices
     - Model
     - Fingers x W / L (um)
   * - XLN, XLP
     - Logic before wl_en, DONE chain
     - nfet_01v8, pfet_01v8_lvt
     - 1 x 0.42 / 0.15, 1 x 0.84 / 0.50
   * - XKN, XKP
     - Input latches
     - nfet_01v8, pfet_01v8_lvt
     - 1 x 1.00 / 0.15, 1 x 1.00 / 0.50
   * - XFN, XFP
     - wl_en NAND of the flip-flop
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2 x 0.84 / 0.15, 8 x 1.00 / 0.50
   * - XTN, XTP
     - Timing gates whose output is high in standby
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 1 x 0.84 / 0.15, 1 x 0.84 / 0.35
   * - XEP
     - Pull-ups of the gates that end wl_en, WLEN and PRE
     - pfet_01v8_lvt
     - 4 x 1.00 / 0.35
   * - XUN, XUP
     - Timing gates whose output is low in standby
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 1 x 0.84 / 0.15, 1 x 0.84 / 0.50
   * - XDN, XDP
     - First inverter of the detector and of the gate copy
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 3 x 0.84 / 0.30, 3 x 1.00 / 0.50
   * - XBN, XBP
     - Drivers of ACC, SEL, LE, WEN, WELB, OPEN and OPENB, the detector's last inverter
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2 x 0.84 / 0.15, 3 x 1.00 / 0.50
   * - XGN, XGP
     - Drivers of PRE, SE and WLEN, the pull-downs of the SE and WLEN gates and of the
       gate copy's NAND
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 6 x 0.84 / 0.15, 12 x 2.00 / 0.50
   * - XAN, XAP, XRN, XRP
     - NAND and driver of RWL and WLX, the row periphery's
     - nfet_01v8_lvt, pfet_01v8_lvt
     - as XAN, XAP, XDN, XDP of the row periphery
   * - XPC
     - Precharge of RBL, the column's
     - pfet_01v8_lvt
     - 1 x 1.50 / 0.50
   * - XH, XVC
     - Header of VVDD and gate capacitance on it
     - pfet_01v8, nfet_01v8
     - 32 x 1.00 / 0.20, 72 x 2.00 / 1.00

The replica geometry is given in the same file: h = 16 rows, r = 16 on RBL with n = 1
active bitcell_replica and r - n = 15 bitcell_load. The gate copy is nine inverters: a
first of the detector's own devices, then a XGN/XTP inverter, a driver like the detector's
last, two pairs of timing inverters and a fast pair; its length was set by the nominal and
mismatch runs at fs_hot (section 6). The dummy row carries RWL over sixteen bitcell_dummy,
and a second dummy row carries WLX.

3. Ports
========

The ports of control are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK, CE, WE
     - input
     - Clock, chip enable and write enable of the macro
   * - A0 to A5
     - input
     - Address; A[1:0] selects the column, A[5:2] goes latched to the row periphery
   * - AL2 to AL5
     - output
     - Latched row address
   * - SEL0 to SEL3, SELB0 to SELB3
     - output
     - Column selects of the slices, high while PRE is high
   * - PRE
     - output
     - PRE_N of the slices, high while the precharge is off
   * - ACC
     - output
     - Access in progress, which closes the slices' data latches
   * - WEN
     - output
     - Write pulse of the slices
   * - WLEN
     - output
     - Wordline enable of the row periphery
   * - SE, LE
     - output
     - Sense enable and output-latch enable of the slices
   * - CEB
     - output
     - Standby, high with CE low and no access, for the headers
   * - RBL
     - inout
     - Replica bitline, brought out for the benches
   * - VDD, VSS
     - supply
     - Supplies

4. Results on schematics
========================

The figures below come from ``tclsh study/replica_ratio.tcl -samples 50`` on one build, run
in parts: the small decks and nominal runs; the mismatch runs corner by corner
(``-reuse 1``), stopped once fs_hot had its 50 samples; the rest seed by seed over the
other corners (``-reuse 1 -resume 1 -interleave 1``), stopped at the end of a working
session; the last 173 (``-reuse 1 -resume 1``), after which the script wrote the report
(Replica ratio of the read path) and ``bench/lib/cycle_time.tcl`` from all 600. Its bench
holds one bit of the macro: the control block on schematics, and the column slices, row
periphery, bitcell and bitcell variants as extracted cells. Each nominal run reads a
stored 1 from row 15, writes a 0 into it and reads it back, at a 50 ps step.

The stages of the read at tt are given in the following table, each at 0.5 VDD.

.. list-table::
   :header-rows: 1

   * - Stage
     - From
     - Delay (ns)
     - Time from CLK (ns)
   * - wl_en
     - CLK
     - 0.86
     - 0.86
   * - RWL
     - wl_en, through PRE and the RWL NAND and driver
     - 2.18
     - 3.04
   * - Wordline
     - RWL, through the gate copy, WLEN and the row
     - 2.24
     - 5.28
   * - RBL at V_trip
     - RWL
     - 2.89
     - 5.93
   * - DET
     - RBL at V_trip
     - 1.21
     - 7.14
   * - SE
     - DET
     - 0.63
     - 7.77
   * - Amplifier's output
     - SE
     - 1.37
     - 9.14
   * - Q
     - amplifier's output
     - 0.65
     - 9.79

Access from CLK to Q is 9.79 ns at tt on the bench of one bit, over the 6.5 ns aimed at
for this bench and under the 10 ns of the access row, which the macro's wiring has yet to
be added to; it is 15.35 ns at ss_cold. About 3 ns of it come before the replica starts:
PRE, which the wordlines wait for, and the NAND and driver of RWL, whose slow rise on the
dummy row also holds the replica's first current. The attempts on it are in section 7.

The split at SE, nominal and with the replica cut to r = 11 (floor(0.7 r)), is given in the
following table with the hand value of Section 2.2 of the plan. The hand value counts the
replica's discharge at the full cell current from RWL's 0.5 VDD crossing; the run's t_rbl is
1.9 to 3.0 times that, because RWL rises over about 1.5 ns and the cell's current with it,
and the same holds for the main wordline. The last column gives r by hand for a split of
140 mV, with t_fix from the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hand, t_res = 0 (mV)
     - Simulated (mV)
     - 30% short (mV)
     - t_rbl, run over hand
     - r by hand for 140 mV
   * - tt
     - 209
     - 278
     - 209
     - 2.13
     - 15.3
   * - tt_cold
     - 217
     - 353
     - 251
     - 2.40
     - 9.0
   * - tt_hot
     - 210
     - 241
     - 186
     - 1.99
     - 18.2
   * - ss_cold
     - 229
     - 386
     - 255
     - 2.41
     - 6.8
   * - ss_hot
     - 206
     - 229
     - 171
     - 1.95
     - 18.8
   * - ff_cold
     - 208
     - 325
     - 245
     - 2.45
     - 12.3
   * - ff_hot
     - 220
     - 248
     - 197
     - 2.02
     - 16.7
   * - sf_cold
     - 267
     - 499
     - 359
     - 3.04
     - 9.7
   * - sf_hot
     - 237
     - 298
     - 230
     - 2.13
     - 16.1
   * - fs_cold
     - 174
     - 230
     - 169
     - 2.05
     - 15.2
   * - fs_hot
     - 191
     - 159
     - 121
     - 1.88
     - 22.1
   * - tt_0v8
     - 150
     - 246
     - 183
     - 2.23
     - 12.6

The replica's share of the window is given in the following table. t_rbl runs from RWL to
RBL's crossing of the detector's DC trip, the lag from there to DET, and the SE gates from
DET to SE. t_fix, t_SE - t_WL less t_rbl, lies between -0.81 and 0.03 ns at 1.0 V, and
the share f of t_rbl in t_SE - t_WL is 0.99 to 1.37 (T3-7): the gate copy cancels the
detector's lag and the SE gates, and at most corners a little more.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_rbl
     - Lag
     - SE gates
     - WL - RWL
     - t_SE - t_WL
     - t_fix
     - f
   * - tt
     - 2.89
     - 1.21
     - 0.63
     - 2.25
     - 2.49
     - -0.40
     - 1.16
   * - tt_cold
     - 3.27
     - 1.63
     - 0.65
     - 2.34
     - 3.21
     - -0.06
     - 1.02
   * - tt_hot
     - 2.84
     - 0.93
     - 0.65
     - 2.19
     - 2.24
     - -0.61
     - 1.27
   * - ss_cold
     - 4.47
     - 2.52
     - 0.97
     - 3.46
     - 4.50
     - 0.03
     - 0.99
   * - ss_hot
     - 3.39
     - 1.31
     - 0.85
     - 2.92
     - 2.63
     - -0.77
     - 1.29
   * - ff_cold
     - 2.50
     - 1.07
     - 0.48
     - 1.71
     - 2.33
     - -0.17
     - 1.07
   * - ff_hot
     - 2.44
     - 0.69
     - 0.51
     - 1.67
     - 1.97
     - -0.48
     - 1.24
   * - sf_cold
     - 3.80
     - 1.77
     - 0.81
     - 2.83
     - 3.54
     - -0.26
     - 1.07
   * - sf_hot
     - 2.79
     - 0.95
     - 0.61
     - 2.09
     - 2.25
     - -0.54
     - 1.24
   * - fs_cold
     - 3.11
     - 1.61
     - 0.76
     - 2.62
     - 2.87
     - -0.24
     - 1.09
   * - fs_hot
     - 2.99
     - 1.02
     - 0.76
     - 2.59
     - 2.19
     - -0.81
     - 1.37
   * - tt_0v8
     - 9.19
     - 4.02
     - 1.58
     - 5.24
     - 9.54
     - 0.35
     - 0.96

The inputs of the hand analysis are given in the following table. C_rbl holds the sixteen
cells, the precharge and the detector's input, whose fixed part is 8.9 to 13.8 fF against
1.31 to 1.47 fF a row. With every read-off pfet of the column at L = 0.50 um, the bitline's
leakage at fs_hot is 11.6 mV/ns of its 120 mV/ns slope and RBL's 5.3 mV/ns (T3-8); at the
other corners both are under 1 mV/ns but at ff_hot (5.1 and 2.4 mV/ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - I_cell (uA)
     - I_replica (uA)
     - V_trip (mV)
     - C_bl (fF)
     - C_rbl (fF)
     - C_rbl per row (fF)
     - Fixed part (fF)
     - Slope I_cell / C_bl (mV/ns)
     - Bitline leakage / C_bl (mV/ns)
     - RBL leakage / C_rbl (mV/ns)
   * - tt
     - 10.42
     - 10.42
     - 555
     - 67.7
     - 31.7
     - 1.39
     - 9.5
     - 154
     - 0.0
     - 0.0
   * - tt_cold
     - 10.70
     - 10.70
     - 539
     - 67.1
     - 31.6
     - 1.38
     - 9.4
     - 159
     - 0.0
     - 0.0
   * - tt_hot
     - 10.14
     - 10.14
     - 569
     - 68.9
     - 33.6
     - 1.40
     - 11.3
     - 147
     - 0.9
     - 0.5
   * - ss_cold
     - 8.37
     - 8.37
     - 520
     - 67.7
     - 32.3
     - 1.43
     - 9.4
     - 124
     - 0.0
     - 0.0
   * - ss_hot
     - 8.33
     - 8.33
     - 563
     - 70.3
     - 33.2
     - 1.44
     - 10.1
     - 119
     - 0.1
     - 0.1
   * - ff_cold
     - 13.43
     - 13.42
     - 555
     - 65.8
     - 30.8
     - 1.33
     - 9.5
     - 204
     - 0.0
     - 0.0
   * - ff_hot
     - 12.17
     - 12.17
     - 570
     - 66.9
     - 34.3
     - 1.35
     - 12.8
     - 182
     - 5.1
     - 2.4
   * - sf_cold
     - 13.70
     - 13.70
     - 443
     - 64.0
     - 30.7
     - 1.31
     - 9.8
     - 214
     - -0.0
     - -0.0
   * - sf_hot
     - 12.13
     - 12.13
     - 487
     - 67.1
     - 31.0
     - 1.32
     - 9.9
     - 181
     - 0.0
     - 0.0
   * - fs_cold
     - 7.87
     - 7.87
     - 634
     - 68.6
     - 32.6
     - 1.45
     - 9.3
     - 115
     - 0.0
     - 0.0
   * - fs_hot
     - 8.25
     - 8.25
     - 647
     - 68.8
     - 37.3
     - 1.47
     - 13.8
     - 120
     - 11.6
     - 5.3
   * - tt_0v8
     - 2.45
     - 2.45
     - 479
     - 67.3
     - 31.5
     - 1.41
     - 8.9
     - 36
     - 0.0
     - 0.0

The nominal split at ff_cold is 325 mV, over the 300 mV of the bl_diff_ff stretch row,
and 248 mV at ff_hot. In the nominal runs the wordline of a write falls
4.0 to 7.2 ns after the cell has flipped at 1.0 V. The control block takes
35.90 nA in standby at tt, against 25.5 nA before, the rise coming from the wider pull-ups
of the PRE, SE and WLEN drivers and the wl_en NAND, which are off in standby with the supply
across them.

5. Mismatch
===========

Each mismatch sample is a read of the stored 1 and a write of 0 at the cycle time of the
corner, at a 50 ps step, with the kit's mismatch on and seed s for sample s. The split of
the samples is given in the following table. The 600 samples ran in two parts: 427 in the
first, which was stopped, and the other 173 with ``-resume 1``, which keeps the runs
whose log is written, so that every sample ran once on the same design.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least split (mV)
     - Mean
     - Sigma
     - SE before WL
     - t_SE - t_WL mean, sigma (ns)
     - Least pulse - flip (ns)
     - Latest WE latch (ns)
     - Written
     - Runs failed
     - Not run
   * - tt
     - 197.4
     - 259.9
     - 31.1
     - 0
     - 2.47, 0.095
     - 4.57
     - 2.68
     - 50 of 50
     - 0
     - 0
   * - tt_cold
     - 197.9
     - 280.0
     - 43.3
     - 0
     - 3.18, 0.155
     - 4.55
     - 2.94
     - 50 of 50
     - 0
     - 0
   * - tt_hot
     - 158.2
     - 225.4
     - 24.6
     - 0
     - 2.22, 0.075
     - 4.74
     - 2.48
     - 50 of 50
     - 0
     - 0
   * - ss_cold
     - 187.8
     - 285.9
     - 52.9
     - 0
     - 4.45, 0.263
     - 6.42
     - 4.28
     - 50 of 50
     - 0
     - 0
   * - ss_hot
     - 164.2
     - 214.9
     - 23.3
     - 0
     - 2.61, 0.101
     - 6.26
     - 3.07
     - 50 of 50
     - 0
     - 0
   * - ff_cold
     - 216.8
     - 291.7
     - 48.7
     - 0
     - 2.33, 0.096
     - 3.44
     - 2.17
     - 50 of 50
     - 0
     - 0
   * - ff_hot
     - 177.8
     - 236.0
     - 22.4
     - 0
     - 1.95, 0.064
     - 3.65
     - 2.08
     - 50 of 50
     - 0
     - 0
   * - sf_cold
     - 184.9
     - 334.3
     - 88.7
     - 0
     - 3.46, 0.198
     - 4.84
     - 4.09
     - 50 of 50
     - 0
     - 0
   * - sf_hot
     - 198.0
     - 268.0
     - 33.4
     - 0
     - 2.22, 0.073
     - 4.59
     - 2.73
     - 50 of 50
     - 0
     - 0
   * - fs_cold
     - 167.9
     - 221.7
     - 27.1
     - 0
     - 2.86, 0.167
     - 5.13
     - 5.43
     - 50 of 50
     - 0
     - 0
   * - fs_hot
     - 116.7
     - 153.6
     - 15.0
     - 0
     - 2.18, 0.102
     - 5.10
     - 2.57
     - 50 of 50
     - 0
     - 0
   * - tt_0v8
     - 144.0
     - 230.8
     - 41.8
     - 0
     - 9.48, 0.737
     - 6.85
     - 8.54
     - 50 of 50
     - 0
     - 0

All 600 samples ran, and no run failed. Every sample has its split above 100 mV, the
least being 116.7 mV at fs_hot, where the nominal split is also least; the next least at
1.0 V is 158.2 mV at tt_hot, and 144.0 mV at tt_0v8. No sample had SE before the wordline,
and every write, those at tt_0v8 included, flipped its cell before the write replica ended
the pulse, at least 3.4 ns before it at 1.0 V and 6.9 ns at tt_0v8. The split's sigma is
9.8% of its mean at fs_hot, twice the 4.9% of a cell against its replica cell; the rest is
the detector's trip and the timing chains.

With the replica cut to r = 11 (``tclsh study/replica_ratio.tcl -short 50 -corners
fs_hot``, report Replica cut 30% short), the same 50 seeds at fs_hot give a least split
of 83.0 mV (mean 115.5 mV, sigma 13.5 mV), under 100 mV, against
116.7 mV at r = 16. The row bl_diff_mc_worst is set to fs_hot; the fault replica_short
is to fail it once the macro's read bench exists (T3-2).

6. Cost of a read sample
========================

The cost of one mismatch read, as the macro's read bench is to run it, is given in the
following table (``tclsh study/read_cost.tcl``, report Cost of one mismatch read sample): one read of a
stored 1 at tt with seed 1, from t = 0 to 0.5 ns after the amplifier's output crossed
0.5 VDD in the nominal run, one ngspice at a time.

.. list-table::
   :header-rows: 1

   * - Step (ps)
     - Split (mV)
     - Set-up (s)
     - Analysis (s)
     - Wall (s)
     - Peak memory (MB)
   * - 50
     - 233.20
     - 8.4
     - 14.6
     - 23.0
     - 1276
   * - 100
     - 225.68
     - 4.0
     - 12.4
     - 16.4
     - 1275
   * - 200
     - 222.32
     - 4.0
     - 10.7
     - 14.7
     - 1275
   * - 400
     - 223.13
     - 3.7
     - 11.1
     - 14.8
     - 1276

At 100 ps the split moves by 7.5 mV from the 50 ps run and at 200 and 400 ps by about
10 mV, so 50 ps is the coarsest step that stays within 1 mV, and the mismatch runs above
use it. A read sample then takes 23.0 s and 1.28 GB, within the 30 s and 2 GB aimed at
(T3-6, T3-9), of which about 4 to 8 s is set-up.

7. Attempts
===========

The design above is the last of the attempts below. Each was run in the bench of one bit
with one read of a stored 1 at the corners named; the mismatch probes are 14 or 21 seeds at
fs_hot, read only at a 100 ps step, and for each the nominal split is given with r = 16
and r = 11.

- No copy segment, a gate copy of three inverters from wl_en, RWL not waiting for PRE,
  n = 1, r = 11: split 240 mV at tt, 169 mV at tt_hot, 403 mV at tt_cold and 526 mV at
  ss_cold. The wordline waited for PRE and RWL did not, so the wordline lagged RWL by
  2.3 ns that nothing on the SE side copied.
- RWL and the gate copy waiting for PRE: 279 mV at tt, 101 mV at fs_hot, 793 mV at
  sf_cold. VVDD of the RWL and WLX drivers sagged to 0.84 V at sf_cold, where RWL reached
  0.83 V and the wordline 0.93 V; the header went to 32 fingers and the gate capacitance
  on VVDD to 72 fingers, after which sf_cold gave 564 mV at r = 11.
- PRE, SE and WLEN drivers at twelve pfet and six nfet fingers, the wl_en NAND at eight
  pfet fingers and the detector's last inverter a driver: access 10.41 ns at tt against
  11.15 ns, with the old output latch.
- WLEN gate and the copy's NAND on XGN: the wordline came 0.7 ns earlier at every corner,
  and r from 7 to 16 moved the split at fs_hot only from 140 to 189 mV, because RWL's slow
  rise gives the replica's discharge about 1.4 ns that does not grow with r.
- Detectors on a linear ramp of 0.3 V/ns at tt, each loaded like DET (small decks, not
  kept): the lag past the DC trip was 1.12 ns for a first inverter of two nfet fingers of
  0.84/0.15 and three pfet fingers of 1.00/0.50, 0.90 ns with its pfets at L = 0.35 um,
  0.95 ns with a wider third inverter and 1.43 ns with one finger each. At half the slope the lag grew by only
  0.24 ns, so most of it is the three gates' own delay, which the gate copy cancels; the
  pfets at L = 0.35 um would leak about 2 nA/um in standby, so the detector stayed at
  L = 0.50 um.
- Gate copy of five, seven, nine and eleven inverters, with the column slice of
  Column periphery of one bit: at fs_hot 157/122 mV nominal (r = 16/11) with five; 143/110 mV with
  seven, probe mean 133 and sigma 20.8 mV; 182/143 mV with seven and the detector's
  nfets at three fingers of 0.84/0.30 instead of two of 0.84/0.15, probe mean 167 and sigma 16.2 mV; 146/109 mV
  with nine, probe mean 134 and sigma 17.5 mV (21 seeds), short probe mean 96 mV; 112/80 mV
  with eleven, probe mean 108 and sigma 14.0 mV. The probes' sigma lay between 9 and 16%
  of their mean, and 14 or 21 seeds are too few to rank the designs by it; the detector's
  nfets stayed at L = 0.30 um in three fingers, where their threshold spread is under half
  that of two fingers at 0.15 um.
- Nine inverters with the last pair fast (the design above): 159/121 mV nominal at
  fs_hot, probes of mean 153 and 115 mV (sigma 13.5 and 12.5 mV, 21 seeds each).
- The output latch of the column slice that passes the decision to Q in 0.66 ns instead
  of 2.42 ns (Column periphery of one bit, section 8): Q follows the amplifier by 0.65 ns at tt in the design
  above, against 2.41 ns with the old latch in the same bench.

Access at tt stays over 6.5 ns after the three attempts on it above; about 3 ns of the rest
lies in PRE and RWL before the replica starts and 1.4 ns in the amplifier after SE, and is
left open in ``signoff/pending``. The ff_cold split stays over the 300 mV stretch: the
eleven-inverter copy that gave 245 mV there left fs_hot at 112 mV nominal, under the least
that the mismatch needs.
