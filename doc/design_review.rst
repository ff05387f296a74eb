======================
Design review findings
======================

1. Scope
========

The plan of record was reviewed once before any design work, and a second review of the
plan added three cases (R2-1 to R2-3). The first signed-off cell was then reviewed with
the plan, which added nine cases (T2-1 to T2-9), and the read path on schematics was
reviewed with the revised plan, which added nine more (T3-1 to T3-9); section 8 holds those
that the wider bitcell settles or covers, and section 9 those of the read path. Each
finding below gives the failing case,
its severity, the fix or the reason for none, and the test or run that covers it. Where the
part that a finding concerns is not built yet, the last column names the open row of
``signoff/pending`` that holds it.

2. Findings of the first review
===============================

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - DR-1
     - serious
     - A 16-row bitline of about 14 fF splits at 1 mV/ps at tt, while detector and SE
       buffer take 0.74 to 0.98 ns. The split at SE was 730 to 980 mV for every r from
       2 to 16, and a replica 30% short moved it by 2 to 7%, so the replica_short fault
       could fail no row.
     - The main wordlines fire after RWL through a delay copy of the detector and SE
       buffer, so that the replica's own discharge time sets the split. The r/h study
       proves the split and the 30% short case on schematics at the eleven 1.0 V
       corners before layout.
     - ``tclsh study/replica_ratio.tcl -samples 50 -resume 1`` (``study/replica_ratio.md``): on schematics with the extracted
       cells, the split at SE is 241 mV (fs_cold) to 803 mV (sf_cold) over the eleven 1.0 V
       corners, and the replica cut 30% short gives 217 to 801 mV, only 0 to 10% less,
       because the fixed loads on RBL (XRL, XRK, the detector) do not shrink with r. The
       delay copy is built (``doc/read_path.rst``). Open until the macro exists:
       ``unbuilt:cell:delay_copy`` (layout).
   * - DR-2
     - serious
     - The read current of a minimum cell spreads by 25 to 29% (one sigma), and the
       least of 200 draws lies at 0.3 to 0.4 of the mean, so a 155 mV mean gives about
       58 mV.
     - The tt target follows from the measured sigma and the expected minima of 200
       and 40 draws. The access device is drawn at 0.42/0.45 instead of widening the
       cell (T2-2, T2-5), which brings the sigma to 9.6% on plain netlists. Every size
       is a parameter of the bitcell generator (``layout/params/bitcell.tcl``) within
       its declared range, so a later choice changes one file and the schematic.
     - Cell part: T2-2 below. The split itself is not built:
       ``unbuilt:study:replica_ratio``.
   * - DR-3
     - serious
     - A replica_short patch of the layout generator alone makes the faulted copy fail
       LVS, and inner probes of a faulted layout are void, so the fault counts as no
       catch.
     - Sizes live in one parameter file per block, which the fault patch changes
       together with the schematic. The bitcell follows this: the three half-drive
       faults patch ``layout/params/bitcell.tcl`` and the schematic, every build checks
       the drawn schematic against the parameter file (``schematic/resize.tcl``), and
       the faulted copies are clean in DRC and LVS. Top-cell labels of SE, RBL and the
       data lines come with the macro.
     - Faults ``pulldown_halved``, ``pulldown_halved_other`` and
       ``pulldown_halved_narrow`` in the sign-off run (each faulted copy builds and
       extracts), and ``tests/sizes.test``. Macro part not built:
       ``unbuilt:cell:sram16x16``.
   * - DR-4
     - serious
     - A replica cell with Q tied to VSS discharges through the access device alone,
       26.4 uA against 14.2 uA at tt, so the hand r/h was off by 1.86.
     - bitcell_replica ties QB to VDD, keeping the access device and pull-down in
       series as in a real read.
     - bitcell_replica is signed off in its frame, and its read current equals that of
       a bitcell storing 0 within 0.01% at every 1.0 V corner on the extracted frames
       (``tclsh study/variants.tcl``, ``doc/bitcell.rst`` section 9). The replica
       column is not built: ``unbuilt:cell:replica_column``.
   * - DR-5
     - serious
     - A dummy row of ordinary cells puts a second open cell on every main bitline when
       RWL fires, so a read after a write of the opposite value to row 15 sees no split.
     - bitcell_dummy has no bitline contacts. The pattern bench holds that sequence.
     - bitcell_dummy, without bitline contacts and with its rail on RWL, is signed off
       in its frame (``doc/bitcell.rst`` section 9). The dummy row is sixteen of them on
       RWL in the control block's schematic; its layout is not drawn
       (``unbuilt:cell:dummy_row``). The pattern bench on the macro schematic gives 0
       wrong bits at its twelve corners in the sign-off run. ``tclsh
       study/dummy_row_check.tcl -jobs 3`` runs it on a copy with the dummy row drawn of
       ordinary bitcells on the main bitlines (``tests/faults/dummy_row_contacts.patch``):
       57 to 61 wrong bits at every corner (Macro on schematics, section 7), counted as
       in ``tests/dummy_row_check.test``. The case is no fault entry, because its twelve
       pattern runs would pass the 200 core-minutes of the budget.
   * - DR-6
     - serious
     - A write pulse from a delay chain lasts 1.2 ns at fs and 125 C, under the 2.07 ns
       flip time there. With a 0.15 um pull-up the write trip at fs was 51 to 68 mV.
     - Pull-up 0.42/0.50 with the access device at 0.42/0.45 (T2-2). The own binding
       row write_trip holds the write trip to 100 mV at every 1.0 V corner, and
       write_trip_0v8 at every corner at 0.8 V. The write pulse ends on a write
       replica, and the mux and driver are sized at fs.
     - ``spec:write_trip`` on the extracted bitcell_frame (worst 231.6 mV at fs_hot)
       and ``spec:write_trip_0v8`` (worst 153.5 mV at fs_hot and 0.8 V), and
       ``spec:slice_write`` at all twelve corners (``doc/column.rst``). The write
       replica ends every write of the read-path study (``tclsh study/replica_ratio.tcl -samples 50 -resume 1`` (``study/replica_ratio.md``)): in the
       nominal runs the wordline falls 3.6 to 6.4 ns after the cell's flip at the eleven
       1.0 V corners and 11.9 ns at tt_0v8, and every mismatch sample run wrote, the least
       margin being in the mismatch table. Layout open: ``unbuilt:cell:write_replica``.
   * - DR-7
     - serious
     - One plain deck for all twelve corners makes every window the slowest corner's,
       and the pattern runs alone took 254 core-minutes.
     - Macro benches are command benches with the period of each corner, kept in
       cycles. The bitcell benches are DC sweeps with no time window. The sign-off wall
       time is recorded in each datasheet.
     - Bitcell part: run times in ``doc/bitcell.rst``. Macro benches not built:
       ``sram16x16:spec:pattern``.
   * - DR-8
     - moderate
     - A bare array run held 3.1 GB after 2 us of saved waveforms, which would need
       36 GB at eight parallel runs.
     - Saved nets only, coarse steps, fewer cores where memory is short, and the peak
       memory of each bench recorded.
     - Bitcell benches: peak memory in ``doc/bitcell.rst``. Macro benches not built.
   * - DR-9
     - moderate
     - SE lasts only 0.7 to 1.1 ns at tt because the detector edge that raises it also
       resets wl_en, while the sense amplifier needs 0.83 to 3.3 ns.
     - SE is held in a latch until the output latches have captured, and the
       precharge returns after SE falls.
     - The sense amplifier needs 1.02 ns at tt, 1.63 ns at ss_cold and 2.92 ns at
       tt_0v8 for 100 mV (``doc/sense_amp.rst``). The SE latch holds SE until a copy
       of the amplifier has decided and a chain like the output latch has passed; the
       read-path study reads the stored 1 and the written 0 back with Q correct at
       every corner (``study/replica_ratio.md``, levels table).
   * - DR-10
     - moderate
     - At sf and -40 C the wordline rises about 12.6 ns after CLK, so a 20 ns clock
       falls mid-access and transparent input latches take a new address.
     - Latch enable is CLK low and wl_en low, and the pattern bench has a short-clock
       access. R2-3 below tightens the enable.
     - ``spec:slice_read`` for the write driver's latch (``doc/column.rst``). The
       control block's latches open only with CLK low and ACC low; the bench of the
       read-path study changes A, WE and D 0.1 ns after CLK falls while the access
       runs, at every corner (``study/replica_ratio.md``). The pattern bench's
       short-clock case comes with the macro: ``sram16x16:spec:pattern``.
   * - DR-11
     - moderate
     - The offset budget counted the input pair only. With minimum latch devices the
       amplifier's sigma is 19 to 32 mV, over 50 mV at 3 sigma.
     - The latch gets about 10 mV rms of the budget and is sized from a schematic
       offset run before layout. With the pair at 8 fingers of 0.50/0.30 um a device
       and the latch at 1.00/0.30 and 1.00/0.35 um fingers, the pair's threshold
       difference is 6.30 mV rms and the rest of the amplifier 4.90 mV rms. The
       layout is drawn about a mirror axis so that the wiring adds no offset of its
       own.
     - ``tclsh study/sense_sizing.tcl 50`` (schematic, sigma 7.98 mV), the offset row
       on the extracted cell in the sign-off run (mean -1.12 mV, sigma 10.90 mV,
       3 sigma span -33.83 to 31.58 mV), and the faults ``sense_pair_halved``
       (caught) and ``sense_pair_shrunk`` (uncaught, listed in ``signoff/pending``),
       ``doc/sense_amp.rst``.
   * - DR-12
     - moderate
     - The planned pulldown_halved patch (0.64/0.30) keeps 72 to 86% of the drive, and
       even a true half leaves the read SNM far above 60 mV at 1.0 V.
     - The patch draws XPD1 at 0.64/0.50, and its first lines give the measured drive
       ratio (0.471 in saturation, 0.488 at 0.1 V). Two more realisations of half
       drive (XPD2 at 0.64/0.50, XPD1 at 0.42/0.35) are faults too. They are expected
       to stay uncaught, and the cell is not weakened to catch them. A sweep of the
       pull-down length shows the row failing only at about 14% of the drive.
     - Faults ``pulldown_halved``, ``pulldown_halved_other`` and
       ``pulldown_halved_narrow`` in the sign-off run (worst read SNM 137.5, 137.5
       and 143.1 mV at sf_hot), and ``tclsh study/pulldown_drive.tcl``. Uncaught, and
       listed in ``signoff/pending`` with their figures (``doc/bitcell.rst``,
       section 6).
   * - DR-13
     - minor
     - SE also fires on writes, so Q changes on a write.
     - SE and the output-latch enable are gated by the read.
     - ``spec:slice_read`` (Q held with SE through a write and LE low). SE and LE are
       gated by the read in control_logic; in the read-path study Q keeps the read
       value through the write (``study/replica_ratio.md``, levels table).
   * - DR-14
     - minor
     - bitcell_replica, like the bitcell, has no taps and fails the tap rule alone.
     - Every bitcell variant is signed off in a tapped frame.
     - The bitcell: cells bitcell_frame and bitcell_array2x2, and the frames and tiles
       at the edges of the generator's range, in the sign-off run. The variants
       bitcell_replica, bitcell_load and bitcell_dummy are each signed off in a tapped
       frame (``doc/bitcell.rst`` section 9).

