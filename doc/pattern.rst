======================================
Write and read pattern test (sram16x16)
======================================

1. Design
=========

The pattern testbench drives the macro's ports (CLK, CE, WE, A0 to A5, D0 to D3) from ideal
sources and counts the wrong bits of a fixed list of seventeen accesses. The macro itself
is the schematic netlist, with no ideal element. Access k starts with a rising CLK at
1 ns + k times the corner's period, which ``bench/lib/cycle_time.tcl`` gives, and the inputs
of access k + 1 change 0.1 ns after CLK falls. The bench is ``bench/pattern/run.tcl``, a
command bench that writes its own deck, runs ngspice on one thread and prints
``errors = N``.

Before the first access the array holds a preload. The first and last rows hold the words of
section 3, and rows 1 to 14 hold the complement of row 0, so that a read of row 0 sees the
opposite data on the access devices of every other row. The cells are set by the library of the macro benches, which draws 50 uA out of each
cell's low node until 0.4 ns, more than a pull-up can give. The first runs, with 2 uA
pushed into both storage nodes, left the cells of position 3 in rows 0 and 15 in the
opposite state at fs_hot and ff_hot, and read those words back inverted; 10 uA set them
right at those corners, and the library's pull-down has since replaced both. Every
storage node of the array is therefore checked at 0.8 ns, and a run in which any node is
on the wrong side is void and fails, because its wrong bits would not be the macro's.

The following levels are counted. A level is a logic 1 above 0.8 VDD and a logic 0 below
0.2 VDD, so a level in between is always a wrong bit.

* Q0 to Q3 at the end of every access, 0.2 ns before the next rising edge of CLK. After a
  read Q must hold the word read, and after a write or a standby cycle the word of the last
  read.
* Both storage nodes of the 32 cells of rows 0 and 15 at the end of the run, 0.2 ns before
  the end of the last cycle.

This gives 68 levels of Q and 64 of the cells. The expected words are worked out from the
access list and the preload by the bench itself, and by hand in the tests.

2. Access list
==============

The access list is given in the following table. Address A[5:2] selects the row and A[1:0]
the position within each group of four columns, so bit b of the word at position k sits in
column 4b + k. The words are given in decimal (word 5 is D0 and D2 high).

.. list-table::
   :header-rows: 1

   * - Access
     - Operation
     - Address (row, position)
     - Word
     - Q after
     - Case
   * - 0
     - write
     - 63 (15, 3)
     - 4
     - 10
     - A 0 written into column 3 of row 15 (DR-5)
   * - 1
     - read
     - 3 (0, 3)
     - 5
     - 5
     - Preloaded 1 in column 3 of row 0 read right after that write (DR-5)
   * - 2
     - write
     - 60 (15, 0)
     - 10
     - 5
     -
   * - 3
     - read
     - 61 (15, 1)
     - 10
     - 10
     - Preloaded word read right after a write to the same row
   * - 4
     - write
     - 0 (0, 0)
     - 5
     - 10
     -
   * - 5
     - write
     - 61 (15, 1)
     - 5
     - 10
     -
   * - 6
     - read
     - 0 (0, 0)
     - 5
     - 5
     -
   * - 7
     - read
     - 60 (15, 0)
     - 10
     - 10
     -
   * - 8
     - read
     - 61 (15, 1)
     - 5
     - 5
     - Short high phase of CLK (DR-10, R2-3)
   * - 9
     - write
     - 2 (0, 2)
     - 10
     - 5
     - Every address bit, WE and every data bit change 0.1 ns after the short CLK falls
   * - 10
     - read
     - 2 (0, 2)
     - 10
     - 10
     - Read right after a write of the same word
   * - 11
     - write
     - 62 (15, 2)
     - 5
     - 10
     -
   * - 12
     - read
     - 62 (15, 2)
     - 5
     - 5
     -
   * - 13
     - write
     - 1 (0, 1)
     - 10
     - 5
     -
   * - 14
     - standby
     -
     -
     - 5
     - CE low for one cycle, CLK still pulsed (T2-7)
   * - 15
     - read
     - 1 (0, 1)
     - 10
     - 10
     - Read straight out of standby, CE raised 0.1 ns after the standby CLK fell
   * - 16
     - read
     - 63 (15, 3)
     - 4
     - 4
     -

