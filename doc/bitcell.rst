==================
6T bitcell (sram16x16)
==================

1. Design
=========

The bitcell is a 6T cell drawn under the kit's ordinary logic rules with nfet_01v8 and
pfet_01v8, so that its standby leakage stays low. The device sizes are given in the
following table. They live in ``layout/params/bitcell.tcl``, which the layout generator
reads, and the build fails when the drawn schematic carries other sizes (section 4).

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W / L (um)
   * - XPD1, XPD2
     - Pull-down of Q, of QB
     - 0.64 / 0.15
   * - XPG1, XPG2
     - Access device to BL, to BLB
     - 0.42 / 0.45
   * - XPU1, XPU2
     - Pull-up of Q, of QB
     - 0.42 / 0.50

The access devices have a long channel because a nfet_01v8 at L = 0.15 um carries no more
current than one at 0.30 um in this kit and has about twice its threshold spread. At
0.42/0.45 the read current of 100 cells at tt has a sigma of 9.6% against 29% at 0.42/0.15
(plain netlists, design review T2-2 and T2-5), which the split budget of the replica read
path needs. The pull-ups are lengthened with them, so that the cell still writes at the fs
corners against the weaker access device.

The cell has the wells in the middle and the nfets on both sides. The two halves are mirror
images about the vertical centre line, except that the two gate contacts of the
cross-coupling sit at different heights, so that the Q and QB bands of local interconnect
pass each other without a crossing. The bitlines run vertically on metal 1, and so do the
VDD and VSS lines of each half. The wordline is a poly line at the bottom edge, strapped to
a metal 2 rail through a contact on each side. VDD and VSS also have metal 2 rails at the
top edge.

The cell holds no taps. A tap strap, 1.70 um high, carries a substrate tap under each nfet
column and a well tap across the pfets, and abuts the supply edge of a cell on either side.
Its taps keep 0.65 um from both edges, so that their implants and those of the abutting
cells leave no piece under the implant width of the KLayout deck.

The layout figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell pitch (width x height)
     - 4.86 um x 1.88 um (9.14 um²)
   * - Strap height
     - 1.70 um
   * - Tiling
     - Rows mirrored in Y (shared BL edge or supply edge), columns mirrored in X

The longer access gate raises the cell by 0.38 um over the first cell (4.86 um x 1.50 um),
and the width is unchanged.

2. Ports
========

The ports of the cell and of its sign-off frames are listed in the following table. The
storage nodes Q and QB are labelled on local interconnect inside the cell, and the benches
force them by their hierarchical names (``x1.Q`` and ``x1.QB`` in bitcell_frame).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - BL, BLB
     - metal 1
     - Bitlines
   * - WL
     - metal 2
     - Wordline
   * - VDD
     - metal 1, metal 2
     - Supply and n-well
   * - VSS
     - metal 1, metal 2
     - Ground and substrate

A lone bitcell fails the tap rule, so the cell is signed off in frames. The cell
bitcell_frame holds one bitcell with the strap on its supply edge, and bitcell_array2x2
holds two rows mirrored about their shared BL edge and two columns mirrored in X, with a
strap at each supply edge. Both are clean in Magic's full rules and the kit's KLayout
deck, and both match their schematics in LVS (the sign-off run of section 3).

3. Results
==========

The figures come from ``signoff run signoff/sram16x16.toml -j 8`` on the extracted
bitcell_frame, parasitic capacitance included. The following table gives each figure at
every 1.0 V corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM (mV)
     - Hold SNM (mV)
     - Write trip (mV)
   * - tt
     - 193.5
     - 388.0
     - 328.5
   * - tt_cold
     - 181.0
     - 380.4
     - 353.5
   * - tt_hot
     - 210.0
     - 399.8
     - 301.6
   * - ss_cold
     - 187.0
     - 393.5
     - 334.5
   * - ss_hot
     - 216.2
     - 410.4
     - 279.6
   * - ff_cold
     - 174.6
     - 361.1
     - 371.5
   * - ff_hot
     - 200.4
     - 384.0
     - 323.6
   * - sf_cold
     - 161.6
     - 303.6
     - 446.2
   * - sf_hot
     - 187.5
     - 327.0
     - 381.6
   * - fs_cold
     - 214.7
     - 449.9
     - 266.5
   * - fs_hot
     - 231.9
     - 432.8
     - 231.6