3. Cases of the second review
=============================

The cases of the second review were found by reading the plan. Each held for the plan
as written, and none concerns a part built yet. The first was also simulated on bare
inverter chains, which showed it to be worse than the reading estimated.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - R2-1
     - serious
     - The split budget counts only the spread of cell current, but the split also
       depends on the difference of two separate chains (detector and delay copy) of
       about 1 ns at tt and 3.8 ns at sf and -40 C. At sf and -40 C the spread of that
       difference can exceed t_rbl, and SE then fires before the main wordline.
     - The mismatch of t_res enters the budget. Two bare three-stage FO4 chains with
       the kit's mismatch (50 pairs) differ by 63 to 67 ps (one sigma) at tt and about
       730 ps at sf_cold, where the copy is more than 120 ps late in 26 to 30 of 50
       pairs. Matching two chains cannot hold the order there, so the circuit must
       keep SE from firing before the main wordline has risen. The schematic read then
       runs 50 mismatch samples at tt and at sf_cold before layout.
     - ``tclsh study/replica_ratio.tcl -samples 50 -resume 1`` (``study/replica_ratio.md``): no
       sample with SE before the wordline (476 samples run at 1.0 V, sf_cold among them), because SE
       waits for the wordline copy WLX (``doc/read_path.rst`` section 1). ss_cold,
       tt_0v8 and 24 samples of tt_cold were not run in mismatch, and
       ``unbuilt:study:replica_ratio:copy_mismatch`` stays open until the macro's read
       bench runs the order.
   * - R2-2
     - serious
     - The specification holds the differential at the worst corner including 50
       mismatch samples, but bl_diff_mc runs its samples at tt only. A design can pass
       every row while its least split at fs and 125 C with mismatch is about 78 mV.
     - An own binding row holds read.split_mv to 100 mV in 50 fixed-seed samples at
       the worst 1.0 V corner, and r/h is set from that corner.
     - ``tclsh study/replica_ratio.tcl -samples 50 -resume 1`` (``study/replica_ratio.md``) names fs_cold
       (least 122.8 mV in 50 samples; the other corners run are in the mismatch table, and
       ss_cold, tt_0v8 and 24 samples of tt_cold were not run); the own row ``spec:bl_diff_mc_worst`` is written at it,
       pending until the macro's read bench exists.
   * - R2-3
     - serious
     - With CLK already low, wl_en falls when SE rises, and the input latches reopen
       while the sense amplifiers are still resolving. A WE set high for the next
       access cuts off SE and the output-latch enable before Q is captured, and a new
       address can open another row onto discharged bitlines.
     - The input latches open only while CLK is low and the main wordline, SE and the
       write drivers are all off. The short-clock case of the pattern bench changes WE
       and D as well as A.
     - The latches' enable in control_logic (``doc/read_path.rst`` section 1), the
       read-path study, whose inputs change right after CLK falls, and access 8 of the
       pattern bench, CLK high for 0.2 of the corner's high phase with A, WE and D all
       changed 0.1 ns after it falls: no wrong bit at any of the twelve corners on the
       macro schematic (Write and read pattern test, sections 4 and 5). The extracted
       macro is still to run it (``unbuilt:cell:control:latch_enable``).

