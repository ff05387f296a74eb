=====================================
Sense amplifier and guard ring (sram16x16)
=====================================

1. Design
=========

The sense amplifier is a StrongARM latch. While SE is low, four pfets precharge the
internal nodes X and Y and the latch outputs ON and OP to VDD, and the tail is off. When SE
rises, the tail pulls the common source T down, the input pair discharges X and Y at rates
set by DL and DLB, and the cross-coupled latch resolves ON and OP. Two output inverters
drive OUT and OUTB, so that OUT rises when DL is the higher input. The input pair, the latch
and the output pull-ups are lvt devices, and the tail and every other device are standard.
The tail is a nfet_01v8, so that the lvt pair cannot set the standby current.

The device sizes are given in the following table. They live in
``layout/params/sense_amp.tcl``, which the layout generator reads and from which
``schematic/sense_amplifier_write.tcl`` types out the schematic, one kit device a finger.
Every build checks that the committed schematic is the writer's output.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Model
     - Fingers x W / L (um)
   * - XA, XB
     - Input pair on DL and DLB
     - nfet_01v8_lvt
     - 8 x 0.50 / 0.30 each
   * - XD
     - Dummy fingers, gate on VSS, both sides on T
     - nfet_01v8_lvt
     - 4 x 0.50 / 0.30
   * - XT
     - Tail, gate on SE
     - nfet_01v8
     - 4 x 1.00 / 0.30
   * - XN1, XN2
     - Latch nfets
     - nfet_01v8_lvt
     - 2 x 1.00 / 0.30 each
   * - XP1, XP2
     - Latch pfets
     - pfet_01v8_lvt
     - 2 x 1.00 / 0.35 each
   * - XR1 to XR4
     - Precharge of X, ON, OP and Y
     - pfet_01v8_lvt
     - 1 x 0.42 / 0.35 each
   * - XON1, XON2
     - Output inverter nfets
     - nfet_01v8
     - 1 x 0.42 / 0.15 each
   * - XOP1, XOP2
     - Output inverter pfets
     - pfet_01v8_lvt
     - 1 x 0.84 / 0.50 each

The output pull-ups are lvt because a standard pfet, driven by a latch output that has
only fallen halfway, took 5.6 ns to raise OUT at sf and -40 C on the first schematic. At
L = 0.50 um an lvt pfet leaks 0.23 nA/um, which sets the standby current (section 5). The
precharge pfets are lvt because, as standard pfets of 0.42/0.15 um, they took 82 ns to reset
the extracted amplifier at sf and -40 C inside the column slice: after a decision they must
recharge X and ON or Y and OP, and through the input pair the tail node T as well. As lvt
pfets at 0.42/0.35 um they reset it in 3.45 ns there (``doc/column.rst``, section 7). They
are on in standby, so they add no standby current.

2. Ports
========

The ports are listed in the following table. Each is labelled on metal 2 in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - DL, DLB
     - input
     - Data lines from the column mux, precharged to VDD
   * - SE
     - input
     - Sense enable, high to sense
   * - OUT, OUTB
     - output
     - OUT high when DL was the higher input, both low while SE is low
   * - VDD, VSS
     - supply
     - VDD also ties the well ring, VSS the substrate ring

3. Layout
=========

The cell is drawn by ``layout/lib/sense_amp.tcl`` from the band generator
``layout/lib/mos.tcl`` and the ring generator ``layout/lib/guard_ring.tcl``. Its figures
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell (width x height)
     - 14.30 um x 27.32 um (390.6 um²), within the 19.44 um of four bitcell columns
   * - Wiring capacitance
     - ON 10.1 fF, OP 10.0 fF, X 7.9 fF, Y 7.9 fF (extracted, all neighbours summed)

Every device row is a strip of gates sharing diffusion. Each row is a mirror image about the
cell's vertical axis but for the names of the two sides, and each net of one side has its
metal 2 spine at the mirrored slot of its partner, between mirrored neighbours. Tracks of a
net and of its partner share a row wherever they do not overlap, and the tracks of nets
without a partner span the axis symmetrically. The cross-coupled gates connect on their
own side to an alias spine, and each alias joins its net through a bridge track between two
VSS shields. SE, which swings at the moment of sensing, runs on the axis.

