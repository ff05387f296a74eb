=======================================
Read path and control block (sram16x16)
=======================================

1. Design
=========

The control block turns a rising edge of CLK into one self-timed access. An SR flip-flop,
set by CLK while the latched CE is high, raises wl_en. wl_en turns the bitline precharge off
(PRE high) and fires RWL, the wordline of the dummy row, which opens the n active cells of
the replica column onto the replica bitline RBL. On a read the main wordline enable WLEN
follows a delay copy: a short segment of its own, CBL, with m replica cells on a copy
wordline CWL, a detector like the replica's, and the WLEN gate and driver. The row NAND and
wordline driver after WLEN take the time that the RWL NAND and driver, copies of them, took
before RBL, so that SE follows the main wordline by the replica's own discharge time.

When RBL falls through the detector's trip point, the detector output DET resets the
flip-flop, which ends wl_en, and with it RWL and the main wordline. DET also sets SE through
a NAND gate whose other input is WLX, a copy of a row's NAND and driver loaded like a
wordline and driven from WLEN. SE therefore rises only after a wordline copy has risen,
whatever the delay copy did (R2-1). SE is held in a latch whose set side is SE's own driver,
until a copy of the sense amplifier, fed with the full supply difference, has decided and a
chain of five gates like the output latch's has passed. The output latch enable LE is SE
gated by the read. The precharge returns only after wl_en, SE, RWL and WLX have all fallen
(DR-9).

On a write, RWL and the copy segment stay low, so no replica detector can end a write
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
progress (DR-10, R2-3). A second flip-flop, DN, keeps a second access out of one high phase
of CLK. With CE low the flip-flop cannot be set and the header of the RWL, CWL and WLX
drivers is off.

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
0.35 um. The NAND and driver of RWL, CWL and WLX are the row periphery's, and the drivers sit
on VVDD behind a header as in the row periphery, with more gate capacitance, because three of
them switch at once. The large drivers of PRE, SE, WLEN, ACC, SEL, LE and WEN sit on VDD,
because the first run with them on VVDD sagged it to 0.65 V and left the precharge half on.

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
     - nfet_01v8, pfet_01v8
     - 1 x 0.42 / 0.15, 1 x 0.84 / 0.20
   * - XFN, XFP
     - wl_en NAND of the flip-flop
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2 x 0.84 / 0.15, 3 x 1.00 / 0.50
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
     - First inverter of each detector
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 1 x 0.84 / 0.15, 6 x 1.00 / 0.50
   * - XBN, XBP
     - Drivers of ACC, SEL, LE and WEN
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2 x 0.84 / 0.15, 3 x 1.00 / 0.50
   * - XGN, XGP
     - Drivers of PRE, SE and WLEN
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 4 x 0.84 / 0.15, 6 x 2.00 / 0.50
   * - XAN, XAP, XRN, XRP
     - NAND and driver of RWL, CWL and WLX, the row periphery's
     - nfet_01v8_lvt, pfet_01v8_lvt
     - as XAN, XAP, XDN, XDP of the row periphery
   * - XPC
     - Precharge of RBL and CBL, the column's
     - pfet_01v8_lvt
     - 1 x 0.84 / 0.35
   * - XRL
     - Gate capacitance on RBL
     - nfet_01v8
     - 1 x 2.00 / 1.00
   * - XRK
     - Off pfets on RBL, a leakage load like the main bitline's
     - pfet_01v8_lvt
     - 6 x 1.00 / 0.35
   * - XH, XVC
     - Header of VVDD and gate capacitance on it
     - pfet_01v8, nfet_01v8
     - 24 x 1.00 / 0.20, 36 x 2.00 / 1.00

The replica geometry is given in the same file: h = 16 rows, r = 16 on RBL with n = 1
active bitcell_replica and r - n = 15 bitcell_load, and the copy segment with c = 1 and
m = 1. The dummy row carries RWL over sixteen bitcell_dummy, and a second dummy row carries
WLX.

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