4. Cases of the review of the first cell
========================================

The cases below came from a run of the landed bitcell from a clean clone, one device-size
fault drawn at random, runs of the plan's open cases on plain netlists, and a further
reading of the revised plan. T2-2, T2-3 and T2-5 concern the bitcell and are covered now.
The others concern parts not built yet and are held by rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - T2-1
     - serious
     - A detector and a delay copy built of standard devices differ by 730 to 820 ps rms
       at sf and -40 C, so SE precedes the main wordline in about half of all parts,
       and at tt their 65 to 70 ps spread costs about 65 mV rms of split.
     - The read's timing path is drawn in nfet_01v8_lvt and pfet_01v8_lvt, and SE is
       enabled only after the main wordline enable, so the order is held by the
       circuit.
     - The detector, delay copy, SE gate and RWL, CWL and WLX paths are lvt
       (``layout/params/control.tcl``), and SE is gated by the wordline copy.
       ``tclsh study/replica_ratio.tcl -samples 50`` (``study/replica_ratio.md``): t_SE - t_WL spread in the mismatch table, no sample with SE first.
   * - T2-2
     - serious
     - The access device at 0.42/0.15 gives a read-current sigma of 29%, because a
       nfet_01v8 at L = 0.15 um has twice the threshold spread of one at 0.30 um and
       no more current.
     - The access devices are drawn at 0.42/0.45 and the pull-ups at 0.42/0.50, and
       the bitcell is signed off again at these sizes.
     - bitcell_frame and bitcell_array2x2 in the sign-off run, with the snm row
       (worst 161.6 mV at sf_cold) and the write_trip row (worst 231.6 mV at
       fs_hot) on the extracted frame. The read-current sigma itself is measured by
       the read-path study, not built yet (``unbuilt:study:replica_ratio``).
   * - T2-3
     - moderate
     - A pull-up drawn at 0.42/0.15 by a random size fault gave a poly.1a sliver in
       both DRC decks, so a size fault could fail DRC instead of moving a figure.
     - The generator declares its range of W and L for each device and refuses any
       other size with an error naming the device and the limit. The joint of the
       pull-up gate and its contact pad, the wordline pad and the grid of every
       centre were redrawn so that every size in the range is clean.
     - Frames and tiles at four edges of the range in the sign-off run (drc, lvs and
       pex), ``tests/sizes.test`` (one grid step past each limit refused), and the
       sweep ``tclsh study/bitcell_range.tcl 150 23`` outside CI (396 of 396 cells
       clean in drc and lvs).
   * - T2-4
     - moderate
     - With standard devices the split spread at sf and -40 C is set by the bitline
       slope times the timing-path spread, which a 50-sample row at tt never sees.
     - The read-path study runs 50 samples at every 1.0 V corner once, and the corner
       of least split becomes an own binding row.
     - ``tclsh study/replica_ratio.tcl -samples 50`` (``study/replica_ratio.md``): 50 samples at the eleven 1.0 V corners and at tt_0v8.
   * - T2-5
     - serious
     - With n = 4 active replica cells the split formula needs C_rbl / C_bl = 1.73 for
       a 220 mV mean at tt, more rows than the column has.
     - n is 1 or 2, and the access device goes to 0.42/0.45 for its lower spread and
       bitline slope.
     - Now n = 1, r = 16 with no fixed load on RBL (T3-2, section 9). Before: n = 2,
       r = 16 (``layout/params/control.tcl``), with XRL at five fingers and XRK at twelve,
       chosen in ``tclsh study/replica_ratio.tcl -samples 50 -resume 1`` (``study/replica_ratio.md``); the attempts with n = 1 are in
       ``doc/read_path.rst`` section 5.
   * - T2-6
     - serious
     - The r/h term scales with VDD - V_trip, least at fs and 125 C, so a design that
       holds 100 mV there has so much margin at tt that a 30%-short replica passes
       ten samples at tt.
     - bl_diff_mc_worst and bl_diff_mc_first10 are held at the corner of least split,
       where replica_short must fail the first ten samples.
     - ``spec:bl_diff_mc_worst`` and ``spec:bl_diff_mc_first10`` at fs_cold (least
       122.8 mV in 50 samples, 174.5 mV in the first ten; pending with the macro). The
       replica cut 30% short moves the nominal split by 0 to 10%, less than the spread of
       the split, so it does not fail the first ten samples: the first ten seeds at r = 11 and fs_cold give
       155.0 mV against 174.5 mV at r = 16 (``study/replica_ratio_short.md``). Catching it would
       need the least of the first ten at r = 16 within about 10% of 100 mV while the
       least of fifty stays above it, which no sizing can aim at. The fault itself comes
       with the macro: ``unbuilt:fault:replica_short``. Superseded by T3-2 (section 9):
       the first-ten row is retired, and bl_diff_mc_worst is at fs_hot.
   * - T2-7
     - serious
     - Sixteen wordline drivers with 2 um pfet_01v8_lvt pull-ups at L = 0.35 um leak
       66 nA in standby, with about 12 nA more in the RWL driver and detector, against
       the 100 nA row.
     - lvt stages whose output is low in standby sit on a rail switched off by a
       pfet_01v8 header with CE low. Wake-up becomes a CE-to-CLK setup, and the pattern
       bench reads straight out of standby.
     - The row periphery takes 4.17 pA in standby at tt (``doc/row_periphery.rst``).
       The control block's RWL, CWL and WLX drivers sit on a header of their own; its
       standby current at tt is 25.5 nA (``tclsh study/replica_ratio.tcl -samples 50 -resume 1`` (``study/replica_ratio.md``)).
       The pattern bench reads straight out of a standby cycle at every corner, ss_cold
       and tt_0v8 among them, with no wrong bit on the macro schematic (Write and read
       pattern test, section 5); the standby current of the macro schematic is 44.2 nA
       at tt (Standby leakage). The layout item stays in ``sram16x16:spec:pattern``.
   * - T2-8
     - serious
     - RWL fires on every access, so the replica detector ends a write after one read
       loop, under the flip time at fs and 125 C.
     - RWL fires only on a read. A write's wordline ends on the write replica alone,
       and the precharge returns after the write pulse.
     - RWL and CWL are NANDs of wl_en and the latched read, and the write's wordline
       ends on the write replica alone; ``tclsh study/replica_ratio.tcl -samples 50`` (``study/replica_ratio.md``), write columns.
   * - T2-9
     - serious
     - A write replica drawn in lvt moves by at most 1.5 times over the corners, while
       the write it stands for moves by 4 to 6 times, so a pulse with margin at tt ends
       before the write at the slow and cold corners.
     - The write replica's cell, mux and driver copies are the column's own standard
       devices, and only its flip detector may be lvt.
     - The write replica is a column_slice, the column's own devices, with a cell of
       the bitcell's sizes; only the flip detector is lvt (``schematic/control_write.tcl``
       refuses other copies). Every mismatch sample run wrote its cell before the pulse
       ended (``tclsh study/replica_ratio.tcl -samples 50 -resume 1`` (``study/replica_ratio.md``)). The 10 failed writes of the first mismatch run at
       fs_cold were a WE latch that had not passed WE, not the write replica (P7-6).

