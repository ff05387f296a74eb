==========================================
Macro on schematics (sram16x16)
==========================================

1. Design
=========

The macro is a single-port SRAM of 64 words by 4 bits: 16 rows by 16 columns of the 6T
bitcell, a 4:1 column mux in each of the four column slices, the row periphery of sixteen
wordline drivers, and the control block, which holds the replica column, the two dummy
rows and the write replica. Bit b of the word at column position k (A[1:0]) sits in array
column 4b + k, and A[5:2] selects the row. The macro's layout is not drawn yet, so every
figure in this document comes from the schematic, with every cell on its own schematic and
no wiring capacitance.

The sheet ``schematic/sram16x16.sch`` and its symbol are typed out by
``schematic/macro_write.tcl`` from the array's shape in ``layout/params/macro.tcl``, and
every build checks that the committed files are the writer's output. The replica column's
r, n and h stay in ``layout/params/control.tcl``, which the control block's writer reads.

The ports are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Rising edge starts an access
   * - CE
     - input
     - High for an access, low holds the macro in standby
   * - WE
     - input
     - High for a write, low for a read
   * - A0 to A5
     - input
     - A[5:2] row, A[1:0] column of each group of four
   * - D0 to D3
     - input
     - Write data
   * - Q0 to Q3
     - output
     - Read data, changed only by a read
   * - VDD, VSS
     - supply
     - 1.0 V nominal, 0.8 V functional

SE, RBL and the bitlines are nets of the top sheet, and the data lines are DL and DLB of
each slice, so the benches probe them by name.

2. Testbenches
==============

The macro benches are command benches of the cell sram16x16. Each is a Tcl driver that
reads the corner from the sign-off command, writes its own deck into the run folder with the
command's model header and netlist, runs it on one ngspice thread with the project's start-up
file, and prints its figures. The shared procedures are in ``bench/lib/macro.tcl``.

The figures of this datasheet were taken with A, WE, CE and D changing 0.1 ns after CLK
falls and held through the next high phase of CLK, at the cycle of the following table. The
phases are those of the report Replica ratio of the read path, which writes them into
``bench/lib/cycle_time.tcl``.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK high (ns)
     - CLK low (ns)
     - Cycle (ns)
   * - tt
     - 20.5
     - 9.0
     - 29.5
   * - tt_cold
     - 21.5
     - 10.5
     - 32.0
   * - tt_hot
     - 20.5
     - 8.5
     - 29.0
   * - ss_cold
     - 30.5
     - 21.0
     - 51.5
   * - ss_hot
     - 26.0
     - 15.0
     - 41.0
   * - ff_cold
     - 16.5
     - 6.5
     - 23.0
   * - ff_hot
     - 17.0
     - 7.0
     - 24.0
   * - sf_cold
     - 24.5
     - 15.0
     - 39.5
   * - sf_hot
     - 20.0
     - 8.5
     - 28.5
   * - fs_cold
     - 24.0
     - 12.5
     - 36.5
   * - fs_hot
     - 24.0
     - 11.5
     - 35.5
   * - tt_0v8
     - 50.0
     - 20.0
     - 70.0

An address given later in the low phase reads a new row wrong at cold corners.

The array is preloaded without a write. A current of 50 uA is drawn out of the low node of
every cell, the control block's dummy, load and write-replica cells included, until
0.4 ns, which is more than any pull-up can give, so the operating point has one solution.
An .ic on the 650 storage nodes was tried first: it cost 60 to 165 s of matrix loads in the
operating point, against under 20 s for a whole read with the currents. With 2 uA pushed
into both nodes of each cell, 154 cells settled the wrong way at ff_hot. Every read and
leakage run therefore checks the operating point in its log and fails unless every cell of
the array starts in its stored state.