The input pair fills two rows, A A B B B B A A over B B A A A A B B, with a dummy finger on
VSS at each end of each row. Both devices then have a common centroid, and X and Y each
have regions at the ends of one row and in the middle of the other, so that their wiring
matches.

A well ring (n+ tap) encloses the pfet row, and a substrate ring (p+ tap) encloses the whole
cell. Each ring is the only tie of its bodies. The ring generator draws a closed ring of
tap, contacts, local interconnect and metal 1 at a given spacing around a box or a cell's
bounding box, with the well under an n+ ring, and refuses a spacing under the kit's
tap-to-diffusion rule of 0.27 um. The sense amplifier uses 0.50 um.

The cell is clean in Magic's full rules and the kit's KLayout deck and matches its schematic
in LVS in the sign-off run of section 4.

The first layout routed every net on full-width tracks to a spine channel at one side. Its
latch nodes carried 22 fF each, the latch did not resolve millivolt inputs within 2.4 ns,
and its offset was centred at -26 mV. A second one about the axis, with the single-row pair
and greedy track rows, still left -31.6 mV on the extracted netlist without mismatch, all of
it from the wiring: with the wiring capacitance removed the same netlist gave -0.4 mV. On
the schematic, 1 fF on OP moves the offset by -16.8 mV and 1 fF on Y by -14.5 mV, so the
two sides must match to a fraction of a femtofarad. The drawn cell gives -0.73 mV on its
extracted netlist without mismatch (bracket -0.98 to -0.49 mV).

4. Offset
=========

The offset bench (``bench/offset``) holds DL and DLB at the common mode of a 200 mV split,
VDD - 0.1 V, and searches their difference vd for the decision threshold of each mismatch
sample. It tries vd = -250 and +250 mV, then halves the bracket ten times, so the threshold
is found within 0.49 mV. The outputs are read 5.4 ns after SE rises, because the extracted
latch takes about 3 ns to resolve the last fractions of a millivolt. The post script
``bench/offset/post.tcl`` prints offset_mv, the middle of the last bracket, and fails on an
undecided trial (outputs less than VDD/2 apart), on decisions out of order, on a bracket
wider than 1 mV, and on a threshold outside the range. A positive offset means that DL must
be higher than DLB for the decision to change.

The figures in the following table come from 50 samples at tt, the extracted one from
``signoff run signoff/sram16x16.toml -j 8`` and the schematic one from ``signoff sim
signoff/sram16x16.toml offset --schematic``.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - Extracted
     - -0.90 mV
     - 9.96 mV
     - -30.77 mV
     - 28.97 mV
   * - Schematic
     - 1.43 mV
     - 6.90 mV
     - -19.27 mV
     - 22.14 mV

The offset row (mean plus and minus 3 sigma within 50 mV) is met with 19 mV of margin. The
extracted cell's sigma is 44% above the schematic's. Its wiring loads X, Y, ON and OP, but
which part of the difference that accounts for was not separated.

The latch was sized from ``tclsh study/sense_sizing.tcl 50`` on the schematic before the
final layout. The script runs the same bench with the kit's mismatch (seeds 1 to 50) and
prints each set's sigma and the sigma of the mean threshold difference of the pair's
fingers. The remainder, taken in quadrature, is the share of the latch and the other
devices. The following table gives the figures of a run with the lvt precharge pfets; the
run that sized the latch, with standard precharge pfets, gave 7.98 mV for the drawn set and
a latch share of 4.90 mV.

.. list-table::
   :header-rows: 1

   * - Set
     - Latch nfet, pfet fingers (um)
     - Pair fingers (um)
     - Sigma
     - Pair threshold sigma
     - Latch share
   * - Drawn
     - 1.00/0.30, 1.00/0.35
     - 0.50/0.30
     - 6.90 mV
     - 6.30 mV
     - 2.81 mV
   * - Narrow latch
     - 0.50/0.30, 0.50/0.35
     - 0.50/0.30
     - 7.48 mV
     - 6.30 mV
     - 4.03 mV
   * - Long latch
     - 1.00/0.50, 1.00/0.50
     - 0.50/0.30
     - 7.29 mV
     - 6.30 mV
     - 3.68 mV
   * - Long pair
     - 1.00/0.30, 1.00/0.35
     - 0.50/0.50
     - 6.32 mV
     - 4.88 mV
     - 4.02 mV