5. Cases found in the column periphery
======================================

The cases below were found while the column slice was drawn and run on its extracted
netlists at every corner. Each is covered by a row of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - C4-1
     - serious
     - At 1.0 V a pfet_01v8 of 0.84/0.15 um carries 1.4 uA at sf and -40 C against
       66 uA for the nfet. A pass-gate input latch with pfets at L = 0.20 um took
       19.5 ns to take falling data there, and in the extracted slice the NOR of CLK
       and ACC took 17 ns to reopen the latch after an access, so the next write took
       the old data.
     - Every pfet that drives an edge of the slice is pfet_01v8_lvt (13.1 uA at
       0.84/0.35 um there). Those off in standby with the supply across them are at
       L = 0.50 um, 0.231 nA/um at tt; the latch is written from both sides.
     - ``spec:slice_write`` and ``spec:slice_read`` at all twelve corners on the
       extracted slice; the standby current, 2.34 nA a slice at tt against a hand
       count of 2.53 nA (``doc/column.rst`` sections 6 to 8).
   * - C4-2
     - serious
     - A write driver that only pulls one data line low leaves the other bitline
       floating. At ss and -40 C the accessed cell discharged it to 0 V before it
       flipped, and the cell came out of the write with both nodes low.
     - The driver holds the other data line high through lvt pfets while WEN is
       high.
     - ``spec:slice_write`` and ``spec:slice_read`` at ss_cold and the other corners.
   * - C4-3
     - serious
     - With standard precharge pfets of 0.42/0.15 um the sense amplifier took 82 ns to
       reset after a decision at sf and -40 C on the extracted slice, because it must
       also recharge the tail node through the input pair.
     - The precharge pfets are pfet_01v8_lvt at 0.42/0.35 um, on in standby; the
       reset takes 3.45 ns there and 6.46 ns at tt and 0.8 V.
     - ``spec:slice_read`` (reset time printed at every corner), ``spec:offset``
       on the changed amplifier (3 sigma span -30.77 to 28.97 mV), ``doc/sense_amp.rst``.
   * - C4-4
     - moderate
     - The data lines of the first slice carried 29.8 fF and 25.0 fF of wiring, with
       4.7 fF between them, which adds to the bitline's load in every read and
       unbalances the two sides.
     - The amplifier is turned over under the write driver, the data lines are kept
       apart on the mux's tracks, and the two drives are mirror images: 19.95 fF and
       18.81 fF with 3.42 fF between them. The rest comes with a 4:1 mux, so the
       read-path study takes the data lines' load from the extracted slice.
     - Extraction of column_slice in the sign-off run (``doc/column.rst`` section 4).
       The read-path study is not built: ``unbuilt:study:replica_ratio``.
   * - C4-5
     - minor
     - Setup plus hold of the input latch is over the 1 ns stretch row at tt_cold,
       ss_cold, sf_cold and fs_cold (1.19 to 2.08 ns on the extracted cell), mostly
       the clock delay to PC.
     - Four latch designs were tried (``doc/column.rst`` section 5). The row is a
       stretch row and the miss is listed.
     - The setup_hold bench in the sign-off run, and
       ``unbuilt:bench:setup_hold:cold_corners`` in ``signoff/pending``.


