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

The main wordline starts from the same edge. A copy of the RWL NAND feeds a gate copy of
nine inverters, which stands for the detector's three inverters and the time the detector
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

The figures below come from ``tclsh study/replica_ratio.tcl -samples 50 -resume 1``, which
wrote ``study/replica_ratio.md`` and ``bench/lib/cycle_time.tcl``. Its bench holds one bit
of the macro: the control block on schematics, and the column slices, row periphery,
bitcell and bitcell variants as extracted cells. Each nominal run reads a stored 1 from
row 15, writes a 0 into it and reads it back; each mismatch run is a read and a write at
the cycle time found. The mismatch runs went corner by corner, the corners of least
nominal split first, and were stopped at the end of the working session; the report was
then written again from the runs made (``-reuse 2``) and states for each corner how many
samples ran.

These runs were made with the bitcell at access 0.42/0.45 and pull-down 0.64/0.15, the
column slice at 19.44 um and the wordline driver's pull-up at 2.00 um. The bitcell is now
drawn at access 0.63/0.90 (``doc/bitcell.rst`` section 10), and the study has not been run
again on it, so the figures of this section and of ``study/replica_ratio.md`` describe the
earlier cell.

The split at SE is given in the following table, nominal, with the replica cut 30% short
(r = 11), and the least of the mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split (mV)
     - 30% short (mV)
     - Least of 50 samples (mV)
     - Least of the first ten (mV)
   * - tt
     - 371
     - 341
     - 213.6
     - 294.9
   * - tt_cold
     - 551
     - 497
     - 395.4 (26 samples)
     - 395.4
   * - tt_hot
     - 287
     - 264
     - 203.4
     - 228.5
   * - ss_cold
     - 642
     - 568
     - not run
     - not run
   * - ss_hot
     - 271
     - 247
     - 170.7
     - 228.0
   * - ff_cold
     - 497
     - 458
     - 321.9
     - 426.0
   * - ff_hot
     - 323
     - 301
     - 226.2
     - 279.2
   * - sf_cold
     - 803
     - 801
     - 767.9
     - 779.5
   * - sf_hot
     - 465
     - 432
     - 346.1
     - 405.9
   * - fs_cold
     - 241
     - 217
     - 122.8
     - 174.5
   * - fs_hot
     - 243
     - 229
     - 162.9
     - 189.7
   * - tt_0v8
     - 224
     - 200
     - not run
     - not run

No sample had SE before the wordline, and every sample run wrote its cell before the write
replica ended the pulse. Over the 476 samples run at 1.0 V the least split is 122.8 mV, at
fs_cold, where one cell's read current spreads by 19.6% (one sigma) against 9.1% at tt; the
own rows bl_diff_mc_worst and bl_diff_mc_first10 stay at fs_cold, pending until the macro's
read bench exists. Not run in mismatch: ss_cold and tt_0v8, and 24 of the 50 samples at
tt_cold; their nominal splits are 642, 224 and 551 mV. The writes at tt_0v8 in mismatch
are therefore not shown. The ff stretch row (at most 300 mV) is missed: 497 mV at ff_cold
and 323 mV at ff_hot nominal.

The replica cut 30% short moves the nominal split by 0 to 10%, because the fixed loads on
RBL (XRL, XRK and the detector; by the shift with r, about three quarters of C_rbl) do not
shrink with r. In mismatch, the first ten seeds with r = 11 at fs_cold (``tclsh study/replica_ratio.tcl -short
10 -corners fs_cold``, ``study/replica_ratio_short.md``) give a least split of 155.0 mV (mean 218.4 mV), against 174.5 mV for the same seeds at
r = 16. So the short
replica does not fail the 100 mV row and the replica_short fault would not be caught. To
catch it, the least of the first ten samples at r = 16 would have to lie within about 10%
of 100 mV while the least of fifty stayed above 100 mV, which no sizing can aim at.

The hand value of Section 2.2 of the plan, from C_bl and C_rbl measured on the extracted
cells (57.0 fF and 103.7 fF at tt) and the detector's DC trip, gives 377 mV at tt against
371 mV simulated, and 284 mV against 241 mV at fs_cold. The residual t_res taken from the
run is positive at every corner, 0.08 ns at ss_hot to 3.15 ns at sf_cold, not small: the
detector answers the slow ramp of RBL later than its DC trip says, while the copy's own
segment ramps faster. The budget of Section 5.2 of the plan, with the measured slope, trip,
cell-against-replica spread and spreads of t_SE - t_WL, is a table of the report.

Access from CLK to Q is 11.18 ns at tt, over the 10 ns row, and 18.92 ns at ss_cold. In a
copy of the study's tt deck that saves the inner nodes, wl_en rises at 0.78 ns, RWL at
1.71 ns, the wordline at 4.70 ns, DET at 6.37 ns, SE at 7.24 ns, the amplifier's output at
8.77 ns and Q at 11.18 ns, so the column slice's amplifier and output latch take 3.94 ns
of it. The cycle time, CLK high and low, is 18.0 and 7.5 ns at tt, 28.5 and 19.0 ns at
ss_cold, and 46.5 and 18.5 ns at tt_0v8; the low phases hold the WE latch time of the
nominal runs, which there includes the wait for the read's precharge. In the nominal runs
the wordline of a write falls 3.6 to 6.4 ns after the cell has flipped at 1.0 V and
11.9 ns at tt_0v8. The control block takes 25.5 nA in standby at tt.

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
- n = 1, r = 16, XRL one finger (the first mismatch run, 417 samples of 600): least split
  77.8 mV at fs_cold, t_SE - t_WL spread by 0.96 ns there, and 10 of 50 writes at fs_cold
  failed. The failed writes were traced in sample 1: WEL reached only 0.39 V by the next
  CLK edge, because the WE latch's two nfet_01v8 of 0.42 / 0.15 um in series drove the
  eleven gates on WELB, so no write pulse came. The latch now has wider devices and a
  buffered WELB, and the cycle table's low phase covers the WE latch time of each run.
- Output-latch enable from ACC instead of SE, so that the enable is up before the
  amplifier decides: access at tt unchanged (10.63 against 10.56 ns), because Q waits for
  the amplifier's output and the four gates of the output latch, not for LE. Withdrawn.
- n = 2 with XRL at four fingers and XRK at six: split 92 mV at fs_hot, because the
  replica's leakage load no longer matched the main bitline's against twice the current.
  XRK went to twelve fingers.
- n = 2, XRL at five fingers, XRK at twelve, detector's first inverter of one nfet finger
  and six pfet fingers: least split 89.9 mV at fs_hot and 110.9 mV at fs_cold in 50
  samples each, no SE before the wordline, every write done. The detector's DC trip at
  fs_hot was 771 mV, so only 229 mV of the replica's swing counted there.
- The detector's first inverter at two nfet and two pfet fingers, whose DC trip is 677 mV
  at fs_hot and 573 mV at tt (DC sweeps of the inverter alone on the kit's corner models),
  and XRL at seven fingers to make up the detector's smaller gate on RBL: the weaker
  pull-up answered the slow ramp of RBL so late that the split at tt rose to 663 mV and
  access to 12.05 ns (nominal runs, stopped before the mismatch runs).
- The detector's first inverter at four nfet fingers and six pfet fingers, DC trip 698 mV
  at fs_hot and 585 mV at tt by the same sweeps, XRL back at five fingers: the design
  above.
