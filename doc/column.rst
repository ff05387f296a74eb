==========================================
Column periphery of one bit (sram16x16)
==========================================

1. Design
=========

One bit of the macro is served by a slice as wide as four bitcell columns, 21.80 um. From the
array down it holds the precharge, the 4:1 column mux onto the data lines DL and DLB, the
write driver with its input latch, the sense amplifier turned upside down, and the output
latch. Each part is a cell of its own, signed off alone and inside the slice.

In standby PRE_N is low, so that the three pfets of each column hold both bitlines at VDD and
equalise them, and a second set holds DL and DLB. No column is selected. For a read,
PRE_N rises, one column's pass gates (SELc high, SELBc low) join its bitlines to DL and DLB,
the accessed cell discharges one side, and SE fires the amplifier. Its outputs OUT and OUTB
rest low and one rises when it decides. The output latch takes that decision only while LE
is high, so Q changes on a read alone (DR-13). Q is driven directly. OUT pulls it up through
NAND(OUT, LE) and the pfet XQ1P, and OUTB pulls it down through a stack of two nfets gated by
OUTB and LE. A keeper holds Q while LE is low. Its inverter drives QBI, and its feedback nfets
run through SN, the NAND's output, so that they let go while XQ1P pulls Q up. Its feedback
pfet XK2P is a weak standard device that the nfet stack overcomes. The keeper's inverter
pfet (entry XKI) is lvt, because a standard pfet there left QBI at 0 V after Q fell at sf
and -40 C and let Q drift back up. The latch's inner nets are SN, SM, RM, KM and QBI, with
QBI at VDD while Q is low. The earlier latch, a NAND latch of QI and QBI behind a Q buffer,
took four gates from the amplifier's output to Q.

The input latch is open while CLK and ACC are both low, ACC being high while an access is in
progress, so that a clock that falls before a slow access ends cannot change its data
(DR-10). The latch is a cross-coupled pair written from both sides: D high pulls N2 low
through a stack of two nfets and N3 high through a stack of two pfets, and D low the other
way. N3 holds the data. PCB is the NOR of CLK and ACC, PC its inverse (the internal clock of
Section IV of the reference), and EN the inverse of PC; the nfet stacks are gated by EN and
the pfet stacks by PC. While WEN is high, the write driver pulls DL low for a 0 or DLB low for
a 1 and holds the other data line high. The hold-high devices were added because a data
line that was only left precharged ran down through the accessed cell before a slow cell
had flipped: at ss and -40 C both bitlines reached 0 V and the cell came out of the write
with both nodes low. Each side's drive is a NAND of WEN and the latch node with an
inverter after it, so that no edge of the write waits on two pfets in series.

At 1.0 V a pfet_01v8 of 0.84/0.15 um carries 1.4 uA at sf and -40 C (Vgs = -1.0 V,
Vds = -0.5 V), against 13.1 uA for a pfet_01v8_lvt of 0.84/0.35 um, 7.1 uA at 0.84/0.50 um
and 66 uA for a nfet_01v8 of 0.84/0.15 um. Every pfet that drives an edge of the slice is
therefore lvt, and every lvt pfet is drawn at L = 0.50 um. An off pfet_01v8_lvt of that length
leaks 0.207 nA/um at tt with 1.0 V across it, against 2.25 nA/um at 0.35 um (a single device
in ngspice at tt and 27 C). The precharge, equaliser, mux and hold-high pfets are off on the
bitlines and data lines through a read, and at 0.35 um they took 2.3 to 2.8 uA from the main
bitline and data line at fs and 125 C, a quarter of the cell's read current (T3-8). The
bitline and data-line precharge pfets and the mux pfets are widened from 0.84 and 1.00 um to
1.50 um, which keeps the precharge return and most of the read split. The equalisers and
the hold-high pfets keep their widths, and the write's flip time grows by at most 0.19 ns at
1.0 V and 0.54 ns at 0.8 V (section 6). The input latch's keeper is a standard pfet at 0.42/0.20 um, which the pfet
stacks overcome.

2. Devices
==========