6. Cases found in the row periphery
===================================

The cases below were found while the row periphery was drawn and its benches run on the
extracted cells, and R6-5 on the macro's decks with the drawn cells extracted. The row
periphery's benches hold no row of the sign-off; their figures are in
``doc/row_periphery.rst`` with the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - R6-1
     - serious
     - The header, a standard pfet, cannot supply a wordline's charge at 1.0 V at sf
       and -40 C: VVDD sagged to 0.71 V on the schematic, and the extracted wordline
       reached only 0.80 V in 20 ns.
     - Each group of drivers carries 100 fF of nfet_01v8 gate capacitance on VVDD, from
       which the rising wordline draws its charge, and the header is 12 um wide. The
       extracted rise at sf and -40 C is 1.28 ns to half supply and 4.61 ns from 10
       to 90%.
     - The wordline bench at the twelve corners (``doc/row_periphery.rst`` section 5).
   * - R6-2
     - moderate
     - Waking VVDD and its gate capacitance through the header takes 33.5 ns at sf and
       -40 C and 35.5 ns at tt and 0.8 V.
     - The wake-up is a CE-to-CLK setup of the macro at those corners, which the
       control block and the pattern bench's read out of standby must honour.
     - The wakeup bench (``doc/row_periphery.rst`` section 7). The pattern bench is
       not built: ``sram16x16:spec:pattern``.
   * - R6-3
     - moderate
     - Two drivers' rise delays differ by 34.2 ps (one sigma) at tt and 85.4 ps at sf
       and -40 C on the extracted cells, against 25 to 38 ps for three lvt stages in
       the plan.
     - The spread enters the read's timing budget as measured.
     - The wordline bench with 50 samples at tt and sf_cold. The read-path study is
       not built: ``unbuilt:study:replica_ratio``.
   * - R6-4
     - minor
     - WLEN carries 47.4 fF of wiring along the predecoded-line channel of the extracted
       row periphery, besides the sixteen NANDs' gates.
     - The control block's WLEN driver is sized for it.
     - Extraction of row_periphery in the sign-off run. The control block is not
       built: ``unbuilt:cell:control``.
   * - R6-5
     - serious
     - With the drawn row periphery and cells extracted, a read of a new row fails at
       ss_cold, sf_cold and tt_0v8, because the predecoded lines are not up when WLEN
       rises.
     - Open.
     - ``sram16x16:spec:pattern``.