The benches are given in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Method
   * - read
     - split_mv, dl_split_mv, access_ns, energy_pj
     - One read of address 63 (row 15, column 3 of each group), word 0101, Q starting at
       1010. The other cells of the read columns hold the opposite bit, so that their access
       devices leak onto the bitline that must stay high, and the rest hold a checkerboard.
       split_mv is the least over the four bits of the bitline differential at SE (0.5 VDD),
       signed so that the read's own sense is positive, and dl_split_mv the same at the
       amplifiers' inputs. access_ns runs from CLK to the last Q bit, each at 0.5 VDD, and
       energy_pj is VDD times the supply's charge over the cycle. A mismatch sample stops
       once every amplifier output has passed 0.9 VDD, and prints only the splits. CLK
       and the other inputs come from ideal sources with 50 ps edges, and Q is unloaded.
   * - leakage
     - standby_na
     - Supply current with CE and CLK low and a checkerboard stored (Standby leakage)
   * - pattern
     - errors
     - Writes and reads through the ports (Pattern test)

3. Read on the schematic
========================

The nominal read at each corner is given in the following table, from the sign-off run
``signoff run signoff/sram16x16.toml -j 8`` of this build (the spec item of each row
that holds the schematic). Times are from CLK rising, each at 0.5 VDD. The amplifier's
time is the last of the four outputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split (mV)
     - Data-line split (mV)
     - Access (ns)
     - Energy (pJ)
     - wl_en (ns)
     - RWL (ns)
     - WL (ns)
     - DET (ns)
     - SE (ns)
     - Amplifier (ns)
   * - tt
     - 260.8
     - 183.7
     - 7.31
     - 2.16
     - 0.86
     - 2.70
     - 4.73
     - 5.53
     - 6.16
     - 6.98
   * - tt_cold
     - 286.8
     - 200.2
     - 7.54
     - 1.93
     - 0.85
     - 2.63
     - 4.72
     - 5.73
     - 6.38
     - 7.20
   * - tt_hot
     - 248.6
     - 175.0
     - 7.33
     - 2.82
     - 0.89
     - 2.86
     - 4.83
     - 5.55
     - 6.19
     - 7.02
   * - ss_cold
     - 298.3
     - 193.9
     - 10.65
     - 1.83
     - 1.22
     - 3.66
     - 6.74
     - 7.95
     - 9.00
     - 10.11
   * - ss_hot
     - 239.2
     - 168.5
     - 9.31
     - 2.43
     - 1.20
     - 3.65
     - 6.25
     - 7.00
     - 7.86
     - 8.90
   * - ff_cold
     - 283.6
     - 202.2
     - 5.70
     - 2.05
     - 0.62
     - 2.01
     - 3.56
     - 4.36
     - 4.82
     - 5.46
   * - ff_hot
     - 254.3
     - 175.8
     - 5.94
     - 3.85
     - 0.69
     - 2.31
     - 3.84
     - 4.54
     - 5.02
     - 5.71
   * - sf_cold
     - 373.2
     - 177.6
     - 8.51
     - 1.70
     - 0.79
     - 2.82
     - 5.40
     - 6.21
     - 7.16
     - 8.05
   * - sf_hot
     - 291.2
     - 183.9
     - 6.93
     - 2.27
     - 0.81
     - 2.65
     - 4.58
     - 5.26
     - 5.86
     - 6.64
   * - fs_cold
     - 234.9
     - 187.2
     - 8.56
     - 2.18
     - 1.13
     - 3.23
     - 5.54
     - 6.47
     - 7.23
     - 8.19
   * - fs_hot
     - 161.5
     - 107.6
     - 8.65
     - 5.90
     - 1.14
     - 3.61
     - 5.90
     - 6.53
     - 7.28
     - 8.28

Every corner meets the bl_diff row. The least split, 161.5 mV, is at fs_hot, the corner
that the read-path study named, and the larger of the two ff corners, 283.6 mV at ff_cold, is under the
300 mV of the stretch row (on the bench of one bit with extracted cells it was 325 mV).
Access is 7.31 ns at tt and 10.65 ns at ss_cold, against 10 ns and the 20 ns stretch row.
The bench of one bit gave 9.79 ns at tt with its extracted slices and row periphery, so
about 2.5 ns of that figure is wiring that the schematic lacks.

