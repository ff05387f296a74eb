====================================
Standby leakage (sram16x16)
====================================

1. Standby state
================

The macro is in standby while CE is low and CLK is held low. PRE_N is then low, so the
precharge pfets hold every bitline at VDD, and CEB is high, so the headers cut the switched
rails VVDD of the row periphery and the control block off from VDD. The wordline drivers
hold every wordline low. Each bitcell has three devices off with VDD across them: the
pull-up of the node that stores 0, the pull-down of the node that stores 1 and the access
device on the side of the 0. These are standard devices, and the standby current is set instead by the
pfet_01v8_lvt devices at L = 0.50 um of the control block and the column periphery that
are off with the supply across them.

2. Testbench
============

The leakage bench (``bench/leakage/run.tcl``) is a command bench of the cell sram16x16. It
writes one deck into the run folder, runs it with one ngspice thread and prints
standby_na. VDD is a source at the corner's supply, and CLK, CE, WE, A[5:0] and D[3:0] are
held at 0 V from t = 0. A checkerboard is stored, cell (r, c) holding (r + c) mod 2, by the
library of the macro benches, which draws 50 uA out of each cell's low node until 0.4 ns.
GMIN is cut from 1 pS to 1 fS, because at the default ngspice puts about 1 pA across every
junction. The transient runs to 10 ns at a 50 ps step and saves only the supply current.

The rules that the bench applies to its log are given in the following table. A run that
breaks one of them exits non-zero and prints no figure.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
   * - Operating point
     - Reached without falling back on a transient
   * - Cells at the operating point
     - Every cell of the array in its stored state
   * - Supply current, 8 to 9 ns and 9 to 10 ns
     - Delivered by VDD in both windows
   * - Change between the two windows
     - At most 1% of the later window
   * - standby_na
     - Mean supply current from 9 to 10 ns, in nA

After the pull-down currents end, the low nodes return from below ground, and the supply
current comes within 0.1% of its level by 8 ns. The settling is shown in the following
table, from a run of the same deck to 14 ns with the current averaged over each
nanosecond. A negative value is current that flows back into VDD.

.. list-table::
   :header-rows: 1

   * - Window (ns)
     - Supply current (nA)
   * - 3 to 4
     - -217.21
   * - 4 to 5
     - 1.46
   * - 5 to 6
     - 37.03
   * - 6 to 7
     - 42.97
   * - 7 to 8
     - 44.00
   * - 8 to 9
     - 44.19
   * - 9 to 10
     - 44.22
   * - 10 to 11
     - 44.22
   * - 13 to 14
     - 44.22

The step is 50 ps because the figure depends on it. At 200 ps the two windows differed by
1.6%, which fails the bench, and at 100 ps standby_na came out 0.25% high.

3. Standby current
==================

The standby current at tt and 27 C on the schematic is given in the following table, from
``signoff sim`` on a copy of ``signoff/sram16x16.toml`` that adds the leakage bench as a
command bench of sram16x16, with ``--corner tt --schematic``. The run gave the row leakage
as met on the schematic. A run of the bench by hand on the same header and cells gave the
same figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - standby_na
     - Limit
   * - tt, 1.0 V, 27 C
     - 44.22 nA
     - At most 100 nA

No other corner has been run. The extracted macro does not exist yet, because the macro
is not laid out.

4. Cross-check by device count
==============================

The count (``bench/leakage/count.tcl``) walks the flattened netlist that the bench
simulates and finds the standby level of each net at switch level. The rails, the low
inputs and the cells and latches that the bench sets are known from the start. A device
conducts when its gate is known and turns it on, and each group of nets joined by
conducting devices takes the level of the known nets in it. A device whose gate is at the
level of one channel terminal, with the other terminal at the other rail, is counted as
off with VDD across it. The off current of each kind of device (model, width and length)
is taken from a DC operating point of one such device at the corner, with its gate and bulk
at its source and VDD on its drain, each in a run folder of its own. The count is the sum
over the kinds of the number of devices times their off current.

