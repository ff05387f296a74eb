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
is high, so Q changes on a read alone (DR-13).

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
therefore lvt. Those on in standby, or off with VDD at both ends (precharge, mux, data-line
hold-high), are drawn at L = 0.35 um, and the logic pfets, which may be off in standby with
the full supply across them, at 0.50 um. The latch keeper is a standard pfet at 0.42/0.20 um,
which the pfet stacks overcome.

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
     - 1 x 0.84 / 0.35, 1 x 0.42 / 0.35
   * - XMN, XMP
     - Column pass gate, one nfet and one pfet a bitline
     - nfet_01v8, pfet_01v8_lvt
     - 1 x 1.00 / 0.15, 1 x 1.00 / 0.35
   * - XDC, XDE
     - Data-line precharge and equaliser
     - pfet_01v8_lvt
     - 1 x 0.84 / 0.35, 1 x 0.42 / 0.35
   * - XWD, XWP
     - Data-line pull-down and hold-high
     - nfet_01v8, pfet_01v8_lvt
     - 2 x 1.00 / 0.15, 2 x 0.84 / 0.35
   * - XSN, XSP
     - Latch write stacks
     - nfet_01v8, pfet_01v8_lvt
     - 2 x 1.00 / 0.15, 1 x 0.84 / 0.50
   * - XKP
     - Latch keeper pfets
     - pfet_01v8
     - 1 x 0.42 / 0.20
   * - XLN, XLP
     - Logic nfets and pfets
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
     - Output latch NAND nfets
     - nfet_01v8
     - 1 x 0.84 / 0.15
   * - XBN, XBP
     - Q buffer
     - nfet_01v8, pfet_01v8_lvt
     - 1 x 0.84 / 0.15, 2 x 0.84 / 0.50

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
capacitance of the extracted column_slice of the sign-off run of section 9.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height
     - Devices
   * - precharge
     - 21.80 um x 3.95 um
     - 12
   * - column_mux
     - 21.80 um x 13.54 um
     - 19
   * - write_driver_latch
     - 21.80 um x 24.17 um
     - 50
   * - sense_amplifier
     - 14.30 um x 27.32 um
     - 40
   * - output_latch
     - 21.80 um x 12.74 um
     - 19
   * - column_slice
     - 21.80 um x 83.20 um
     - 140

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
   * - DL, DLB
     - 20.68 fF, 19.21 fF (3.54 fF between them)
   * - OUT, OUTB
     - 11.03 fF, 10.19 fF
   * - BL0 to BLB3
     - 3.4 to 4.8 fF a bitline, over the precharge and the mux

The write driver's name is write_driver_latch, because a cell named write_driver on Magic's
search path, from the kit's SRAM macros, would replace the drawn one in the GDS.

The data lines were the longest nets of the first slice, 29.8 fF and 25.0 fF, because they
ran from the mux through the whole amplifier to a write driver below it, and because DL and
DLB lay on neighbouring tracks across the mux (4.7 fF between them). The amplifier is now
turned upside down under the write driver, with its input pair next to the driver and its
outputs next to the output latch; the data lines take the mux's first track rows with an
empty row between them; and the drive of DL and DLB are mirror images centred on the two
data lines. The outputs fell from 18.1 fF to 10.6 fF. The data lines' load adds to the
bitline's in every read and is an input of the read-path study.

Every cell and the slice are clean in Magic's full rules and the kit's KLayout deck, match
their schematics in LVS, and are extracted, in the sign-off run of section 9.

5. Input latch: setup and hold
==============================

The setup_hold bench (``bench/setup_hold``) puts rising data into one latch and falling
data into another, then raises CLK 10 ns later, and ``bench/setup_hold/post.tcl`` takes the
definitions of Section IV of the reference: the data delay from D at 0.5 VDD to N3 at
0.2 VDD rising or 0.8 VDD falling, less the clock delay from CLK at 0.5 VDD to PC at
0.8 VDD, is the setup time, and the clock delay less the data delay to N2 is the hold time.
setup_ns and hold_ns are the larger of rising and falling data, and sum_ns is their sum.
The figures in the following table come from ``signoff sim signoff/sram16x16.toml
setup_hold --corner C`` on the extracted write_driver_latch.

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
table come from ``signoff sim signoff/sram16x16.toml slice_write --corner C`` on the
extracted slice and frames.

.. list-table::
   :header-rows: 1

   * - Corner
     - Flip time (worse of both writes)
     - Written
   * - tt
     - 2.78 ns
     - 1
   * - tt_cold
     - 2.95 ns
     - 1
   * - tt_hot
     - 2.70 ns
     - 1
   * - ss_cold
     - 4.31 ns
     - 1
   * - ss_hot
     - 3.44 ns
     - 1
   * - ff_cold
     - 2.12 ns
     - 1
   * - ff_hot
     - 2.17 ns
     - 1
   * - sf_cold
     - 2.54 ns
     - 1
   * - sf_hot
     - 2.21 ns
     - 1
   * - fs_cold
     - 4.53 ns
     - 1
   * - fs_hot
     - 3.72 ns
     - 1
   * - tt_0v8
     - 12.15 ns
     - 1

