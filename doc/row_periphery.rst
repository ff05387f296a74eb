====================================
Row periphery (sram16x16)
====================================

1. Design
=========

The row periphery selects one of sixteen wordlines. Two 2-to-4 predecoders turn A[5:4] into
the lines PA0 to PA3 and A[3:2] into PB0 to PB3. Each row has a NAND3 of its PA line, its PB
line and the wordline enable WLEN, and an inverter that drives the wordline from the NAND's
output WLBr. Row 4a + b takes PAa and PBb. WLEN is the last input to arrive and is the top
device of each NAND's nfet stack.

The rising wordline is an edge of the read's timing path, so the row NANDs and the wordline
drivers are nfet_01v8_lvt and pfet_01v8_lvt (T2-1). In standby CEB is high and the header, a
pfet_01v8 at L = 0.20 um, cuts the rail VVDD off from VDD. The drivers' pull-ups and the
predecoders sit on VVDD, so their lvt and standard pfets leak only the header's off current,
while the drivers' nfets hold every wordline low. The predecoders' standard pfets raise the
wired predecoded lines slowly on slow pfets at -40 C and at 0.8 V, too slowly for a new row
address within the benches' low phase at ss_cold, sf_cold and tt_0v8. The NANDs sit on VDD;
with WLEN low their outputs are high through their own pfets, which are then on, so the
NANDs' lvt pfets carry no off current in standby (T2-7). When CEB falls, VVDD rises before
the first access, and this wake-up time becomes a setup of CE before CLK.

A standard pfet carries little current at 1.0 V at sf and -40 C, so the header cannot
supply a wordline's charge while the wordline rises. With the header alone VVDD sagged to
0.86 V at tt and 0.71 V at sf and -40 C during a rise, and on the extracted cells the
wordline reached only 0.80 V in 20 ns at sf and -40 C. Each group of drivers therefore
carries gate capacitance on VVDD, eight nfet_01v8 fingers of 2.00/1.00 um, about 133 fF a
group, from which the rising wordline draws its charge, and the header refills it between
accesses.

2. Devices
==========

The sizes are given in the following table. They live in ``layout/params/row.tcl``, which
the layout generators of ``layout/lib/row.tcl`` read and from which
``schematic/row_write.tcl`` types out the schematics, one kit device a finger. Every build
checks that the committed schematics are the writer's output.

.. list-table::
   :header-rows: 1

   * - Entry
     - Devices
     - Model
     - Fingers x W / L (um)
   * - XDN, XDP
     - Wordline driver, pull-down and pull-up on VVDD
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2 x 0.84 / 0.15, 1 x 3.00 / 0.35
   * - XAN, XAP
     - Row NAND3, series nfets and parallel pfets
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 1 x 0.84 / 0.15, 1 x 0.42 / 0.35
   * - XPN, XPP
     - Predecoder inverters and NAND2s, on VVDD
     - nfet_01v8, pfet_01v8
     - 1 x 0.42 / 0.15, 1 x 0.84 / 0.15
   * - XH
     - Header of VVDD
     - pfet_01v8
     - 16 x 1.00 / 0.20
   * - XC
     - Gate capacitance on VVDD, in each group of drivers
     - nfet_01v8
     - 8 x 2.00 / 1.00

3. Ports
========

The ports of row_periphery are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A2 to A5
     - input
     - Row address
   * - WLEN
     - input
     - Wordline enable from the control block, high for the wordline of an access
   * - CEB
     - input
     - High in standby, which cuts VVDD off
   * - WL0 to WL15
     - output
     - Wordlines, on metal 2 at the rows' wordline rails
   * - VDD, VSS
     - supply
     - Supplies

4. Layout
=========