The worst figures against their limits are summarised in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - snm (read SNM)
     - at least 60 mV
     - 161.6 mV
     - sf_cold
   * - Hold SNM (no row)
     - none
     - 303.6 mV
     - sf_cold
   * - write_trip (own row)
     - at least 100 mV
     - 231.6 mV
     - fs_hot

The read SNM is lowest at sf (fast nfet and slow pfet in this kit), and the write trip is
lowest at fs (slow nfet and fast pfet), where the access device is weakest against the
pull-up that holds the node high. The plain-netlist runs of the plan predicted about 162 mV
of read SNM at sf_cold and 232 mV of write trip at fs_hot for these sizes, and the extracted
frame gives 161.6 mV and 231.6 mV. Against the first cell (access 0.42/0.15, pull-up
0.42/0.30), the worst read SNM rose from 143.1 mV and the worst write trip from 144.6 mV.

4. Size range of the generator
==============================

The generator ``layout/lib/bitcell.tcl`` declares the sizes that it draws, and refuses
any other size with an error that names the device and the limit (``bitcell::check``,
called by the floorplan). The declared range is given in the following table.

.. list-table::
   :header-rows: 1

   * - Devices
     - W (um)
     - L (um)
   * - XPD1, XPD2
     - 0.42 to 1.30
     - 0.15 to 1.00
   * - XPG1, XPG2
     - 0.42 to 0.84
     - 0.15 to 1.00
   * - XPU1, XPU2
     - 0.42 to 0.84
     - 0.15 to 1.00

Every size must lie on the 5 nm grid. XPG1 and XPG2 must have one width, and so must XPU1
and XPU2, because the mirrored halves share one horizontal plan. No access device may be
wider than its own pull-down. The two pull-downs may differ in width, and every length may
differ between the halves.

The first generator drew a 10 nm wide joint between the pull-up gate and its contact pad,
which broke into a poly.1a error at a pull-up length of 0.15 um (design review T2-3), and
it drew the wordline's metal 1 pad at fixed heights, which a longer access gate left short
of its contact. The pad of each gate contact now spans the whole height of the gate stub
that runs into it, the wordline pad reaches both its via and its contact, every centre of
the floorplan is rounded up to the grid, and the pull-up diffusion keeps the contact
spacing from the wordline contact beside it.

Each file ``layout/params/bitcell_EDGE.tcl`` gives the sizes of one edge. The build draws
a frame and a 2x2 tile from it (bitcell_frame_EDGE and bitcell_array2x2_EDGE), and
``schematic/resize.tcl`` writes their netlists from the drawn schematic's netlist with
the sizes of the same file. The same script checks the drawn schematic against
``layout/params/bitcell.tcl`` in every build. The edges in the sign-off configuration are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Edge
     - Sizes
     - Cell pitch (um)
   * - least
     - Every device at 0.42/0.15
     - 4.86 x 1.50
   * - greatest
     - XPD at 1.30/1.00, XPG and XPU at 0.84/1.00
     - 6.97 x 2.93
   * - skewed
     - XPD1 1.30/0.15 and XPD2 0.42/1.00, XPG1 0.42/1.00 and XPG2 0.42/0.15, XPU1 0.84/0.15 and XPU2 0.84/1.00
     - 6.97 x 2.93
   * - wide_pullup
     - XPU at 0.84/0.15, the others at 0.42/0.15
     - 5.39 x 1.50