The figures below come from ``tclsh study/replica_ratio.tcl -samples 50``, which wrote
``study/replica_ratio.md`` and ``bench/lib/cycle_time.tcl``. Its bench holds one bit of the
macro: the control block on schematics, and the column slices, row periphery, bitcell and
bitcell variants as extracted cells. Each nominal run reads a stored 1 from row 15, writes a
0 into it and reads it back. The mismatch runs were stopped before all were done, and the
report was then written again from the runs made (``-reuse 2``), so it states for each
corner how many samples ran.

The split at SE in the nominal runs is given in the following table, with the replica cut
30% short (r = 11).

.. list-table::
   :header-rows: 1

   * - Corner
     - Split (mV)
     - 30% short (mV)
     - Least of 50 samples (mV)
   * - tt
     - 286
     - 235
     - 192.5
   * - tt_cold
     - 419
     - 334
     - not run
   * - tt_hot
     - 220
     - 185
     - 140.1
   * - ss_cold
     - 514
     - 387
     - not run
   * - ss_hot
     - 214
     - 176
     - 146.4
   * - ff_cold
     - 367
     - 305
     - 274.1 (17 samples)
   * - ff_hot
     - 243
     - 208
     - 152.8
   * - sf_cold
     - 799
     - 752
     - not run
   * - sf_hot
     - 359
     - 305
     - 257.5
   * - fs_cold
     - 198
     - 155
     - 77.8 (40 samples, 10 runs failed)
   * - fs_hot
     - 172
     - 146
     - 101.1

No sample had SE before the wordline. The least split is under 100 mV at fs_cold, so the own
row bl_diff_mc_worst is written at fs_cold, with bl_diff_mc_first10 at the same corner, both
pending until the macro's read bench exists. At fs_cold 10 of 50 writes failed: the write
replica ended the pulse before a mismatched cell had flipped. The ff stretch row (300 mV) is
missed at ff_cold. The replica cut 30% short moves the split by only 6 to 25%, because the
fixed loads on RBL (XRL, XRK and the detector) do not shrink with r. In mismatch, the first
ten seeds with r = 11 (``tclsh study/replica_ratio.tcl -short 10 -corners {fs_cold fs_hot}``,
``study/replica_ratio_short.md``) give a least split of 116.2 mV at fs_cold, where 4 of the
10 runs failed in their write, and 110.5 mV at fs_hot: the short replica does not fail the
100 mV row, so the replica_short fault would not be caught by this design as it stands.

The hand value of Section 2.2 of the plan, from C_bl and C_rbl measured on the extracted
cells (57 fF and 41 fF at tt) and the detector's DC trip, gives 269 mV at tt against 286 mV
simulated. The same formula with the residual taken from the run gives 393 mV, more than the
simulation at every corner, because the bitline does not discharge at I_cell / C_bl while
the wordline is still rising.

Access from CLK to Q is 10.58 ns at tt and 17.88 ns at ss_cold. The cycle time, CLK high and
low, is 17.5 and 7.0 ns at tt, 27.0 and 11.0 ns at ss_cold, and 44.0 and 18.0 ns at tt_0v8.
In the nominal runs the wordline of a write falls 3.5 to 6.3 ns after the cell has flipped at
1.0 V and 11.6 ns at tt_0v8. The control block takes 23.6 nA in standby at tt.

5. Attempts
===========

The design above is the last of these attempts, each run in the bench of one bit at tt and
the skew corners.

- Copy segment driven by RWL and SE chain of four stages after the detector: the SE gate
  bound at every corner and the split was set by gate delays (104 to 190 mV), not by r.
- Copy segment on its own wordline CWL, r = 16 and XRL: split 467 mV at tt and 169 mV at
  fs_hot; the detector's slow ramp and the bitline leakage at fs_hot made the spread.
- Leakage load XRK on RBL: fs_hot 129 to 270 mV, but sf_cold 829 mV.
- First detector stage on VVDD with a wide pfet: VVDD sagged through its crowbar current at
  sf_cold and its trip fell to 0.15 V; moved back to VDD.
- Precharge, mux and data-line pfets at L = 0.50 um on the schematic slice: 28% more split
  at fs_hot; not applied to the signed-off slice.