The cells are drawn by ``layout/lib/row.tcl`` on the band generator of
``layout/lib/mos.tcl`` and the cell drawing of ``layout/lib/column.tcl``, with the rows
running along y. Turned by 90 degrees beside the array, x across the rows becomes y. One
cell of each kind serves a group of a tap strap and four rows, 11.02 um, the pitch at which
the array is broken by tap straps. Rows 0 and 2 of a group are mirrored, so the wordline
rails of rows 0 and 1, and of rows 2 and 3, lie next to each other, 3.79, 4.27, 8.45 and
8.93 um from the group's edge. Each driver's wordline leaves on a metal 2 spine at its
row's rail, and each WLBr on a spine at its row's centre, which the NAND above meets.

The cells and their dimensions are given in the following table, before the turn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height
     - Devices
   * - row_driver
     - 11.02 um x 14.60 um
     - 18
   * - row_nand
     - 11.02 um x 16.48 um
     - 24
   * - predecoder
     - 11.02 um x 18.51 um
     - 28
   * - wordline_header
     - 11.02 um x 3.73 um
     - 12
   * - row_periphery
     - 68.72 um x 37.89 um
     - 236

In row_periphery the four groups of drivers and NANDs stand side by side, and the header and
both predecoders stand beyond the last group, 1.3 um from their neighbours, the spacing of
two wells. The predecoded lines and WLEN run in a channel of nine metal 1 lines over the
NANDs and predecoders, and each NAND's gate spines and each predecoder's outputs rise to
their lines. WLEN carries 51.5 fF of wiring in the extracted row_periphery, most of it the
68.7 um channel line and its neighbour PB3 (8.7 fF), which the control block's WLEN driver
must drive with the sixteen NANDs. Each wordline spine carries 4.1 to 4.3 fF, 1.5 fF of it
to the neighbouring wordline of its pair, and VVDD 63.9 fF of wiring besides the 533 fF of
gate capacitance of the four groups.

Every cell is clean in Magic's full rules and the kit's KLayout deck, matches its schematic
in LVS, and is extracted, in the sign-off run.

5. Wordline rise and fall
=========================

The wordline bench (``bench/wordline``) drives one row of a group, with PA and PB0 high, from
WLEN through a row_nand and a row_driver onto a wordline of seventeen bitcell_frame cells,
whose bitlines are at VDD. A header and the other three groups of drivers, idle, share the
row's VVDD, as in row_periphery. ``bench/wordline/post.tcl`` prints the delay from WLEN at
0.5 VDD to the wordline at 0.5 VDD rising (rise_ns) and falling (fall_ns), and the
wordline's 10-90% rise time. The figures in the following table come from ``signoff sim
signoff/sram16x16.toml wordline --corner C`` on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - rise_ns
     - fall_ns
     - 10-90% rise
   * - tt
     - 1.014
     - 1.600
     - 1.757 ns
   * - tt_cold
     - 1.052
     - 1.645
     - 2.602 ns
   * - tt_hot
     - 1.008
     - 1.551
     - 1.600 ns
   * - ss_cold
     - 1.565
     - 2.538
     - 4.005 ns
   * - ss_hot
     - 1.331
     - 2.167
     - 1.893 ns
   * - ff_cold
     - 0.762
     - 1.170
     - 1.847 ns
   * - ff_hot
     - 0.803
     - 1.133
     - 1.428 ns
   * - sf_cold
     - 1.391
     - 2.047
     - 9.837 ns
   * - sf_hot
     - 1.059
     - 1.651
     - 1.921 ns
   * - fs_cold
     - 1.142
     - 1.659
     - 1.574 ns
   * - fs_hot
     - 1.154
     - 1.557
     - 1.617 ns
   * - tt_0v8
     - 2.467
     - 3.153
     - 5.060 ns

The rise moves by a factor of 2.1 over the eleven 1.0 V corners, against 8 for standard
devices (Section 2.2 of the plan). Its slow tail at sf and -40 C, 9.84 ns from 10 to 90%,
is the header refilling VVDD after the gate capacitance has given the wordline its charge.
With one group's gate capacitance on the header, the rise there was 2.33 ns and the tail
14.3 ns, and with the header alone the extracted wordline reached only 0.80 V in 20 ns
(both with the cell at access 0.42/0.45).