The latch's share stays under the 10 mV rms that the budget gives it in every set. The drawn
set was kept over the long latch, which is slower, and over the long pair, which loads the
data lines with 67% more gate area for 0.6 mV less sigma.

The measuring code is checked by ``tests/search.test`` (the threshold of a known set of
trials in two orders, a bracket at and just past 1 mV, outputs at and just past half the
supply apart, thresholds past both ends of the range, decisions out of order, an unfinished
search, and missing and garbled logs) and by ``tests/crosscheck.test``. There, a planted
offset source of 20 mV in series with DLB, in the schematic without mismatch, is returned as
19.78 mV (bracket 19.53 to 20.02 mV, within the 2 mV asked), and a planted 251 mV, just past
the range, fails.

5. Sensing delay and standby current
====================================

The bench ``bench/sense`` holds one data line at VDD and the other 100 mV lower, in both
polarities, and takes the delay from SE at VDD/2 to the rising output at VDD/2, the larger
of the two. A third amplifier holds SE low with both data lines at VDD on its own supply,
whose current after 9 ns is the standby current. The figures come from ``signoff sim
signoff/sram16x16.toml sense`` on the extracted cell, with 2 fF on each output, and are
given in the following table. Inside the column slice each output carries about 10 fF of
wiring to the output latch (``doc/column.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay at 100 mV
     - Standby current
   * - tt
     - 1.00 ns
     - 394 pA
   * - ss_cold
     - 1.58 ns
     - 44 pA
   * - sf_cold
     - 1.18 ns
     - 47 pA
   * - fs_hot
     - 1.05 ns
     - 510 nA
   * - ff_hot
     - 0.77 ns
     - 240 nA
   * - tt_0v8
     - 2.85 ns
     - 335 pA

The delay is longest at tt and 0.8 V, 2.85 ns, which the SE latch of the control block must
hold for (design review DR-9). In standby the leakiest off devices are the two lvt output
pull-ups, with the full supply across them. At 0.84 um each and 231 pA/um at tt and 27 C
they sum to 388 pA, against the 394 pA simulated. The four amplifiers of the macro therefore take about
1.6 nA of the 100 nA standby row at tt. At the hot corners the lvt leakage grows by three
orders of magnitude, which no row limits.

6. Faults
=========

The faults of the acceptance list that concern this cell are in the following table, with
the figures of the sign-off run of section 4.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Result
   * - guard_ring_deleted
     - The substrate ring left out of the cell
     - Caught by lvs: the nfet bodies are on an untied substrate net
   * - sense_pair_shrunk
     - XA at L = 0.15 um instead of 0.30 um
     - Not caught: mean 3.56 mV, sigma 8.20 mV, 3 sigma span -21.03 to 28.15 mV
   * - sense_pair_halved
     - Four of XA's eight fingers with their gates on VSS
     - Caught by the offset row: mean 82.33 mV, 3 sigma span 52.51 to 112.16 mV

Shortening XA changes its current in two ways that cancel at the latch's operating point. A
finger at L = 0.15 um carries 1.37 times the current of one at 0.30 um at Vgs = 0.9 V and
Vds = 0.5 V, but its threshold is 50 mV higher (0.604 V against 0.554 V). Narrowing XA's
fingers to the lvt minimum of 0.42 um moved the threshold of the mismatch-free schematic by
only 5.1 mV. Halving its width is the realisation of a shrunk device that the row catches,
and it is a fault of its own. The uncaught shortening stays in the configuration and is
listed in ``signoff/pending``. The amplifier is not weakened to catch it.

7. Cost
=======

The cost of the runs is given in the following table, on this machine (8 cores).

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Peak memory
   * - One offset sample, extracted cell (eleven transients)
     - 2.6 s
     - 52 MB
   * - Offset row, 50 samples, in the sign-off run
     - 23 s
     -
   * - Whole sign-off run, ``-j 8``, six faults included
     - 145 s
     -
   * - Whole sign-off run, ``-j 2``, six faults included
     - 231 s
     -