The sizes are given in the following table. They live in ``layout/params/column.tcl``,
which the layout generators of ``layout/lib/column.tcl`` read and from which
``schematic/column_write.tcl`` types out the four schematics and the slice, one kit device a
finger. Every build checks that the committed schematics are the writer's output.

.. list-table::
   :header-rows: 1

   * - Entry
     - Devices
     - Model
     - Fingers x W / L (um)
   * - XPC, XEQ
     - Bitline precharge and equaliser, three a column
     - pfet_01v8_lvt
     - 1 x 1.50 / 0.50, 1 x 0.42 / 0.50
   * - XMN, XMP
     - Column pass gate, one nfet and one pfet a bitline
     - nfet_01v8, pfet_01v8_lvt
     - 1 x 1.00 / 0.15, 1 x 1.50 / 0.50
   * - XDC, XDE
     - Data-line precharge and equaliser
     - pfet_01v8_lvt
     - 1 x 1.50 / 0.50, 1 x 0.42 / 0.50
   * - XWD, XWP
     - Data-line pull-down and hold-high
     - nfet_01v8, pfet_01v8_lvt
     - 2 x 1.00 / 0.15, 2 x 0.84 / 0.50
   * - XSN, XSP
     - Latch write stacks
     - nfet_01v8, pfet_01v8_lvt
     - 2 x 1.00 / 0.15, 1 x 0.84 / 0.50
   * - XKP
     - Keeper pfets of both latches, output latch NAND pfets
     - pfet_01v8
     - 1 x 0.42 / 0.20
   * - XLN, XLP
     - Logic nfets and pfets, output latch keeper nfets
     - nfet_01v8, pfet_01v8_lvt
     - 1 x 0.42 / 0.15, 1 x 0.84 / 0.50
   * - XIP, XCP
     - Input inverter pfet, PC and write-gate inverter pfets
     - pfet_01v8_lvt
     - 2 x 0.84 / 0.50
   * - XGN
     - Write-gate NAND nfets
     - nfet_01v8
     - 1 x 0.84 / 0.15
   * - XQN
     - Output latch NAND nfets, OUT and LE in series
     - nfet_01v8_lvt
     - 4 x 0.84 / 0.15
   * - XQD
     - Q pull-down stack, OUTB and LE in series
     - nfet_01v8_lvt
     - 2 x 0.84 / 0.15
   * - XQP
     - Q pull-up, gated by the NAND's output SN
     - pfet_01v8_lvt
     - 2 x 1.20 / 0.50
   * - XKI
     - Output latch keeper inverter pfet
     - pfet_01v8_lvt
     - 1 x 0.42 / 0.50

3. Ports
========

The ports of column_slice are listed in the following table. Each is labelled in the top
cell; the data lines DL and DLB are labelled there too, for the benches.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - BL0 to BL3, BLB0 to BLB3
     - inout
     - Bitlines of the four columns, on metal 2 at the bitcell's bitline x
   * - PRE_N
     - input
     - Precharge of the bitlines and data lines, low to precharge
   * - SEL0 to SEL3, SELB0 to SELB3
     - input
     - Column select and its complement
   * - SE
     - input
     - Sense enable
   * - D
     - input
     - Write data
   * - CLK, ACC
     - input
     - Clock and access in progress; the input latch is open while both are low
   * - WEN
     - input
     - Write pulse
   * - LE
     - input
     - Output latch enable, high to take the amplifier's decision
   * - Q
     - output
     - Read data
   * - VDD, VSS
     - supply
     - Supplies, on metal 2 lines over the slice

4. Layout
=========