The bitcell at access 0.63/0.90 loads a wordline with 5.14 fF a cell against 3.13 fF at
0.42/0.45 (``doc/bitcell.rst`` section 10). With the driver of that cell (XDP 2.00 um, six
fingers of XC and twelve of XH) the rise at tt grew from 0.936 ns to 1.250 ns, 34%, and the
10-90% rise at sf and -40 C to 17.5 ns, so the driver was resized. Each size was drawn and
run with ``signoff sim signoff/sram16x16.toml wordline wakeup`` on the extracted cells; the
following table gives the figures.

.. list-table::
   :header-rows: 1

   * - XDP W (um)
     - XC, XH fingers
     - rise_ns, tt
     - rise_ns, sf_cold
     - 10-90% rise, sf_cold
     - wakeup_ns, sf_cold
   * - 2.00
     - 6, 12
     - 1.250
     - 2.055
     - 17.54 ns
     - 33.57
   * - 2.60
     - 6, 12
     - 1.099
     - 1.658
     - 17.25 ns
     - 34.22
   * - 3.00
     - 6, 12
     - 1.036
     - 1.488
     - 17.13 ns
     - 34.92
   * - 3.00
     - 8, 12
     - 1.019
     - 1.396
     - 12.93 ns
     - 43.12
   * - 3.00
     - 8, 16
     - 1.014
     - 1.391
     - 9.84 ns
     - 31.26

The last is drawn: the rise at tt is 8% over the 0.936 ns of the smaller cell, within the
20% allowed, the tail at sf and -40 C is shortened by the larger gate capacitance, and the
wider header gives back the wake-up time that the capacitance costs. The wider pull-up
loads WLB more, so the wordline falls later, 1.600 ns after WLEN at tt against 1.303 ns.
The RWL driver of the control block (XRP) is the same device and was widened with it.

6. Spread of two drivers
========================

The wordline bench holds two identical copies of its row, each with its own header, and
prints skew_ps, the signed difference of their rise delays, which only mismatch moves. The
figures in the following table come from ``signoff sim signoff/sram16x16.toml wordline
--corner C --samples 50`` on the extracted cells, seeds 1 to 50.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - 3 sigma span
   * - tt
     - 5.02 ps
     - 37.31 ps
     - -106.9 to 117.0 ps
   * - sf_cold
     - 14.99 ps
     - 70.44 ps
     - -196.3 to 226.3 ps

Section 2.2 of the plan gives 25 to 38 ps (one sigma) for the difference of two chains of
three lvt inverters with sharp inputs. This path has two stages, but the NAND's three
series nfets of 0.84 um and the slow edges of the extracted wordline make each stage's
spread larger: the sigma at tt is at the top of that range, and at sf and -40 C it is
1.9 times the top. There the rise still leans on each copy's header, a standard pfet near
its threshold: with one group's gate capacitance on the header the sigma was 237 ps, and
with the driver of the cell at access 0.42/0.45 (XDP 2.00 um, six fingers of XC) 85.4 ps
at sf and -40 C and 34.2 ps at tt. This spread enters the read's timing budget, which the
read-path study must carry.

7. Wake-up
==========

The wakeup bench (``bench/wakeup``) starts row_periphery in standby from a DC operating point
with CEB high, lowers CEB, and fires WLEN 60 ns later onto row 10, which carries seventeen
cells. ``bench/wakeup/post.tcl`` prints wakeup_ns, from CEB at 0.5 VDD falling to VVDD at
0.95 VDD, fails if WLEN fires before VVDD is up, and prints fired = 1 when the wordline
then rises. The figures in the following table come from ``signoff sim
signoff/sram16x16.toml wakeup --corner C`` on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - wakeup_ns
     - Fired
   * - tt
     - 4.42
     - 1
   * - tt_cold
     - 8.28
     - 1
   * - tt_hot
     - 2.15
     - 1
   * - ss_cold
     - 10.11
     - 1
   * - ss_hot
     - 2.27
     - 1
   * - ff_cold
     - 7.31
     - 1
   * - ff_hot
     - 2.00
     - 1
   * - sf_cold
     - 31.26
     - 1
   * - sf_hot
     - 2.79
     - 1
   * - fs_cold
     - 4.41
     - 1
   * - fs_hot
     - 1.73
     - 1
   * - tt_0v8
     - 31.45
     - 1