7. Cases found in the read path
===============================

The cases below were found while the control block was designed on schematics and run in
the bench of one bit of ``bench/lib/readpath.tcl``. Their figures are in
``study/replica_ratio.md`` and ``doc/read_path.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - P7-1
     - serious
     - With the drivers of PRE, SE and WLEN on the header's rail, VVDD sagged to 0.65 V
       at tt, PRE reached 0.79 V and the replica bitline's precharge stayed half on, so
       RBL did not fall.
     - The large drivers sit on VDD with lvt pull-ups at L = 0.50 um; only the row
       copies (RWL, CWL, WLX) sit on VVDD, with 36 fingers of gate capacitance.
     - The study's nominal runs at twelve corners; standby of the control block
       25.5 nA at tt.
   * - P7-2
     - serious
     - At fs and 125 C the off lvt pfets of the precharge, mux and data lines leak
       about 2 uA into a bitline at 0.9 V, against a cell current of 7.6 uA, so the
       main bitline fell at half the expected rate while the replica did not, and the
       split there was 129 mV against 346 mV at tt.
     - XRK, six off lvt pfets on RBL, gives the replica bitline a like leakage. The
       split at fs_hot rose to 172 mV. Longer precharge devices (L = 0.50 um) on the
       schematic slice gave 28% more split at fs_hot; the signed-off slice is not
       changed.
     - Study nominal runs; the schematic experiment is recorded in
       ``doc/read_path.rst`` section 5.
   * - P7-3
     - serious
     - The detector's trip on a slow ramp spreads from 0.31 V at sf_cold to 0.75 V at
       fs_hot, wider than its DC trip, so the split spreads from 172 to 799 mV over
       the corners (n = 1) and the ff stretch row is missed.
     - Three-stage detectors with the first stage lightly loaded, and the copy built
       alike. A ratioed detector was tried and spread more. The miss is recorded.
     - Study nominal runs: with the design as drawn the split spreads from 241 to 803 mV,
       497 and 323 mV at ff_cold and ff_hot, so the stretch row stays missed.
   * - P7-4
     - serious
     - With n = 1 the least split in mismatch was 77.8 mV at fs_cold in 40 completed
       samples, with t_SE - t_WL spread by 0.96 ns (one sigma) there. One cell's read
       current spreads by 19.6% at fs_cold against 9.1% at tt, and the single replica
       cell's spread reached the window whole.
     - n = 2 with XRL at five fingers and XRK at twelve, so that the replica current is
       the mean of two cells on about twice the capacitance, and the detector's first
       inverter at four nfet fingers, which lowers its trip at the fs corners (698 mV at
       fs_hot against 771 mV). Least split 122.8 mV at fs_cold, 162.9 mV at fs_hot.
     - ``tclsh study/replica_ratio.tcl -samples 50 -resume 1`` (``study/replica_ratio.md``,
       mismatch and budget tables); held by ``sram16x16:spec:bl_diff_mc_worst``.
   * - P7-5
     - serious
     - Access at tt is 11.18 ns from CLK to Q in the one-bit bench, over the 10 ns row.
       In a copy of the study's tt deck that saves the inner nodes, SE rises at 7.24 ns,
       the amplifier's output at 8.77 ns and Q at 11.18 ns: the output latch's four gates
       of lvt pfets at L = 0.50 um take 2.4 ns.
     - Not mended here; the column slice's amplifier output and output latch are the
       part to speed up, and the access row is measured on the macro.
     - Study nominal runs; held by ``sram16x16:spec:access``.
   * - P7-6
     - serious
     - In the first mismatch run 10 of 50 writes at fs_cold failed. In sample 1 WEL
       reached only 0.39 V by the next CLK edge: the WE latch's two nfet_01v8 of
       0.42 / 0.15 um in series drove the eleven gates on WELB, so no write pulse came.
       The report of that run had put the failures down to the write replica.
     - Latch devices at 1.00 um, the latch's own node buffered to WELB, OPEN and OPENB
       on driver sizes, and the cycle table's low phase at least the WE latch time
       measured in each corner's run.
     - The WE latch columns of ``study/replica_ratio.md`` (nominal and mismatch), and
       ``tests/readpath.test`` (readpath-cycle-latch, readpath-latch-missing,
       readpath-latch-latest).