Every cell is drawn by ``layout/lib/column.tcl`` on the band generator of
``layout/lib/mos.tcl``: rows of gates sharing diffusion, each net's contacts on a metal 1
track below or above its band, and the tracks of a net joined by a metal 2 spine. A
substrate tap bar runs under the nfet bands and a well tap bar over the pfet bands. Nets
that pass from cell to cell keep one spine x in every cell: the bitlines at the bitcell's
bitline x, the data lines and amplifier outputs at the amplifier's spines, and the supplies
at one x each. The other spines are placed at the free slot nearest the middle of their
contacts, and no spine comes within two pitches of a data line in the write driver. The
dimensions and wiring loads are given in the following table; the loads are the summed
capacitance of the extracted column_slice of the sign-off run of section 10.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height
     - Devices
   * - precharge
     - 21.80 um x 4.55 um
     - 12
   * - column_mux
     - 21.80 um x 14.02 um
     - 19
   * - write_driver_latch
     - 21.80 um x 24.17 um
     - 50
   * - sense_amplifier
     - 14.30 um x 27.32 um
     - 40
   * - output_latch
     - 21.80 um x 12.30 um
     - 21
   * - column_slice
     - 21.80 um x 83.90 um
     - 142

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
   * - DL, DLB
     - 20.96 fF, 19.53 fF (3.55 fF between them)
   * - OUT, OUTB
     - 10.78 fF, 6.24 fF
   * - Q
     - 6.00 fF
   * - BL0 to BLB3
     - 3.5 to 5.1 fF a bitline, over the precharge and the mux

The write driver's name is write_driver_latch, because a cell named write_driver on Magic's
search path, from the kit's SRAM macros, would replace the drawn one in the GDS.

The data lines were the longest nets of the first slice, 29.8 fF and 25.0 fF, because they
ran from the mux through the whole amplifier to a write driver below it, and because DL and
DLB lay on neighbouring tracks across the mux (4.7 fF between them). The amplifier is now
turned upside down under the write driver, with its input pair next to the driver and its
outputs next to the output latch; the data lines take the mux's first track rows with an
empty row between them; and the drive of DL and DLB are mirror images centred on the two
data lines. The outputs fell from 18.1 fF to 10.6 fF, and OUTB fell again to 6.24 fF when
the output latch's NAND on OUTB gave way to the Q pull-down stack. The data lines' load adds to the
bitline's in every read and is an input of the read-path study.

Every cell and the slice are clean in Magic's full rules and the kit's KLayout deck, match
their schematics in LVS, and are extracted, in the sign-off run of section 10.

5. Input latch: setup and hold
==============================

The setup_hold bench (``bench/setup_hold``) puts rising data into one latch and falling
data into another, then raises CLK 10 ns later, and ``bench/setup_hold/post.tcl`` takes the
definitions of Section IV of the reference: the data delay from D at 0.5 VDD to N3 at
0.2 VDD rising or 0.8 VDD falling, less the clock delay from CLK at 0.5 VDD to PC at
0.8 VDD, is the setup time, and the clock delay less the data delay to N2 is the hold time.
setup_ns and hold_ns are the larger of rising and falling data, and sum_ns is their sum.
The sums in the following table come from the sign-off run of section 10 on the extracted
write_driver_latch, and setup_ns and hold_ns from ``signoff sim signoff/sram16x16.toml
setup_hold --corner C`` on the build before the pfets went to L = 0.50 um. The sign-off run at
the present sizes gives the same sums to 0.1 ps at every corner, because no device of the
latch changed.

.. list-table::
   :header-rows: 1

   * - Corner
     - setup_ns
     - hold_ns
     - sum_ns
   * - tt
     - 0.023
     - 0.954
     - 0.977
   * - tt_cold
     - 0.315
     - 1.020
     - 1.335
   * - tt_hot
     - -0.196
     - 0.906
     - 0.709
   * - ss_cold
     - 0.615
     - 1.714
     - 2.330
   * - ss_hot
     - -0.263
     - 1.273
     - 1.010
   * - ff_cold
     - 0.147
     - 0.728
     - 0.875
   * - ff_hot
     - -0.187
     - 0.718
     - 0.532
   * - sf_cold
     - 0.986
     - 1.181
     - 2.166
   * - sf_hot
     - -0.068
     - 0.877
     - 0.809
   * - fs_cold
     - -0.334
     - 1.953
     - 1.619
   * - fs_hot
     - -0.413
     - 1.226
     - 0.813
   * - tt_0v8
     - 0.577
     - 2.866
     - 3.443