The write pulse of the control block must outlast these flip times at each corner, so the
write replica copies the mux and the driver from this parameter file (DR-6, T2-9). The
slowest corner at 1.0 V is fs and -40 C, 4.53 ns, where the slow nfets of the pull-down
and the mux meet the fast pfets of the cell's pull-up. With the first driver, before the
NAND gates, the lvt pfets and the hold-high devices, the extracted flip time was 30.9 ns at
sf and -40 C.

The flip time was compared with a second simulation at tt (``tclsh study/flip_check.tcl``,
on the schematic, outside CI). The same cell written by an ideal step on its bitline flips
in 0.340 ns for a 0 and 0.338 ns for a 1, against 1.380 ns and 1.379 ns through the slice.
Of the difference, 0.395 ns is the driver's gate from WEN to GL at half supply and
0.809 ns the pull-down and mux bringing BL0 to half supply, and the bitline's slow fall
near 0 V takes the rest. Replaying the slice's own bitline waveforms into the cell gives
its flip time within 0.1%. The measuring code is checked in ``tests/slice_write.test``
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
figures in the following table come from ``signoff sim signoff/sram16x16.toml slice_read
--corner C`` on the extracted slice and frames.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong levels
     - Split at SE after 3 ns
     - Amplifier reset
   * - tt
     - 0
     - 373.7 mV
     - 2.66 ns
   * - tt_cold
     - 0
     - 356.9 mV
     - 2.87 ns
   * - tt_hot
     - 0
     - 346.0 mV
     - 2.46 ns
   * - ss_cold
     - 0
     - 270.9 mV
     - 4.84 ns
   * - ss_hot
     - 0
     - 296.0 mV
     - 3.57 ns
   * - ff_cold
     - 0
     - 458.3 mV
     - 1.96 ns
   * - ff_hot
     - 0
     - 353.3 mV
     - 1.82 ns
   * - sf_cold
     - 0
     - 291.3 mV
     - 3.47 ns
   * - sf_hot
     - 0
     - 410.6 mV
     - 2.44 ns
   * - fs_cold
     - 0
     - 306.8 mV
     - 4.08 ns
   * - fs_hot
     - 0
     - 174.0 mV
     - 2.93 ns
   * - tt_0v8
     - 0
     - 99.4 mV
     - 6.59 ns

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

8. Standby current
==================

The slice_standby bench (``bench/slice_standby``) finds the DC operating point of two
slices at rest, one with D and Q low and one with both high, each on its own supply, with
precharge on, no column selected and CLK, ACC, WEN, SE and LE low. Nodesets put each output
latch in its state, since the operating point would otherwise sit on the latch's balance
point. The larger of the two currents is given in the following table, from ``signoff sim
signoff/sram16x16.toml slice_standby --corner C`` on the extracted slice.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby current of one slice
   * - tt
     - 2.34 nA
   * - tt_cold
     - 0.10 nA
   * - ss_cold
     - 0.09 nA
   * - fs_cold
     - 2.57 nA
   * - tt_0v8
     - 2.00 nA
   * - tt_hot
     - 4.72 uA
   * - fs_hot
     - 3.30 uA

At tt the current is that of the lvt pfets at L = 0.50 um that are off with the supply
across them, 0.231 nA/um (Section 5.3 of the plan). Counted from the netlist for D and Q
high they are the input inverter's pfets (1.68 um), the PC inverter's (1.68 um), one pfet
of the D-gated stack (0.84 um), both write-gate inverters' (3.36 um), two of the output
latch's NAND pfets (1.68 um) and the amplifier's two output pull-ups (1.68 um), 10.9 um in
all, which gives 2.53 nA against the 2.34 nA simulated. The four slices of the macro take
about 9.4 nA of the 100 nA standby row at tt. At 125 C the lvt leakage grows by three
orders of magnitude, which no row limits.

9. Sign-off run and open items
==============================

The DRC, LVS and extraction results and the rows slice_write and slice_read come from
``signoff run signoff/sram16x16.toml -j 8``. The figures of sections 5 to 8 were taken with
``signoff sim`` on the same build. The following are open:

- The stretch row setup_hold is missed at four cold corners and at ss_hot (section 5),
  listed in ``signoff/pending``.
- The slice is 83.20 um tall against about 44 um for sixteen rows of the array; the write
  driver's four bands are the largest part.
- The data lines' 19 to 21 fF, with the mux and driver junctions, add to the bitline's load
  in a read. The read-path study must take them from the extracted slice.