The following are not modelled: devices whose gate or channel terminal has no known level
(519 of the 3,540 devices, among them the stacks of two off devices and the headers and
loads of the switched rails, which float between the rails in standby), the junction
leakage of devices that are not counted, gate leakage, and the lower leakage of a device
whose drain sits a threshold short of a rail.

The count at tt is given in the following table, largest term first, from ``tclsh
bench/leakage/count.tcl 44.2168`` with the SIGNOFF variables set to the tt header without
mismatch and the macro's schematic cells as signoff writes them. The blocks that hold each
kind were read from the netlist.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Count
     - Off current (pA)
     - Term (nA)
     - Placed in
   * - pfet_01v8_lvt
     - 2.00/0.50
     - 48
     - 338.64
     - 16.255
     - Control logic
   * - pfet_01v8_lvt
     - 1.00/0.50
     - 66
     - 231.15
     - 15.256
     - Control logic
   * - pfet_01v8_lvt
     - 0.84/0.50
     - 55
     - 172.87
     - 9.508
     - Write drivers and amplifiers (36), control block (19)
   * - pfet_01v8_lvt
     - 1.20/0.50
     - 8
     - 252.99
     - 2.024
     - Output latches
   * - nfet_01v8_lvt
     - 0.84/0.15
     - 37
     - 0.99
     - 0.037
     - Control logic
   * - nfet_01v8
     - 0.96/0.15
     - 320
     - 0.10
     - 0.033
     - Bitcells, replica column, dummy rows, write replica
   * - nfet_01v8
     - 0.63/0.90
     - 288
     - 0.05
     - 0.015
     - Bitcells, replica column, write replica
   * - Six other kinds
     -
     - 436
     -
     - 0.010
     -
   * - Sum
     -
     - 1,258
     -
     - 43.137
     -

The count is 43.14 nA against 44.22 nA from the bench, a ratio of 0.976. The count fails
when the ratio lies outside 1/1.4 to 1.4, so a bench figure wrong by a factor of two is
caught. Of the count, 34.84 nA lies in the control block, 8.25 nA in the four column
slices and 0.04 nA in the array. These are within 5% of the 35.90 nA of the control block
(Read path and control block, section 4) and the 2.16 nA a slice on the extracted slice
(Column periphery of one bit, section 9).

The levels were compared with the operating point that the bench's log prints at tt.
Every net given a level lies within a fifth of the supply of it except nine, which sit a
threshold short of the rail (0.80 V and 0.21 V) behind a conducting nfet or pfet.

5. Cost
=======

The cost of the bench at tt is given in the following table, from one run by hand under
``/usr/bin/time -v`` with ngspice's ``rusage all`` in the log. Set-up is the wall time less
ngspice's analysis time, and the analysis holds the operating point and the transient.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - Set-up
     - 8.3
   * - Operating point, 125 iterations
     - 2.6
   * - Transient, 214 time points
     - 6.2
   * - Wall
     - 17.0

The peak resident size was 2,330 MB, and the bench takes one core for about 0.28
core-minutes at each corner. The times depend on the load of the machine, which ran other
simulations on its other cores: the whole ``signoff sim`` run of section 3 took 21.8 s,
with 13.2 s of analysis. The operating point starts with gmin stepping, because at tt the
plain Newton start failed and cost 101 of 226 iterations. KLU is chosen as the solver,
which took 31 s of CPU time against 51 s for Sparse 1.3 in a 12 ns run with the earlier
push currents of 2 uA into both nodes of each cell. The count runs
thirteen one-device decks and takes 2.6 s in all.

6. Open items
=============

The bench is not yet in the sign-off configuration, and the row stays on the pending list
until it is. The count is run by hand and is not part of the sign-off run. Only tt has been
run, on the schematic.