The stretch row setup_hold (at most 1 ns at the eleven 1.0 V corners) is met at six and
missed at tt_cold, ss_cold, ss_hot, sf_cold and fs_cold, by up to 1.33 ns. The miss is
listed in ``signoff/pending``. The slice at the pitch of the cell with access devices at
0.42/0.45 met it at ss_hot (0.929 ns); at the wider pitch the latch's wires are longer and
the hold time there grew from 1.256 ns to 1.273 ns while the setup time grew by 0.06 ns,
so ss_hot now misses by 0.010 ns. Widening the PC inverter's pfets (XCP) from 0.84 um to
1.20 um moved 0.09 ns from hold to setup and left the sum at 1.020 ns there, and four
fingers do not fit the cell, so the latch is left as drawn.

The hold time is most of the sum: the clock delay runs through the NOR and the PC
inverter, whose lvt pfet charges PC and the gates of the pfet stacks (1.32 ns at tt at the
narrower pitch). Four latch designs were drawn and measured:

.. list-table::
   :header-rows: 1

   * - Design
     - sum_ns, sf_cold
     - Result
   * - Pass-gate latch, pfets at L = 0.20 um (schematic)
     - 19.5
     - Falling data reached N3 through the pass gate's 0.42 um pfet in 19 ns
   * - Same, pfets at L = 0.15 um (schematic)
     - 4.68
     - Missed at four cold corners
   * - Cross-coupled pair written by nfet stacks (schematic)
     - 0.81
     - Met at every 1.0 V corner on the schematic, but on the extracted cell it could not
       be written at tt and 0.8 V, and PCB took 17 ns to rise at sf and -40 C, so the latch
       did not reopen between accesses
   * - Pair written by nfet and lvt pfet stacks, lvt logic pfets (drawn)
     - 1.91
     - Works at every corner, missed at four cold corners

The definitions were compared with a functional search at tt (``tclsh
study/setup_hold_search.tcl``, on the schematic, outside CI). The search moves the D edge
by bisection, twelve halvings over 8 ns, to find the latest edge before CLK that is still
held and the earliest change after CLK that does not corrupt the latch, an N3 level
between 0.2 and 0.8 VDD 20 ns after CLK counting as corrupt. Its figures are given in the
following table, in ns.

.. list-table::
   :header-rows: 1

   * - Data
     - Figure
     - Definition
     - Search
     - Difference
   * - rising
     - setup
     - -0.140
     - -0.541
     - 0.401
   * - falling
     - setup
     - -0.333
     - -0.330
     - -0.003
   * - rising
     - hold
     - 0.541
     - 0.549
     - -0.008
   * - falling
     - hold
     - 0.157
     - 0.338
     - -0.181
   * - worst
     - sum
     - 0.401
     - 0.219
     - 0.182

For rising data the definition's setup is 0.40 ns pessimistic, because the nfet stacks are
cut off by EN, one inverter after PC reaches 0.8 VDD, so a D edge that arrives after PC is
high can still pull N2 over. For falling data the definition's hold is 0.18 ns short,
because a late change does harm once it has pulled N3, the node on its own side, past the
pair's trip point, well before N2, which the definition times, has moved. The search
script prints these reasons with the run's numbers. The measuring code is checked in
``tests/setup_hold.test`` with planted ramps of known delays, rising and falling data
with unequal delays in both orders, thresholds 1 mV either side of 0.2 and 0.8 VDD, and
missing or garbled waveforms.

6. Write through the slice
==========================