All eight cells pass drc, lvs and pex in the sign-off run of section 3. Beyond these, the
range was swept once outside CI by ``tclsh study/bitcell_range.tcl 150 23``. It builds every
symmetric corner of the range that the check accepts (48 size sets) and 150 random sets
whose halves differ in pull-down width and in every length (seed 23, a third of the values
at each limit), and runs the sign-off's drc and lvs on a frame and a tile of each. All 396
cells passed both. A first sweep in the same way (seed 7, the 48 corners and 60 random
sets), run before the last two of the changes above, failed at the 8 corners with a wide
pull-up over a narrow pull-down (licon.9 in Magic) and in 12 of the 60 random sets (LVS
opens where contacts were drawn off the grid).

The size check and the netlist writer have short tests in ``tests/sizes.test``: one grid
step past each limit of each device kind in both directions, off-grid, unequal and
too-wide sizes, missing and garbled sizes and files, the floorplan's pick of the greater
half with the greater size on either side, and a netlist that differs from its parameters.

5. Benches
==========

Both benches are xschem testbenches netlisted into plain ngspice decks, with their figures
computed by Tcl post scripts on the curves that the decks write.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - snm
     - Four frames. In two, WL, BL and BLB are at VDD (read), and in two, WL is at 0 (hold). In each pair Q is forced in one and QB in the other, swept from 0 to VDD in 1 mV steps. The largest square in each lobe of the butterfly is found by the 45-degree rotation, and the smaller lobe is reported.
     - read_snm_mv, hold_snm_mv
   * - write
     - Two frames, one storing Q = 1 and one storing QB = 1, with WL and the other bitline at VDD. The bitline of the high node is swept from VDD to 0 in 1 mV steps, and the level at which the node falls through VDD/2 is taken. The lower of the two sides is reported.
     - write_trip_mv

Note that the write sweep crosses a bifurcation, so at some points of some corners ngspice
reaches the operating point only by its transient fallback. Sign-off prints a note for
this. The curve is monotonic on both sides of the flip at every corner.

The cost of each bench at tt, run alone on this machine (8 cores) from its sign-off
folder, is given in the following table, with the whole sign-off run (eight cells, three
faults).

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Peak memory
   * - snm deck, extracted frame
     - 0.38 s
     - 46 MB
   * - snm post script
     - 0.07 s
     - 6 MB
   * - write deck, extracted frame
     - 0.31 s
     - 34 MB
   * - write post script
     - 0.02 s
     - 6 MB
   * - Whole sign-off run, ``-j 8``
     - 14.2 s
     - 
   * - Whole sign-off run, ``-j 2``
     - 41.8 s
     - 
   * - Unit tests, ``tclsh tests/all.tcl``, with the sense amplifier's tests
     - 35.9 s
     -

The sense amplifier's offset bench and its faults lengthen the whole run. With the cells,
benches and faults of ``doc/sense_amp.rst`` added, one offset sample of the extracted
amplifier takes 2.6 s and 52 MB, and the whole sign-off run takes 145 s with ``-j 8`` and
231 s with ``-j 2``.

6. Faults
=========

The fault pulldown_halved that the specification names draws XPD1 at 0.64/0.50 in the
schematic and in the generator's parameters, so the faulted copy stays clean in DRC and
LVS. Two more realisations of half drive are faults of the configuration too, so that
every sign-off run measures them. The drive ratios below come from
``tclsh study/pulldown_drive.tcl`` at tt, 27 C and Vgs = 1.0 V on plain device instances,
and the transient column is the second simulation that checks them (the inverse ratio of
the times that the device takes to discharge 100 fF from 1.0 V to 0.9 V). The worst read
SNM comes from the faults of the sign-off run of section 3, on the extracted frame.

.. list-table::
   :header-rows: 1

   * - Fault
     - Device and size
     - Drive at Vds 1.0 V
     - At 0.1 V
     - Transient
     - Worst read SNM
   * - pulldown_halved
     - XPD1 0.64/0.50
     - 0.471
     - 0.488
     - 0.475
     - 137.5 mV at sf_hot
   * - pulldown_halved_other
     - XPD2 0.64/0.50
     - 0.471
     - 0.488
     - 0.475
     - 137.5 mV at sf_hot
   * - pulldown_halved_narrow
     - XPD1 0.42/0.35
     - 0.478
     - 0.459
     - 0.491
     - 143.1 mV at sf_hot

