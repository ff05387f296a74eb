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
file, and prints its figures. Each corner runs at its own cycle from the table of the
read-path study (``bench/lib/cycle_time.tcl``), with the inputs of an access changing 0.1 ns
after CLK falls. The shared procedures are in ``bench/lib/macro.tcl``.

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
       once every amplifier output has passed 0.9 VDD, and prints only the splits.
   * - leakage
     - standby_na
     - Supply current with CE and CLK low and a checkerboard stored (Standby leakage)
   * - pattern
     - errors
     - Writes and reads through the ports (Pattern test)