Each of positions 0, 1 and 2 is written with a word in row 0 and its complement in row 15,
so every cell position of those columns is written with both polarities. Position 3 is
written in row 15 only, and its row 0 word is read as preloaded. Every write flips all four
cells of its word, and the words read in turn are complements of each other, so a read that
leaves Q unchanged shows in every bit. The two exceptions are the first write, whose bit 0
equals the bit 0 of the Q held, and the last read, which changes three bits of Q.

3. Preload
==========

The preloaded words of the first and last rows are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Position 0
     - Position 1
     - Position 2
     - Position 3
   * - 0
     - 10
     - 5
     - 5
     - 5
   * - 15
     - 5
     - 10
     - 10
     - 11

Q starts at word 10.

4. Short access
===============

Access 8 has a CLK high phase of 0.2 of the corner's. The input latches must then hold the
address, WE and data of access 8 while CLK is low, because they are open only with CLK low
and wl_en, SE, RWL and WLX low. The case is made only if ACC has risen before CLK falls and
SE rises after the inputs of access 9 have changed, and the bench fails a run in which
either does not hold. The times of the 1 ns runs of section 5, from the rising edge of CLK,
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - ACC rises (ns)
     - CLK falls (ns)
     - Inputs change (ns)
     - SE rises (ns)
   * - tt
     - 1.782
     - 4.100
     - 4.200
     - 6.361
   * - tt_cold
     - 1.765
     - 4.300
     - 4.400
     - 6.597
   * - tt_hot
     - 1.896
     - 4.100
     - 4.200
     - 6.472
   * - ss_cold
     - 2.499
     - 6.100
     - 6.200
     - 9.339
   * - ss_hot
     - 2.466
     - 5.200
     - 5.300
     - 8.195
   * - ff_cold
     - 1.296
     - 3.300
     - 3.400
     - 4.930
   * - ff_hot
     - 1.507
     - 3.400
     - 3.500
     - 5.163
   * - sf_cold
     - 1.788
     - 4.900
     - 5.000
     - 7.272
   * - sf_hot
     - 1.725
     - 4.000
     - 4.100
     - 6.072
   * - fs_cold
     - 2.277
     - 4.800
     - 4.900
     - 7.456
   * - fs_hot
     - 2.458
     - 4.800
     - 4.900
     - 7.543
   * - tt_0v8
     - 4.168
     - 10.000
     - 10.100
     - 15.792

5. Results
==========

The wrong bits at every corner are given in the following table. The column at 0.25 ns is
the sign-off run ``signoff run signoff/sram16x16.toml -j 8`` of the macro on schematics
(the schematic item of the pattern row), with the cells set by the library's pull-down
currents. The column at 1 ns is the first series of runs, each by hand in a folder of its
own with the header and cell files as the sign-off run writes them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors at 1 ns
     - Errors at 0.25 ns
   * - tt
     - 0
     - 0
   * - tt_cold
     - 0
     - 0
   * - tt_hot
     - 0
     - 0
   * - ss_cold
     - 0
     - 0
   * - ss_hot
     - 0
     - 0
   * - ff_cold
     - 0
     - 0
   * - ff_hot
     - 0
     - 0
   * - sf_cold
     - 4
     - 0
   * - sf_hot
     - 0
     - 0
   * - fs_cold
     - 0
     - 0
   * - fs_hot
     - 0
     - 0
   * - tt_0v8
     - 0
     - 0

On the schematic no corner gives a wrong bit at the bench's step. The four wrong levels at
sf_cold and 1 ns (Q0 to Q3 after access 16) are the simulator's (section 6).

6. Step and cost
================

