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
     - 0.96 / 0.15
   * - XPG1, XPG2
     - Access device to BL, to BLB
     - 0.63 / 0.90
   * - XPU1, XPU2
     - Pull-up of Q, of QB
     - 0.42 / 0.50

The access devices are wide and long, because the spread of one cell's read current sets
the least split of the replica read path. A nfet_01v8 at L = 0.15 um carries no more current
than one at 0.30 um in this kit and has about twice its threshold spread (design review
T2-2), and at a width of 0.42 um the narrow-width effect dominates: the cell of the first
read-path study, with its access devices at 0.42/0.45, spread by 19.6% at fs and -40 C on
the extracted frame (T3-3). At 0.63/0.90 the spread there is 6.5%. The pull-downs are
widened with the access devices, and the pull-ups are long, so that the cell still writes
at the fs corners. The size was chosen by the study of section 10.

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
     - 5.45 um x 2.33 um (12.70 um²)
   * - Strap height
     - 1.70 um
   * - Tiling
     - Rows mirrored in Y (shared BL edge or supply edge), columns mirrored in X

The wider access device and pull-down widen the cell by 0.59 um, and the longer access
gate raises it by 0.45 um, over the cell with access devices at 0.42/0.45 (4.86 um x
1.88 um). The column slice and the row periphery take their pitch from this plan.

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

The figures come from ``signoff sim signoff/sram16x16.toml snm write`` on the extracted
bitcell_frame, parasitic capacitance included, on the build of the sign-off run of the
same commit, which gives the same read SNM and write trip. The following table gives each
figure at every 1.0 V corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM (mV)
     - Hold SNM (mV)
     - Write trip (mV)
   * - tt
     - 207.5
     - 378.3
     - 317.5
   * - tt_cold
     - 191.1
     - 371.2
     - 346.5
   * - tt_hot
     - 227.0
     - 391.2
     - 286.6
   * - ss_cold
     - 191.8
     - 391.3
     - 342.5
   * - ss_hot
     - 230.7
     - 403.6
     - 278.6
   * - ff_cold
     - 190.7
     - 349.2
     - 349.5
   * - ff_hot
     - 220.0
     - 378.3
     - 295.6
   * - sf_cold
     - 183.3
     - 303.5
     - 426.2
   * - sf_hot
     - 214.2
     - 326.7
     - 352.6
   * - fs_cold
     - 210.2
     - 436.4
     - 271.5
   * - fs_hot
     - 234.9
     - 431.1
     - 230.6

The worst figures against their limits are summarised in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - snm (read SNM)
     - at least 60 mV
     - 183.3 mV
     - sf_cold
   * - Hold SNM (no row)
     - none
     - 303.5 mV
     - sf_cold
   * - write_trip (own row)
     - at least 100 mV
     - 230.6 mV
     - fs_hot

The read SNM is lowest at sf (fast nfet and slow pfet in this kit), and the write trip is
lowest at fs (slow nfet and fast pfet), where the access device is weakest against the
pull-up that holds the node high. Against the cell with access devices at 0.42/0.45 and
pull-downs at 0.64/0.15, the worst read SNM rose from 161.6 mV to 183.3 mV, since the
ratio of pull-down to access device W/L rose from 4.6 to 9.1, and the worst write trip
moved from 231.6 mV to 230.6 mV. The first cell (access 0.42/0.15, pull-up 0.42/0.30) had
143.1 mV and 144.6 mV.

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

The fault pulldown_halved that the specification names draws XPD1 at 0.96/0.50 in the
schematic and in the generator's parameters, so the faulted copy stays clean in DRC and
LVS. Two more realisations of half drive are faults of the configuration too, so that
every sign-off run measures them. The narrow one cannot halve the width, because no
pull-down may be narrower than its access device (0.63 um), so it narrows and lengthens
XPD1 together. The patches are written by ``tclsh tests/faults/size_patches.tcl``. The
drive ratios below come from ``tclsh study/pulldown_drive.tcl`` at tt, 27 C and
Vgs = 1.0 V on plain device instances, and the transient column is the second simulation
that checks them (the inverse ratio of the times that the device takes to discharge 100 fF
from 1.0 V to 0.9 V). The worst read SNM comes from the faults of
``signoff run signoff/sram16x16.toml --only faults -j 8``, on the extracted frame.

.. list-table::
   :header-rows: 1

   * - Fault
     - Device and size
     - Drive at Vds 1.0 V
     - At 0.1 V
     - Transient
     - Worst read SNM
   * - pulldown_halved
     - XPD1 0.96/0.50
     - 0.452
     - 0.463
     - 0.456
     - 171.2 mV at sf_cold
   * - pulldown_halved_other
     - XPD2 0.96/0.50
     - 0.452
     - 0.463
     - 0.456
     - 171.2 mV at sf_cold
   * - pulldown_halved_narrow
     - XPD1 0.63/0.30
     - 0.479
     - 0.467
     - 0.498
     - 175.8 mV at sf_cold