The read SNM under the first and third faults at every corner is given in the following
table. The second fault gives the same figures as the first, because the bench reports the
smaller lobe and the frames are symmetric.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sound (mV)
     - XPD1 0.64/0.50 (mV)
     - XPD1 0.42/0.35 (mV)
   * - tt
     - 193.5
     - 192.8
     - 187.7
   * - tt_cold
     - 181.0
     - 176.6
     - 172.2
   * - tt_hot
     - 210.0
     - 198.7
     - 200.1
   * - ss_cold
     - 187.0
     - 179.5
     - 178.2
   * - ss_hot
     - 216.2
     - 214.2
     - 208.4
   * - ff_cold
     - 174.6
     - 177.0
     - 169.3
   * - ff_hot
     - 200.4
     - 179.4
     - 186.7
   * - sf_cold
     - 161.6
     - 142.1
     - 146.9
   * - sf_hot
     - 187.5
     - 137.5
     - 143.1
   * - fs_cold
     - 214.7
     - 198.4
     - 200.3
   * - fs_hot
     - 231.9
     - 226.8
     - 226.8

None of the three is caught, and each is listed in ``signoff/pending`` with its figures.
The cell is not weakened to catch them, for the following reason. In a read, the node that
stores 0 rises to the level where the pull-down sinks the access device's current, and the
cell fails when that level reaches the trip point of the other inverter. On the butterfly
curves of the sign-off run at sf_hot, the node storing 0 rises to 57.8 mV in the sound cell
and to 125.0 mV with XPD1 at 0.64/0.50, while the other inverter trips at 383.4 mV in both.
Halving the pull-down roughly doubles the rise, but the access device at 0.42/0.45 is long
and weak, so the doubled rise stays more than 250 mV under the trip point. The smaller lobe
loses 50 mV at sf_hot, a little less than the 67 mV by which the low level rises. The same
study swept the length of XPD1 on the plain netlist,
past the generator's range, with the results below.

.. list-table::
   :header-rows: 1

   * - XPD1 L (um)
     - Drive
     - Read SNM sf_hot (mV)
     - Read SNM sf_cold (mV)
   * - 0.15
     - 1.000
     - 186.9
     - 161.4
   * - 0.25
     - 0.834
     - 178.3
     - 160.4
   * - 0.35
     - 0.666
     - 160.9
     - 157.8
   * - 0.50
     - 0.471
     - 137.5
     - 142.3
   * - 0.75
     - 0.353
     - 119.4
     - 129.1
   * - 1.00
     - 0.282
     - 104.6
     - 118.4
   * - 1.50
     - 0.204
     - 83.6
     - 104.0
   * - 2.00
     - 0.160
     - 67.6
     - 92.8
   * - 3.00
     - 0.106
     - 43.1
     - 75.2
   * - 4.00
     - 0.079
     - 26.3
     - 63.0
   * - 6.00
     - 0.053
     - 3.7
     - 47.8

The read SNM falls to 60 mV at sf_hot only when XPD1 keeps about 14% of its drive (L near
2.2 um), seven times weaker than the sound device and far from half. Half drive costs this
cell 26% of its read SNM at sf_hot. If it cost a weaker cell the same share, that cell
would fail 60 mV under the fault only with less than about 82 mV to begin with, which is
close to the limit itself. The plain-netlist figures at L = 0.50 (137.5 and 142.3 mV) agree
with the extracted ones (137.5 and 142.1 mV).

7. Crossings
============