No edge is timed in this bench, only levels, and ngspice takes smaller steps where its
truncation error needs them, so the step of the deck (which caps the internal step) sets
the cost. The first series of twelve runs was made at a step of 1 ns and checked at 50 ps
at tt and ss_cold, where the errors were the same. A third run at 50 ps at sf_cold then gave
no error where the 1 ns run had four. At 1 ns access 16 returned word 11 (the complement of
the 4 stored, which the cells still held at the end), and in a run before the cells were set
with 10 uA access 15 returned word 0. These wrong bits are therefore the simulator's and not
the macro's, and the bench's step is 0.25 ns, which gave no error at sf_cold. The runs are
compared in the following table. The set-up is the run's wall time less ngspice's transient
analysis time, and the memory is the run's maximum resident set (``/usr/bin/time -v``). The
runs marked 2 uA were made before the cells were set with 10 uA; their preload took, since
every preloaded word was read back right.

.. list-table::
   :header-rows: 1

   * - Run
     - Errors
     - Time points
     - Wall time (s)
     - Set-up (s)
     - Peak memory (GB)
   * - pattern tt 1 ns
     - 0
     - 1251
     - 207.1
     - 39.2
     - 2.27
   * - pattern tt 50 ps (2 uA)
     - 0
     -
     - 906.5
     -
     - 2.27
   * - pattern tt 0.25 ns
     - 0
     - 2492
     - 254.1
     - 23.0
     - 2.28
   * - pattern ss_cold 1 ns
     - 0
     - 1515
     - 213.4
     - 36.2
     - 2.28
   * - pattern ss_cold 50 ps (2 uA)
     - 0
     - 17860
     - 1408.6
     - 41.4
     - 2.28
   * - pattern ss_cold 0.25 ns
     - 0
     - 3973
     - 358.4
     - 23.1
     - 2.28
   * - pattern sf_cold 1 ns
     - 4
     - 1380
     - 203.5
     - 21.8
     - 2.27
   * - pattern sf_cold 50 ps
     - 0
     - 13780
     - 1038.7
     - 27.8
     - 2.32
   * - pattern sf_cold 0.25 ns
     - 0
     - 3173
     - 334.7
     - 14.6
     - 2.28
   * - pattern tt_0v8 1 ns
     - 0
     - 1766
     - 229.3
     - 13.8
     - 2.28
   * - pattern tt_0v8 0.25 ns
     - 0
     - 5230
     - 408.3
     - 15.9
     - 2.29

The set-up of 10 to 60 s varies with the load of the machine, because it includes the
parse, the operating point and the measures. The twelve runs at 1 ns took 39.5
core-minutes. At 0.25 ns the four runs took 1.23 (tt) to 1.78 (tt_0v8) times their 1 ns
runs, 22.6 core-minutes in all, which puts the twelve runs at about 65 core-minutes, inside
the 40 to 80 core-minutes budgeted. Every run holds
about 2.3 GB, so eight parallel runs need about 18 GB.

7. Planted bug
==============

A copy of the bench in a folder of its own had the expected bit 2 of Q after access 12
inverted by a patch marked as a deliberate test bug. Its report on the log of the run
pattern tt_0v8 1 ns gave ``errors = 1``, naming ``q2_access12``, where the bench itself
gives 0 on the same log. That run was made once and is not a committed test; the judging
of levels is held by ``tests/pattern.test`` on the cases in ``tests/cases/pattern``.

A planted case in the design itself, the dummy row drawn of ordinary bitcells on the main
bitlines (DR-5), is run by ``tclsh study/dummy_row_check.tcl -jobs 3`` on a copy: the bench
counts 57 to 61 wrong bits at each of its twelve corners (Macro on schematics, section 7).

8. Open items
=============

The following items are open.

* The cause of the wrong reads at sf_cold and a 1 ns step has not been traced. A deck of
  the standby case alone (a write, standby, a read and a read) read right at sf_cold at
  both 1 ns and 50 ps.
* With the drawn row periphery and cells extracted, a read of a new row fails at ss_cold,
  sf_cold and tt_0v8, because the predecoded lines are not up when WLEN rises.
* The bench has been run on the schematic netlist only, because the macro is not laid out.