The read SNM under the first and third faults at every corner is given in the following
table. The second fault gives the same figures as the first, because the bench reports the
smaller lobe and the frames are symmetric.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sound (mV)
     - XPD1 0.96/0.50 (mV)
     - XPD1 0.63/0.30 (mV)
   * - tt
     - 207.5
     - 208.1
     - 206.1
   * - tt_cold
     - 191.1
     - 189.0
     - 187.6
   * - tt_hot
     - 227.0
     - 216.8
     - 221.1
   * - ss_cold
     - 191.8
     - 181.8
     - 181.5
   * - ss_hot
     - 230.7
     - 226.3
     - 225.6
   * - ff_cold
     - 190.7
     - 193.5
     - 194.8
   * - ff_hot
     - 220.0
     - 206.3
     - 215.5
   * - sf_cold
     - 183.3
     - 171.2
     - 175.8
   * - sf_hot
     - 214.2
     - 175.4
     - 184.9
   * - fs_cold
     - 210.2
     - 200.0
     - 203.4
   * - fs_hot
     - 234.9
     - 233.7
     - 234.6

None of the three is caught, and each is listed in ``signoff/pending`` with its figures.
The cell is not weakened to catch them, for the following reason. In a read, the node that
stores 0 rises to the level where the pull-down sinks the access device's current, and the
cell fails when that level reaches the trip point of the other inverter. On the butterfly
curves at sf_hot, the node storing 0 rises to 32.2 mV in the sound cell and to 79.0 mV with
XPD1 at 0.96/0.50, while the other inverter trips at 374.0 mV in both. Halving the
pull-down more than doubles the rise, but the access device at 0.63/0.90 is long and weak
against a pull-down of 0.96/0.15, so the rise stays about 300 mV under the trip point. The
smaller lobe loses 39 mV at sf_hot. The same study swept the length of XPD1 on the plain
netlist, past the generator's range, with the results below.

.. list-table::
   :header-rows: 1

   * - XPD1 L (um)
     - Drive
     - Read SNM sf_hot (mV)
     - Read SNM sf_cold (mV)
   * - 0.15
     - 1.000
     - 213.7
     - 183.0
   * - 0.25
     - 0.659
     - 202.6
     - 177.5
   * - 0.35
     - 0.596
     - 194.2
     - 180.8
   * - 0.50
     - 0.452
     - 175.2
     - 171.1
   * - 0.75
     - 0.347
     - 161.2
     - 160.7
   * - 1.00
     - 0.280
     - 147.3
     - 150.6
   * - 1.50
     - 0.199
     - 127.3
     - 136.7
   * - 2.00
     - 0.153
     - 111.7
     - 125.3
   * - 3.00
     - 0.103
     - 84.9
     - 107.3
   * - 4.00
     - 0.078
     - 66.3
     - 94.8
   * - 6.00
     - 0.052
     - 40.7
     - 78.4

The read SNM falls to 60 mV at sf_hot only when XPD1 keeps about 7% of its drive (L near
4.5 um), fourteen times weaker than the sound device and far from half. Half drive costs
this cell 18% of its read SNM at sf_hot on the plain netlist. The plain-netlist figures at
L = 0.50 (175.2 and 171.1 mV) agree with the extracted ones (175.4 and 171.2 mV). The cell
with access devices at 0.42/0.45 lost 26% under the same fault, so the wider cell is
further from being caught.

7. Crossings
============

Both benches run at 0.8 V over the eleven process and temperature corners, in the own rows
below. The figures in the following table come from ``signoff sim signoff/sram16x16.toml
snm write`` on the extracted frame, as in section 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM (mV)
     - Hold SNM (mV)
     - Write trip (mV)
   * - tt
     - 138.4
     - 296.4
     - 270.5
   * - tt_cold
     - 119.8
     - 272.7
     - 297.5
   * - tt_hot
     - 153.7
     - 310.4
     - 226.5
   * - ss_cold
     - 115.6
     - 276.5
     - 292.5
   * - ss_hot
     - 162.9
     - 324.2
     - 218.5
   * - ff_cold
     - 116.4
     - 257.0
     - 302.2
   * - ff_hot
     - 142.6
     - 295.1
     - 235.5
   * - sf_cold
     - 91.0
     - 204.6
     - 361.1
   * - sf_hot
     - 134.3
     - 247.0
     - 295.5
   * - fs_cold
     - 149.1
     - 337.1
     - 234.5
   * - fs_hot
     - 180.0
     - 339.7
     - 165.5

With the first cell the write trip at fs and 0.8 V was 74.5 mV cold and 39.6 mV hot, under
the 100 mV of the own write_trip row. With the longer devices it is 234.5 mV and 165.5 mV,
so the case is mended, and it is kept as two own binding rows of the configuration,
write_trip_0v8 (at least 100 mV) and snm_0v8 (at least 60 mV), at the eleven corners at
0.8 V. Both are met, with the worst figures 165.5 mV at fs_hot and 91.0 mV at sf_cold
(153.5 mV and 82.1 mV with access devices at 0.42/0.45).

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
     - Read 207.4 mV against 207.4 mV, hold 378.3 mV against 377.9 mV (limit 3 mV)
   * - write_trip_mv
     - Transient write, 100 ns, with the bitline stepped to 15 mV above and 15 mV below the trip point of the worse side (318.5 mV)
     - Holds at +15 mV (stored node 0.96 V), flips at -15 mV (stored node 0.27 V)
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