The slice_write bench (``bench/slice_write``) writes a 0 and then a 1 through the slice
into one bitcell_frame on BL0 and BLB0, with fifteen more frames on a held wordline on the
same bitlines, storing the opposite data. The flip time runs from WEN at half supply,
0.5 ns after the wordline, to the crossing of Q and QB, and ``written`` is 1 when both
writes leave their data after the wordline falls and the precharge returns. The own binding
row slice_write holds ``written`` to 1 at all twelve corners. The figures in the following
table come from the sign-off run of section 10 on the extracted slice and frames, beside
those of the slice with its pfets at L = 0.35 um (``signoff sim signoff/sram16x16.toml
slice_write --corner C``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Flip time, L = 0.35 um
     - Flip time, L = 0.50 um
     - Written
   * - tt
     - 2.78 ns
     - 2.88 ns
     - 1
   * - tt_cold
     - 2.95 ns
     - 3.05 ns
     - 1
   * - tt_hot
     - 2.70 ns
     - 2.82 ns
     - 1
   * - ss_cold
     - 4.31 ns
     - 4.44 ns
     - 1
   * - ss_hot
     - 3.44 ns
     - 3.58 ns
     - 1
   * - ff_cold
     - 2.12 ns
     - 2.19 ns
     - 1
   * - ff_hot
     - 2.17 ns
     - 2.25 ns
     - 1
   * - sf_cold
     - 2.54 ns
     - 2.60 ns
     - 1
   * - sf_hot
     - 2.21 ns
     - 2.29 ns
     - 1
   * - fs_cold
     - 4.53 ns
     - 4.72 ns
     - 1
   * - fs_hot
     - 3.72 ns
     - 3.79 ns
     - 1
   * - tt_0v8
     - 12.15 ns
     - 12.69 ns
     - 1

The write pulse of the control block must outlast these flip times at each corner, so the
write replica copies the mux and the driver from this parameter file (DR-6, T2-9). The
slowest corner at 1.0 V is fs and -40 C, 4.72 ns, where the slow nfets of the pull-down
and the mux meet the fast pfets of the cell's pull-up. With the first driver, before the
NAND gates, the lvt pfets and the hold-high devices, the extracted flip time was 30.9 ns at
sf and -40 C.

The flip time was compared with a second simulation at tt (``tclsh study/flip_check.tcl``,
on the schematic, outside CI). The same cell written by an ideal step on its bitline flips
in 0.340 ns for a 0 and 0.338 ns for a 1, against 1.380 ns and 1.379 ns through the slice.
Of the difference, 0.395 ns is the driver's gate from WEN to GL at half supply and
0.809 ns the pull-down and mux bringing BL0 to half supply, and the bitline's slow fall
near 0 V takes the rest. Replaying the slice's own bitline waveforms into the cell gives
its flip time within 0.1%. The comparison was made with the pfets at L = 0.35 um and has not
been run again at the present sizes. The measuring code is checked in ``tests/slice_write.test``
with unequal flip times in both orders, a write that does not flip, a cell that flips
back, held levels just past 0.2 and 0.8 VDD, and missing crossings and garbled tables.

7. Reads through the slice
==========================

The slice_read bench (``bench/slice_read``) reads a stored 1 through the slice, writes a 0
with SE raised and LE low, and reads the 0. During the write, CLK falls 2 ns after it rose
while ACC stays high, and D changes 0.5 ns later, so the late data must not be written
(DR-10), and Q must not change although the amplifier fires (DR-13). Each read gives the
cell 3 ns before SE, the amplifier 6 ns before LE and the output latch 5 ns of LE.
``bench/slice_read/post.tcl`` counts the levels that are wrong, a level counting as right
only in the outer fifth of the supply on its side, and prints the smaller data-line split
at SE of the two reads and the amplifier's reset time, from SE falling to OUT under
0.2 VDD. The own binding row slice_read holds ``errors`` to 0 at all twelve corners. The
figures at L = 0.50 um in the following table come from the sign-off run of section 10 on the
extracted slice and frames, and those at L = 0.35 um from ``signoff sim
signoff/sram16x16.toml slice_read --corner C`` on the build before. Every read gave 0 wrong
levels in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split at SE, L = 0.35 um
     - Split at SE, L = 0.50 um
     - Amplifier reset, L = 0.35 um
     - Amplifier reset, L = 0.50 um
   * - tt
     - 373.7 mV
     - 340.6 mV
     - 2.66 ns
     - 2.71 ns
   * - tt_cold
     - 356.9 mV
     - 315.7 mV
     - 2.87 ns
     - 2.93 ns
   * - tt_hot
     - 346.0 mV
     - 330.7 mV
     - 2.46 ns
     - 2.49 ns
   * - ss_cold
     - 270.9 mV
     - 239.8 mV
     - 4.84 ns
     - 4.94 ns
   * - ss_hot
     - 296.0 mV
     - 272.3 mV
     - 3.57 ns
     - 3.63 ns
   * - ff_cold
     - 458.3 mV
     - 404.3 mV
     - 1.96 ns
     - 2.00 ns
   * - ff_hot
     - 353.3 mV
     - 371.4 mV
     - 1.82 ns
     - 1.84 ns
   * - sf_cold
     - 291.3 mV
     - 247.7 mV
     - 3.47 ns
     - 3.54 ns
   * - sf_hot
     - 410.6 mV
     - 371.2 mV
     - 2.44 ns
     - 2.48 ns
   * - fs_cold
     - 306.8 mV
     - 283.4 mV
     - 4.08 ns
     - 4.26 ns
   * - fs_hot
     - 174.0 mV
     - 209.9 mV
     - 2.93 ns
     - 2.94 ns
   * - tt_0v8
     - 99.4 mV
     - 89.7 mV
     - 6.59 ns
     - 6.83 ns

The split rises by 21% at fs_hot, from 174.0 mV to 209.9 mV, where the leakage of the off
pfets on the bitline and data line was largest, and by 5% at ff_hot. It falls by 4 to 15% at
the other corners, most at sf_cold, because the mux pfet passes the falling bitline to the data line more weakly at the
greater length. With XMP at 1.00 / 0.50 um the split at tt was 328.4 mV.

The split after a fixed 3 ns is not the split of the self-timed read, which the read-path
study sets, but it shows how the data lines' load slows the read: on the schematic,
without wiring, the same read discharged BLB by 986 mV at tt (cell with access devices at
0.42/0.45). The amplifier's reset time
bounds the cycle. With standard precharge pfets (0.42/0.15 um) it was 20.3 ns at sf and
-40 C on the schematic and 82 ns on the extracted slice, because the precharge of X and ON
must also charge the tail node through the input pair; the four precharge pfets of the
amplifier are now pfet_01v8_lvt at 0.42/0.35 um, on in standby, and the reset takes
3.45 ns there (``doc/sense_amp.rst``). The measuring code is checked in
``tests/slice_read.test`` with levels just past 0.2 and 0.8 VDD at 1.0 V and 0.8 V, an
undecided level, splits in both orders, a split of the wrong sense, and missing, repeated,
unknown and garbled levels.

8. Output latch delay
=====================

The delay from the amplifier's decision to Q runs from OUT at 0.5 VDD to Q rising through
0.5 VDD, or from OUTB to Q falling. It is measured by ``tclsh study/slice_timing.tcl C``
after ``signoff sim signoff/sram16x16.toml slice_read --corner C``, on a copy of that run's
deck on the extracted slice and frames, in which LE rises with SE as the control block
raises it, so that the latch is open when the amplifier decides, and Q starts low. The
figures are given in the following table, in ns, for the NAND latch of QI and QBI behind a
Q buffer with the pfets at L = 0.35 um and for the present latch at L = 0.50 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q rising, before
     - Q falling, before
     - Q rising, now
     - Q falling, now
   * - tt
     - 2.415
     - 2.077
     - 0.659
     - 0.313
   * - tt_cold
     - 2.715
     - 2.293
     - 0.757
     - 0.339
   * - tt_hot
     - 2.168
     - 1.930
     - 0.570
     - 0.305
   * - ss_cold
     - 4.063
     - 3.401
     - 1.215
     - 0.556
   * - ss_hot
     - 2.759
     - 2.393
     - 0.800
     - 0.434
   * - ff_cold
     - 1.941
     - 1.673
     - 0.506
     - 0.221
   * - ff_hot
     - 1.769
     - 1.615
     - 0.405
     - 0.216
   * - sf_cold
     - 3.062
     - 2.864
     - 0.972
     - 0.367
   * - sf_hot
     - 2.048
     - 1.871
     - 0.536
     - 0.234
   * - fs_cold
     - 3.245
     - 2.519
     - 0.760
     - 0.409
   * - fs_hot
     - 2.517
     - 2.233
     - 0.644
     - 0.440
   * - tt_0v8
     - 7.941
     - 5.773
     - 1.609
     - 0.842

Q falls in one stage, the OUTB and LE stack. Q rises in two, because OUT, whose pull-up in
the amplifier is a single 0.84 / 0.50 um lvt pfet, rises slowly (0.66 ns from 0.2 to
0.8 VDD at tt), and the NAND's lvt nfets switch SN at 0.42 ns after OUT's half-supply point.
The NAND pfets are standard devices, so that they fight the nfet stack little while OUT is
at mid-supply. Widening the NAND's nfets from two to four fingers took 0.03 ns from the rise
at tt, and put 0.05 ns more on the amplifier's own delay from SE to OUT. The slowest corner
at 1.0 V is ss_cold, 1.215 ns against 4.063 ns before.

The same runs time the precharge's return after the write, from PRE_N falling to BL0 and
DL at 0.9 VDD. At tt BL0 returns in 0.979 ns and DL in 1.699 ns, against 0.956 ns and
1.614 ns with the pfets at L = 0.35 um, and at sf_cold, the slowest corner at 1.0 V, in
1.798 ns and 3.452 ns against 1.590 ns and 3.113 ns. With the precharge pfets at 0.84 / 0.50
um the return at tt took 1.552 ns and 2.316 ns, which set their width of 1.50 um.

9. Standby current
==================

The slice_standby bench (``bench/slice_standby``) finds the DC operating point of two
slices at rest, one with D and Q low and one with both high, each on its own supply, with
precharge on, no column selected and CLK, ACC, WEN, SE and LE low. Nodesets put each output
latch in its state through Q and QBI, since the operating point would otherwise sit on the
latch's balance point. The larger of the two currents is given in the following table, from
``signoff sim signoff/sram16x16.toml slice_standby --corner C`` on the extracted slice,
before and after the present sizes and latch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - Now
   * - tt
     - 2.34 nA
     - 2.16 nA
   * - tt_cold
     - 95.1 pA
     - 95.3 pA
   * - ss_cold
     - 89.2 pA
     - 90.1 pA
   * - fs_cold
     - 2.57 nA
     - 2.36 nA
   * - tt_0v8
     - 2.00 nA
     - 1.85 nA
   * - tt_hot
     - 4.72 uA
     - 0.25 uA
   * - fs_hot
     - 3.30 uA
     - 2.91 uA

At tt the current is that of the lvt pfets at L = 0.50 um that are off with the supply
across them, 0.207 nA/um. The slice takes 2.16 nA with D and Q low and 2.05 nA with both
high. Of the output latch, only the Q pull-up XQP (2.40 um) is off across the supply with Q
low, and only the keeper inverter's pfet XKI (0.42 um) with Q high, against 3.36 um and
1.68 um in the old latch. At tt_cold and ss_cold the current is 0.2 pA and
0.9 pA higher than before, where the lvt nfets of the latch's stacks leak more than the
standard ones they replace. The fall at tt_hot was not traced. The four slices of the macro
take about 8.6 nA of the 100 nA standby row at tt. At 125 C the lvt leakage grows by three
orders of magnitude, which no row limits.

10. Sign-off run and open items
===============================

The DRC, LVS and extraction results, the rows slice_write and slice_read and the setup_hold
sums come from ``signoff run signoff/sram16x16.toml -j 4`` at the present sizes, which ended
SIGNOFF OPEN with only listed items failing. Every cell is clean in DRC and LVS and
extracted, and slice_read and slice_write are met at all twelve corners. The figures of
sections 8 and 9 were taken with ``signoff sim`` and the study of section 8 on the same
build. The fault mux_pfet_halved, XMP at 0.75 / 0.50 um, leaves slice_read at 0 errors at
every corner and the slice writing at every corner; the split falls by 0.4% (fs_cold) to
10.8% (ss_cold), to 204.5 mV at fs_hot against 209.9 mV. The following are open:

- The stretch row setup_hold is missed at four cold corners and at ss_hot (section 5),
  listed in ``signoff/pending``.
- The control block's copy of the read path waits for a chain of five gates like the old
  output latch's, and the read-path study's access of 11.18 ns at tt was taken with the old
  latch. Neither has been brought to the present latch, of two gates.
- The slice is 83.90 um tall against about 44 um for sixteen rows of the array; the write
  driver's four bands are the largest part.
- The data lines' 19 to 21 fF, with the mux and driver junctions, add to the bitline's load
  in a read. The read-path study must take them from the extracted slice.