The energy of a read at tt is 2.16 pJ, over the 2 pJ of the stretch row, which is missed.
The wordline falls about 2.5 ns after SE (8.6 ns from CLK at tt, in a run by hand of the
macro deck of section 8 with the wordline's fall measured as well), so every column's low
bitline runs down to ground before the precharge returns, and those sixteen bitlines take
0.23 pJ of it. At the hot corners the supply's leakage
over the long cycle adds to the read, most at fs_hot (5.90 pJ over a 35.5 ns cycle).

The data-line split at the amplifiers is 70% of the bitline split at tt and 48% at sf_cold,
because the data lines follow the bitlines through the mux with a lag. It is the figure in
which a weak mux shows (T3-5).

4. Mismatch
===========

A mismatch sample is one read with the kit's mismatch on and seed s for sample s. The
splits of the 50 samples at tt (bl_diff_mc) and at fs_hot (bl_diff_mc_worst) are given in
the following table, from the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least split (mV)
     - Mean (mV)
     - Sigma (mV)
     - Least data-line split (mV)
     - Mean data-line split (mV)
   * - tt
     - 209.8
     - 252.8
     - 23.9
     - 143.4
     - 178.4
   * - fs_hot
     - 121.1
     - 158.0
     - 15.7
     - 75.8
     - 105.9

Both rows are met on the schematic. At fs_hot the least of 50 lies 2.3 sigma under the
mean, and it is sample 38, whose data-line split, 75.8 mV, is also the least. The read-path study's bench of one bit, with extracted cells, gave 116.7 mV there
with the same seed numbers (Read path and control block, section 5).

5. Replica cut 30% short
========================

The fault replica_short cuts r from 16 to 11 in ``layout/params/control.tcl``, and the
replica column's schematic is typed out again from it (``tests/faults/replica_short.patch``).
Until the macro is laid out the layout item of bl_diff_mc_worst fails in every run, so the
fault is judged on the row's schematic item. In the sign-off run above, its 50 samples at
fs_hot gave a least split of 103.8 mV (mean 136.6 mV, sigma 13.2 mV), against 121.1 mV
without the cut, and the row was met, so the fault is uncaught on the schematic and stays
in ``signoff/pending``.

The cut lowers the least by 14%, where on the bench of one bit with extracted cells it
lowered it by 29% (116.7 to 83.0 mV). Without wiring, C_rbl is 20.5 fF at tt and a bitline
14.8 fF (report Read bench figures against second simulations), against 31.7 and 67.7 fF extracted, so the replica's discharge is a
smaller share of t_SE - t_WL and the gate copy's fixed time a larger one. The fault is to
be judged again on the extracted macro. The design is not changed to catch it on the
schematic, because the gate copy is set for the extracted cells.

6. Mux pfet at half width
=========================

The fault mux_pfet_halved draws the column mux pfet XMP at 0.75/0.50 for 1.50/0.50 in the
column's parameter file, and the mux schematic is typed out again from it
(``tests/faults/mux_pfet_halved.patch``, T3-5). The read bench was run on the faulted macro
schematic at the eleven 1.0 V corners without mismatch, with ``signoff sim
signoff/sram16x16.toml read --schematic --samples 0 -j 3`` in a copy of this build with the
patch applied. Its splits at SE are given in the following table beside those of section 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split (mV)
     - Split, halved (mV)
     - Data-line split (mV)
     - Data-line split, halved (mV)
   * - tt
     - 260.8
     - 339.4
     - 183.7
     - 204.2
   * - tt_cold
     - 286.8
     - 373.6
     - 200.2
     - 219.9
   * - tt_hot
     - 248.6
     - 320.1
     - 175.0
     - 190.7
   * - ss_cold
     - 298.3
     - 385.5
     - 193.9
     - 202.2
   * - ss_hot
     - 239.2
     - 308.5
     - 168.5
     - 184.4
   * - ff_cold
     - 283.6
     - 370.9
     - 202.2
     - 228.2
   * - ff_hot
     - 254.3
     - 327.4
     - 175.8
     - 187.2
   * - sf_cold
     - 373.2
     - 478.6
     - 177.6
     - 176.2
   * - sf_hot
     - 291.2
     - 388.5
     - 183.9
     - 202.3
   * - fs_cold
     - 234.9
     - 297.2
     - 187.2
     - 211.3
   * - fs_hot
     - 161.5
     - 203.3
     - 107.6
     - 111.2

T3-5 expected the narrower pfet to lower the split at the amplifiers, and it does not. The
bitline split rises by 26 to 33% at every corner, and the data-line split rises by 3 to
13% at ten corners and falls by 0.8% at sf_cold. SE comes at the same time (6.16 ns from
CLK at tt in both), so the cell discharges a smaller load over the same time. Copies of the
two tt decks, run with the bitlines and data lines of bit 0 written out, show that the low
bitline falls 326 mV from 5.46 ns, just before the wordline rises, to 7.16 ns, just before
SE, with the fault, against 257 mV without it (1.27 times), while the data line follows at
0.60 of the bitline's split against 0.70: through the narrower pfet the bitline carries
less of the data line's capacitance.

So no row with a least can see the fault. The stretch row bl_diff_ff, at most 300 mV at
ff_cold and ff_hot, does: 370.9 mV at ff_cold with the fault against 283.6 mV without.
A second fault entry, the same patch with ``fails = "spec:bl_diff_ff/schematic"``, was
tried in a sign-off run at ``-j 6`` of this build. Its run in the faulted copy ended with
"the check judged nothing". The sign-off command's help says that a stretch row gates
nothing, so the entry could not catch the fault, and it was not kept. The fault stays
judged on slice_read, uncaught, and is listed with these figures in ``signoff/pending``.

7. Dummy row of ordinary cells
==============================

The dummy row that carries RWL is sixteen bitcell_dummy cells without bitline contacts
(DR-5). The pattern bench holds the reads that a dummy row on the main bitlines would spoil,
and ``tclsh study/dummy_row_check.tcl -jobs 3`` shows that it sees them (report Pattern bench
on a dummy row of ordinary cells). The study applies the planted case
``tests/faults/dummy_row_contacts.patch`` to a copy of this build: the dummy row becomes
sixteen ordinary bitcells, one on each column's bitlines with its gate on RWL, each set to 0
before the first access. The control block's and the macro's schematics are typed out
again, and the pattern bench is run on the macro schematic at its twelve corners.

The bench counts 61 wrong bits at ten corners, 57 at fs_hot and 59 at tt_0v8, against 0 on
the design. At tt these are 31 Q bits that read 0 where 1 was stored, which is every read
of a 1. There are also 15 cells of rows 0 and 15 that held 1 and were flipped to 0, with
both nodes of each counted. When RWL fires, each column's second open cell pulls BL down
beside the cell being read.

The case is not a ``[[fault]]`` entry, because its twelve pattern runs would add about 65
core-minutes to the 153 of the sign-off run, past the 200 of the budget. The study is run
outside CI, and ``tests/dummy_row_check.test`` holds its counting.

8. Cross-checks
===============

Each figure of the read bench is compared at tt with a second simulation or a hand sum
(``tclsh study/macro_check.tcl``, report Read bench figures against second simulations).
The read bench's deck is run once, and then the following.

* A column copy, slice 0 and the 64 cells of its columns with every input copied from the
  macro run's waveforms, gives the split at SE and the time from SE to Q.
* The macro without its array gives the time from CLK to SE, so that access is checked as
  the sum of two stages measured apart.
* The imaginary part of each switched net's admittance at 1 MHz in the idle macro, times
  the net's swing in the read and VDD, summed over 37 nets (the sixteen bitline pairs, the
  data lines, WL15, PRE, SE, LE, ACC, WLEN, RBL, RWL, WLX, wl_en, SEL3, SELB3 and the
  amplifiers' outputs), gives the energy by hand.

The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Read bench
     - Second simulation
     - Ratio
     - Bounds
   * - split_mv
     - 260.8
     - 260.7
     - 0.999
     - 0.9 to 1.1
   * - access_ns
     - 7.308
     - 7.303 (6.158 + 1.144)
     - 0.999
     - 0.9 to 1.1
   * - energy_pj
     - 2.157
     - 1.327
     - 0.615
     - 0.6 to 1.2

The energy's bounds are wide, because the hand sum leaves out the control block's inner
nets, the amplifiers' own nodes and the leakage over the cycle, so it falls short of the
whole. They still catch a factor of two either way. The largest terms of the hand sum are
PRE (390 fF, 0.40 pJ), SE (97 fF, 0.10 pJ) and the sixteen bitline pairs (0.29 pJ). The
standby current is checked against the off currents counted from the netlist (Standby
leakage, 44.2 nA against 43.1 nA). The split is also compared with the hand value of the
read-path study at tt, C_rbl (VDD - V_trip) / (n I_replica) times the slope I_cell / C_bl
of the extracted cells, 209 mV (report Replica ratio of the read path, section Split at
SE). The macro's 260.8 mV is 1.25 times it. The hand value is taken on the study's
extracted cells, which the schematic lacks, and it leaves out the detector's lag, so it is
a check of the figure's size and sense only.

9. Cost
=======

The set-up, run time and peak memory of each macro bench are given in the following table
(``tclsh study/macro_cost.tcl``, report Cost of the macro benches), each deck of the sign-off
runs run again alone on one thread. The analysis includes the operating point.

.. list-table::
   :header-rows: 1

   * - Run
     - Set-up (s)
     - Analysis (s)
     - Total (s)
     - Peak memory (MB)
   * - read, nominal, tt
     - 6.2
     - 58.8
     - 65.1
     - 2323
   * - read, nominal, ss_cold
     - 5.9
     - 68.0
     - 73.9
     - 2324
   * - read, mismatch sample, tt
     - 6.3
     - 17.1
     - 23.4
     - 2323
   * - read, mismatch sample, fs_hot
     - 5.9
     - 19.7
     - 25.5
     - 2323
   * - pattern, tt
     - 5.5
     - 199.2
     - 204.7
     - 2333
   * - pattern, ss_cold
     - 5.7
     - 312.4
     - 318.1
     - 2339
   * - pattern, tt_0v8
     - 5.3
     - 290.6
     - 296.0
     - 2344
   * - leakage, tt
     - 5.8
     - 9.1
     - 15.0
     - 2330

A mismatch read sample takes 23.4 s at tt, under the 30 s aimed at, and holds 2.32 GB,
over the 2 GB aimed at. Eight parallel runs need about 19 GB. The memory is held by the
macro's 3,540 devices once they are set up, and not by the analysis. Three probe runs were
made with ngspice -b under /usr/bin/time, two on copies of the tt read deck of this build
and one on its model header alone:

* the deck with its run and measure lines taken out, so that the circuit is parsed and
  set up and nothing is simulated: 2.37 GB in 12 s;
* the deck stopped at 1 ns: 2.38 GB;
* the model header with three devices in place of the macro: 24 MB.

That is about 0.67 MB a device in the kit's binned models. Fewer saved nets, a coarser step
or a shorter window act on the waveforms alone, which hold 33 saved nets over a few hundred
time points, so they cannot bring a sample under 2 GB. The aim stays missed, with this
figure.

The whole sign-off run, ``signoff run signoff/sram16x16.toml -j 8`` on this build, took
35.5 minutes of wall time and 153 core-minutes (user and system time of the run and its
simulations), under the 200 core-minutes of the budget. The spec check took 16.6 minutes
and the faults 18.9, most of it replica_short, whose 50 samples the sign-off command runs
on one core.

The same run with ``-j 2``, ``/usr/bin/time -v signoff run signoff/sram16x16.toml -j 2`` on
this build, took 99.9 minutes of wall time and 173 core-minutes, with the same figures. The
spec check took 71.5 minutes and the faults 28.3. The machine ran two to six other
simulations beside it for most of that time (the runs of sections 6 and 7 and a sign-off
run at ``-j 6``), which is the likeliest cause of its 13% more core-minutes than the
``-j 8`` run. Both are inside the 200 core-minutes of the budget, and the wall time is
inside the 100 minutes at ``-j 2`` that the plan of record gives (its section 5.1,
Simulation cost and memory).

10. Open items
==============

The following items are open. Each of the first four has its row in ``signoff/pending``.

* The macro is not laid out, so every row of the macro fails on its layout item, and the
  figures above hold the schematic only.
* The fault replica_short is uncaught on the schematic (section 5).
* The fault mux_pfet_halved raises the splits instead of lowering them, so no row with a
  least sees it, and the stretch row that does gates nothing (section 6).
* The read energy misses the 2 pJ stretch row (section 3).
* A mismatch sample holds 2.32 GB against the 2 GB aimed at, and the levers that the
  budget allows act on the waveforms alone (section 9).
* The dummy row of ordinary cells is run outside CI, by a study (section 7).
