==================
6T bitcell (sram16x16)
==================

1. Design
=========

The bitcell is a 6T cell drawn under the kit's ordinary logic rules with nfet_01v8 and
pfet_01v8, so that its standby leakage stays low. The pull-ups have a long channel so that
the cell writes at the fs corners. The device sizes are given in the following table, and
they live in ``layout/params/bitcell.tcl``, which the layout generator reads.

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
     - 0.42 / 0.15
   * - XPU1, XPU2
     - Pull-up of Q, of QB
     - 0.42 / 0.30

The cell has the wells in the middle and the nfets on both sides. The devices are mirror
images about the vertical centre line. Only the two gate contacts of the cross-coupling sit
at different heights, so that the Q and QB bands of local interconnect pass each other
without a crossing. The bitlines run vertically on metal 1, and so do the VDD and VSS lines
of each half. The wordline is a poly line at the bottom edge, strapped to a metal 2 rail
through a contact on each side. VDD and VSS also have metal 2 rails at the top edge.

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
     - 4.86 um x 1.50 um (7.29 um²)
   * - Strap height
     - 1.70 um
   * - Tiling
     - Rows mirrored in Y (shared BL edge or supply edge), columns mirrored in X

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

Two cells are signed off, since a lone bitcell fails the tap rule. The cell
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
     - 207.8
     - 415.7
     - 287.5
   * - tt_cold
     - 204.0
     - 407.0
     - 305.5
   * - tt_hot
     - 214.5
     - 421.4
     - 274.6
   * - ss_cold
     - 228.4
     - 418.5
     - 245.5
   * - ss_hot
     - 238.9
     - 428.0
     - 215.6
   * - ff_cold
     - 180.5
     - 387.5
     - 355.5
   * - ff_hot
     - 188.7
     - 409.4
     - 324.5
   * - sf_cold
     - 143.1
     - 324.4
     - 462.2
   * - sf_hot
     - 152.3
     - 359.0
     - 415.5
   * - fs_cold
     - 269.8
     - 447.5
     - 147.5
   * - fs_hot
     - 275.9
     - 405.7
     - 144.6

The worst figures against their limits are summarised in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - snm (read SNM)
     - at least 60 mV
     - 143.1 mV
     - sf_cold
   * - Hold SNM (no row)
     - none
     - 324.4 mV
     - sf_cold
   * - write_trip (own row)
     - at least 100 mV
     - 144.6 mV
     - fs_hot

The read SNM is lowest at sf (fast nfet and slow pfet in this kit), and the write trip
is lowest at fs (slow nfet and fast pfet), where the access device is weakest against the
pull-up that holds the node high. The read SNM at tt and sf_cold (207.8 and 143.1 mV) and
the write trip at fs (144.6 to 147.5 mV) agree with the plain-netlist feasibility runs of
the plan (208, 143 and 145 to 148 mV).

4. Benches
==========

Both benches are xschem testbenches netlisted into plain ngspice decks, with their figures
computed by Tcl post scripts on the curves that the decks write.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - snm
     - Four frames. In two, WL, BL and BLB are at VDD (read), and in two, WL is at 0
       (hold). In each pair Q is forced in one and QB in the other, swept from 0 to VDD
       in 1 mV steps. The largest square in each lobe of the butterfly is found by the
       45-degree rotation, and the smaller lobe is reported.
     - read_snm_mv, hold_snm_mv
   * - write
     - Two frames, one storing Q = 1 and one storing QB = 1, with WL and the other
       bitline at VDD. The bitline of the high node is swept from VDD to 0 in 1 mV steps,
       and the level at which the node falls through VDD/2 is taken. The lower of the
       two sides is reported.
     - write_trip_mv

Note that the write sweep crosses a bifurcation, so at some points of some corners
ngspice reaches the operating point only by its transient fallback. Sign-off prints a note
for this. The curve is monotonic on both sides of the flip at every corner.

The cost of each bench at tt, run alone on this machine (8 cores) from its sign-off
folder, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Peak memory
   * - snm deck, extracted frame
     - 0.46 s
     - 46 MB
   * - snm post script
     - 0.08 s
     - 6 MB
   * - write deck, extracted frame
     - 0.30 s
     - 34 MB
   * - write post script
     - 0.02 s
     - 6 MB
   * - Whole sign-off run, ``-j 8``
     - 10.8 s
     -
   * - Whole sign-off run, ``-j 2``
     - 17.9 s
     -
   * - Unit tests, ``tclsh tests/all.tcl``
     - 20.2 s
     -

5. Faults
=========

The fault pulldown_halved (``tests/faults/pulldown_halved.patch``) draws XPD1 at
0.64/0.50 in the schematic and in the generator's parameters, so the faulted copy stays
clean in DRC and LVS. At tt and Vgs = 1.0 V the device then carries 0.47 of its drive in
saturation and 0.49 at Vds = 0.1 V. The read SNM under the fault, from the same sign-off
run, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM, fault (mV)
     - Read SNM, sound (mV)
   * - tt
     - 207.3
     - 207.8
   * - sf_cold
     - 124.4
     - 143.1
   * - sf_hot
     - 104.4
     - 152.3
   * - ff_hot
     - 171.4
     - 188.7

The worst read SNM under the fault is 104.4 mV at sf_hot, above the 60 mV limit, so the
fault is not caught. This agrees with the design review, which found 104 mV at sf and
125 C on a plain netlist. Read stability at 1.0 V is set by the inverter gain rather than
by the cell ratio, and no sound cell fails 60 mV there, so the cell is not weakened to
catch the fault. The miss is listed in ``signoff/pending``.

6. Crossings
============

Both benches were run once outside CI at 0.8 V over the eleven process and temperature
corners, with ``signoff sim signoff/sram16x16.toml snm write --at vdd=0.8`` on the
extracted frame. The specification holds 0.8 V at tt only, and the write_trip row is held
at 1.0 V, so these figures gate nothing. The following table gives the worst of each.

.. list-table::
   :header-rows: 1

   * - Figure at 0.8 V
     - tt
     - Worst
     - Corner
   * - Read SNM
     - 172.5 mV
     - 97.5 mV
     - sf_cold
   * - Hold SNM
     - 338.5 mV
     - 245.5 mV
     - sf_cold
   * - Write trip
     - 205.5 mV
     - 39.6 mV
     - fs_hot

The read margin holds at every crossing. The write trip at fs and 0.8 V (74.5 mV cold,
39.6 mV hot) is under the 100 mV of the own row, although a bitline pulled to ground still
writes the cell. A write through the column mux and driver must therefore bring the
bitline below 40 mV at fs_hot and 0.8 V, and this case is listed in ``signoff/pending``
until the column periphery shows it.

7. Cross-checks
===============

The measuring code is checked at tt on the schematic netlists by ``tests/crosscheck.test``.
The following table lists each check.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Result
   * - read_snm_mv, hold_snm_mv
     - Direct search of squares between the two curves in the (Q, QB) plane
     - Agrees within 0.2 mV (limit 3 mV)
   * - write_trip_mv
     - Transient write, 100 ns, with the bitline stepped to 15 mV above and 15 mV
       below the trip point of the worse side
     - Holds at +15 mV, flips at -15 mV

The piecewise-linear cases with known lobes, and the limits of the measuring code, are
covered by ``tests/measure.test``.