``tclsh study/variants.tcl tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot
fs_cold fs_hot``, on the extracted frames outside CI, gives the read current of
bitcell_replica (bitline and wordline at VDD) equal to that of a bitcell_frame storing 0
within 0.01% at every 1.0 V corner (10.42 uA at tt, 7.87 to 13.70 uA over the corners). A
bitcell_load leaks 0.051 pA into a bitline at VDD when it stores 0 and 0.002 pA when it
stores 1 at tt, and 13 to 28 pA at the hot corners.

10. Access device size
======================

The spread of one cell's read current is the largest term of the split budget of the
replica read path, and at an access width of 0.42 um it was 19.6% (one sigma) at fs and
-40 C on the extracted frame, so the least of 50 samples lay at half the nominal split
there (T3-3). ``tclsh study/access_size.tcl -jobs 8`` builds each candidate in a copy of the
project, with the parameter file and the schematics at its sizes, and measures it on the
extracted frames. The read current of 100 cells and 100 replica cells comes from the
read-path study's spread deck (seed 1), the bitline load C_bl from sixteen frames on the
extracted column slice, and each cell's share of a bitline and a wordline from the
extracted 2x2 tile. The whole report is ``study/access_size.md``. The pull-down is scaled
with the access width, at L = 0.15 um, and the pull-up stays at 0.42/0.50. The following
table gives the figures that set the choice.

.. list-table::
   :header-rows: 1

   * - Access W/L (um)
     - Pull-down W (um)
     - Area (um²)
     - Sigma, tt
     - Sigma, fs_cold
     - Cell against replica, fs_cold
     - Slope, fs_cold (mV/ps)
     - Slope, sf_cold (mV/ps)
     - WL per cell (fF)
   * - 0.42 / 0.45
     - 0.64
     - 9.14
     - 9.07%
     - 19.61%
     - 33.00%
     - 0.105
     - 0.278
     - 3.13
   * - 0.63 / 0.675
     - 0.96
     - 11.47
     - 4.67%
     - 7.98%
     - 12.13%
     - 0.143
     - 0.280
     - 4.39
   * - 0.63 / 0.90
     - 0.96
     - 12.70
     - 3.67%
     - 6.48%
     - 8.61%
     - 0.123
     - 0.229
     - 5.14
   * - 0.84 / 0.45
     - 1.28
     - 11.45
     - 4.63%
     - 6.84%
     - 9.81%
     - 0.231
     - 0.458
     - 4.37
   * - 0.84 / 0.675
     - 1.28
     - 12.82
     - 3.58%
     - 5.50%
     - 7.89%
     - 0.195
     - 0.357
     - 5.20
   * - 0.84 / 0.90
     - 1.28
     - 14.19
     - 2.87%
     - 4.27%
     - 6.12%
     - 0.169
     - 0.297
     - 6.05

Every candidate keeps the read SNM and write trip rows with margin: the worst read SNM
is 164.8 to 183.3 mV at 1.0 V and 87.1 to 92.4 mV at 0.8 V, and the worst write trip
230.6 to 266.6 mV at 1.0 V and 165.5 to 181.5 mV at 0.8 V, against 161.6, 82.1, 231.6 and
153.5 mV for the cell at 0.42/0.45. The sigmas at fs_cold on the extracted frames agree
with the plain-netlist runs of the plan to within 0.4 points (7.98% against 7.9% at
0.63/0.675, 6.84% against 7.2% at 0.84/0.45, 4.27% against 4.5% at 0.84/0.90), which is the
second simulation of this kind of figure.

The cell at 0.63/0.90 was chosen for the following reasons.

- Its sigma at fs_cold, 6.48%, leaves margin under the 8% that the read path needs, where
  0.63/0.675 meets it by 0.02% and a second seed could miss it.
- It has the lowest bitline slope of all, 0.123 mV/ps at fs_cold. The split is the slope
  times the time from the wordline to SE, and only the replica's own discharge in that
  time scales with r. The lower the slope, the larger that share for a given split, the
  more a replica cut 30% short lowers the split, and the less the fixed part of the timing
  path spreads the split over the corners (ff stretch row).
- The cell against one replica cell spreads by 8.61% at fs_cold, against 12.13% at
  0.63/0.675, so the least of 200 draws lies near 0.76 of the nominal split instead of
  0.67.
- It is 11% larger than 0.63/0.675 and 10% smaller than 0.84/0.90, and loads a wordline
  with 5.14 fF a cell against 6.05 fF.

The cost is a read current of 10.34 uA at tt (12.32 uA at 0.63/0.675), which lengthens the
bitline's part of a read at tt by about 0.15 ns for a 150 mV split, and a wordline that rose
34% slower at tt with the old driver. The wordline driver was therefore widened
(``doc/row_periphery.rst`` section 5).