8. Cases of the review of the read path on schematics
=====================================================

The cases below come from the review of the first read-path study. T3-3 is mended by the
bitcell at access 0.63/0.90 (``doc/bitcell.rst`` section 10), and T3-5 is a fault of the
configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - T3-3
     - serious
     - One cell's read current at access 0.42/0.45 spreads by 19.6% at fs_cold on the
       extracted frame, so the least of 50 samples lay at 0.51 of the nominal split, and
       no replica of at most 16 rows could set a least of 100 mV there.
     - Access 0.63/0.90 with pull-down 0.96/0.15: 6.48% at fs_cold and 3.67% at tt on
       the extracted frame, 8.61% for a cell against one replica cell at fs_cold, worst
       read SNM 183.3 mV and write trip 230.6 mV at 1.0 V (91.0 and 165.5 mV at 0.8 V).
       The cell, its frames, variants and range-edge frames, the column slice (21.80 um)
       and the row periphery (11.02 um a group) are drawn again and signed off; the
       wordline driver's pull-up is widened to 3.00 um (rise 1.014 ns at tt against
       0.936 ns).
     - ``tclsh study/access_size.tcl -jobs 8`` (``study/access_size.md``, six sizes at
       seven corners); the rows snm, write_trip, snm_0v8, write_trip_0v8, slice_read and
       slice_write and drc, lvs and pex of every cell in the sign-off run. The split that
       the new spread gives is still to be shown by the read-path study
       (``sram16x16:spec:bl_diff_mc_worst``).
   * - T3-5
     - moderate
     - Random fault draw: column mux pfet XMP at half width (0.50/0.35). Every
       signed-off check passes, and the split reaching the amplifier through the mux is
       measured nowhere.
     - The fault mux_pfet_halved is an entry of the configuration, patched in the
       column's parameter file and the typed-out mux schematic. With the mux pfet now at
       1.50/0.50 the fault halves it to 0.75/0.50. It stays listed with its figures:
       slice_read 0 errors and slice_write written at all twelve corners, the data-line
       split of slice_read 0.4% (fs_cold) to 10.8% (ss_cold) lower. On the macro
       schematic the fault does not lower the split at the amplifiers: the bitline
       split at SE rises by 26 to 33% at the eleven 1.0 V corners and dl_split_mv by 3
       to 13% at ten of them (0.8% lower at sf_cold), because the bitline carries less
       of the data line's capacitance. No row with a least sees it; the stretch row
       bl_diff_ff does (370.9 mV at ff_cold against 300 mV, 283.6 mV without the
       fault), but a stretch row gates nothing: a fault entry on it was tried, and the
       faults check reported that it judged nothing. The fault stays listed.
     - The faults check of the sign-off run, and the read bench on the faulted macro
       schematic (Macro on schematics, section 6); held by
       ``sram16x16:faults:mux_pfet_halved``.

9. Cases of the review of the read path, settled on schematics
==============================================================