Both benches were run once outside CI at 0.8 V over the eleven process and temperature
corners, with ``signoff sim signoff/sram16x16.toml snm write --at vdd=0.8`` on the
extracted frame. The following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM (mV)
     - Hold SNM (mV)
     - Write trip (mV)
   * - tt
     - 138.8
     - 305.4
     - 273.5
   * - tt_cold
     - 118.9
     - 277.8
     - 296.5
   * - tt_hot
     - 151.6
     - 318.3
     - 231.5
   * - ss_cold
     - 118.5
     - 276
     - 275.5
   * - ss_hot
     - 161.5
     - 328.5
     - 212.5
   * - ff_cold
     - 113.8
     - 268.1
     - 315.2
   * - ff_hot
     - 138.2
     - 302.8
     - 252.5
   * - sf_cold
     - 82.1
     - 205.1
     - 379.1
   * - sf_hot
     - 122.5
     - 247.6
     - 318.5
   * - fs_cold
     - 153.4
     - 338.4
     - 213.5
   * - fs_hot
     - 185.4
     - 336.3
     - 153.5

With the first cell the write trip at fs and 0.8 V was 74.5 mV cold and 39.6 mV hot, under
the 100 mV of the own write_trip row. With the longer devices it is 213.5 mV and 153.5 mV,
so the case is mended, and it is kept as two own binding rows of the configuration,
write_trip_0v8 (at least 100 mV) and snm_0v8 (at least 60 mV), at the eleven corners at
0.8 V. Both are met in the sign-off run of section 3, with the worst figures 153.5 mV at
fs_hot and 82.1 mV at sf_cold.

8. Cross-checks
===============

The measuring code is checked at tt on the schematic netlists by ``tests/crosscheck.test``.
The following table lists each check, with the figures of the last run of the unit tests.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Result
   * - read_snm_mv, hold_snm_mv
     - Direct search of squares between the two curves in the (Q, QB) plane
     - Read 193.5 mV against 193.4 mV, hold 388.0 mV against 387.6 mV (limit 3 mV)
   * - write_trip_mv
     - Transient write, 100 ns, with the bitline stepped to 15 mV above and 15 mV below the trip point of the worse side (328.5 mV)
     - Holds at +15 mV (stored node 0.96 V), flips at -15 mV (stored node 0.24 V)
   * - Drive ratio of a fault
     - Discharge time of 100 fF through the device
     - Within 4% of the static ratio for all three realisations (section 6)

The piecewise-linear cases with known lobes, and the limits of the measuring code, are
covered by ``tests/measure.test``.

9. Variants of the replica column and dummy row
===============================================

The generator draws three variants from the bitcell's plan and sizes, with the bitcell's
outline, rails and strap, so that a change of ``layout/params/bitcell.tcl`` moves them too.
Each is signed off in its own frame with the strap (DR-14), and each keeps all six devices,
so that it loads its bitline and wordline like a bitcell and LVS compares it device for
device. The variants are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - How it is drawn
   * - bitcell_replica
     - Active cells of the replica column (DR-4)
     - The QB band is carried up to the VDD contact over its own pull-up, so QB is VDD
       and Q holds 0, and a read discharges the bitline through the access device and
       the pull-down in series
   * - bitcell_load
     - Load cells of the replica column
     - The wordline pad is joined to VSS and its via to the wordline rail is left out, so
       the access gates sit on VSS
   * - bitcell_dummy
     - Dummy row carrying RWL (DR-2, DR-5)
     - The bitline contacts and their stubs are left out, and the rail is named RWL

The dummy's access diffusion still reaches its bitline edge, because the diffusion past the
gate cannot be pulled back, so the dummy row must sit with that edge at the array's edge or
against another dummy row, never on a bitcell row's bitline edge. The variant schematics
carry the parameter file's sizes, which ``tests/variants.test`` checks, with the outline of
each variant against the bitcell's at the nominal and the least sizes.

``tclsh study/variants.tcl``, on the extracted frames outside CI, gives the read current of
bitcell_replica (bitline and wordline at VDD) equal to that of a bitcell_frame storing 0
within 0.01% at every 1.0 V corner (10.68 uA at tt, 6.27 to 15.41 uA over the corners). A
bitcell_load leaks 0.107 pA into a bitline at VDD when it stores 0 and 0.002 pA when it
stores 1 at tt, and 12 to 53 pA at the hot corners.