The header charges the 533 fF of gate capacitance with the rail, so CE must rise 31.3 ns
before CLK at sf and -40 C and 31.5 ns at tt and 0.8 V, the CE-to-CLK setup of the macro at
those corners.

8. Standby current
==================

The row_standby bench (``bench/row_standby``) finds the DC operating point of two copies of
row_periphery with CEB high and WLEN low, the address at 0000 in one and 1111 in the other,
each on its own supply, and prints standby_pa, the larger. GMIN is cut from 1 pS, because at
the default ngspice puts 1 pA across every junction, which gave 72 pA at tt. The figures in
the following table come from ``signoff sim signoff/sram16x16.toml row_standby --corner C``
on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - standby_pa
   * - tt
     - 4.42
   * - tt_cold
     - 0.10
   * - ss_cold
     - 0.09
   * - sf_cold
     - 0.21
   * - fs_cold
     - 0.10
   * - tt_0v8
     - 4.08
   * - tt_hot
     - 3,226
   * - ff_hot
     - 9,877
   * - fs_hot
     - 11,506

The row periphery takes 4.42 pA at tt and 27 C, about 0.28 pA a row, far under the 5 nA
that T2-7 allows it, because the header, a standard pfet at L = 0.20 um, is the only path
from VDD to the lvt pull-ups and the predecoders. Most of the rest is the NAND stacks,
0.115 to 0.986 pA each (section 9).

9. Cross-checks
===============

Each kind of figure was compared at tt with a hand figure built from one-device and
one-stack ngspice runs and the capacitances of the netlists (``tclsh study/row_check.tcl
50``, on the schematics, outside CI). The study fails when a hand figure is off by more than
a factor of two. Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Bench
     - Hand / bench
   * - rise_ns
     - 0.397 ns
     - 0.603 ns
     - 0.66
   * - wakeup_ns
     - 3.513 ns
     - 3.667 ns
     - 0.96
   * - standby_pa
     - 4.88 pA
     - 4.44 pA
     - 1.10

The rise is the NAND's fall of WLB to the driver's switching point (611.3 mV), with the
current of one three-nfet stack, and the driver's charge of the wordline to VDD/2 with the
mean of its pfet's currents at the start and the end and VVDD lowered by charge sharing
(51.0 mV by hand, 43.3 mV in the bench). The hand figure is short because it takes the
pfet at full gate drive from the switching point on, while in the bench WLB still needs
0.221 ns to fall the rest of the way. The wake-up integrates VVDD's charge, 284.6 fC of it
from the standby level of 365.9 mV to 0.95 VDD, 235.3 fC of that on the gate capacitance,
over the header's own current-voltage curve. The standby count takes each NAND3 stack from
a one-stack run at its standby gate levels, 0.115 to 0.986 pA a stack and 3.26 pA for the
sixteen.

On the schematic the two-driver skew has a sigma of 19.83 ps at tt and 43.22 ps at sf and
-40 C, and 19.91 ps and 26.72 ps with each header replaced by a short, so on the schematic
the header adds little at tt and raises the sigma by 62% at sf and -40 C. The extracted
figures of section 6 are 1.6 to 1.9 times larger.
The measuring code of the three benches is checked in ``tests/row.test``: crossings just
past each threshold, unequal values in both orders where a worst or larger value is
taken, and missing or garbled waveforms and levels.