The cases below come from the same review and are mended in the control block and replica
column on schematics (``doc/read_path.rst``). Their runs are those of
the reports Replica ratio of the read path, Replica cut 30% short and Cost of one mismatch
read sample.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - T3-1
     - serious
     - Access was 11.18 ns at tt on the bench of one bit against 10 ns after extraction:
       the copy segment put the wordline 3.0 ns after RWL, and the output latch took
       2.4 ns from the amplifier's decision to Q.
     - The copy segment is gone; RWL and a gate copy of nine inverters both wait for
       PRE, and the output latch passes the decision to Q in 0.66 ns at tt. Access is
       9.79 ns at tt, under the 10 ns row and over the 6.5 ns aimed at; the rest lies
       in PRE and RWL before the replica starts and in the amplifier, and stays open.
     - The nominal runs of the study; held by ``sram16x16:spec:access``.
   * - T3-2
     - serious
     - replica_short could not fail bl_diff_mc_first10, because gate and leakage loads on
       RBL made three quarters of C_rbl and a 30% cut moved the split by 0 to 10%.
     - RBL carries the cells, precharge and detector input only; n = 1, r = 16, and the
       cut has floor(0.7 r) = 11 rows. At fs_hot, the corner of least split, the same 50
       seeds give a least of 116.7 mV at r = 16 and 83.0 mV at r = 11.
       bl_diff_mc_first10 and its pending row are retired; bl_diff_mc_worst is set to
       fs_hot.
     - ``tclsh study/replica_ratio.tcl -short 50 -corners fs_hot``, and the fault
       replica_short on the schematic item of bl_diff_mc_worst in the sign-off run of the
       macro on schematics: least 103.8 mV with the cut against 121.1 mV without, so the
       fault is uncaught there and listed (``sram16x16:faults:replica_short``, Macro on
       schematics, section 5).
   * - T3-4
     - moderate
     - The mismatch runs skipped ss_cold, tt_0v8 and 24 samples of tt_cold.
     - Every 1.0 V corner and tt_0v8 is in the run list, seed by seed over the corners,
       and a sample not run counts as a miss in the report. All 600 samples ran, in parts with ``-resume 1``, and no run failed.
     - The mismatch table of the study (Read path and control block, section 5).
   * - T3-6
     - moderate
     - One run of the bench of one bit took 129 s and 1.21 GB at tt, too slow for the
       macro's read rows.
     - A read-only sample that ends 0.5 ns after the amplifier's decision takes 23.0 s
       and 1.28 GB at tt at a 50 ps step, the coarsest step within 1 mV (100 ps moves
       the split by 7.5 mV). On the macro schematic a mismatch sample is one read of
       address 63, preloaded by currents out of the cells' low nodes instead of .ic,
       which cost 60 to 165 s in the operating point, and stops once every amplifier has
       decided. It takes 23.4 s and holds 2.32 GB at tt. The memory is that of the
       3,540 devices once set up (2.37 GB in a probe run that simulates nothing), which
       no step, window or saved net changes, so the 2 GB aim stays missed.
     - ``tclsh study/read_cost.tcl`` and tests/read_cost.test; the macro's figures in
       ``tclsh study/macro_cost.tcl`` and the probe runs (Macro on schematics, section 9).
   * - T3-7
     - serious
     - t_fix was 1.06 ns at tt and 1.37 ns at fs_cold, so the split followed gate delays
       and not r.
     - The gate copy stands for the detector's lag and the SE gates; t_fix is
       -0.81 to 0.03 ns at 1.0 V and the share of t_rbl in t_SE - t_WL is 0.99 to
       1.37, measured at every corner with r by hand beside it; r_short = floor(0.7 r).
     - The stages table of the study; tests readpath-stages and readpath-hand-rows.
   * - T3-8
     - serious
     - At fs_hot the bitline and data line lost 2.3 to 2.8 uA through off lvt pfets at
       L = 0.35 um while RBL lost 0.3 uA.
     - Every read-off pfet of the column (XPC, XEQ, XMP, XDC, XDE, XWP) is drawn at
       L = 0.50 um; at fs_hot the bitline's leakage is 11.6 mV/ns of its 120 mV/ns slope
       and RBL's 5.3 mV/ns, and fs_hot and ff_hot are in the mismatch runs.
     - The inputs table of the study; slice_read and slice_write of the sign-off run.
   * - T3-9
     - serious
     - At 60 s a sample the sign-off run would take at least 270 core-minutes.
     - A read sample is aimed at 30 s; it takes 23.0 s at tt on the bench of one bit
       (T3-6). The macro benches' set-up, run time and memory and the whole sign-off
       run's wall time are in the macro's datasheet: 35.5 minutes and 153 core-minutes
       at ``-j 8``, 99.9 minutes and 173 core-minutes at ``-j 2`` on a machine that ran
       other simulations beside it, both under the 200 core-minutes.
     - ``tclsh study/macro_cost.tcl`` and the sign-off runs named in Macro on
       schematics, section 9.
