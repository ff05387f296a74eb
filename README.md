# vane-replica

A self-timed 16x16 SRAM macro on SKY130 at 1.0 V for very low standby leakage, and the
library of Magic Tcl layout generators it is built from. Schematics and testbenches are
drawn in xschem and simulated in ngspice with the kit's combined model library.

## 1. Set-up

The machine must have Magic, netgen, ngspice, xschem and KLayout, the sky130A kit under
`$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`, which the project
needs and does not contain. Two commands cover the work:

    make          # every layout, netlist and bench deck, from source, into build/
    make test     # the unit tests, then signoff run signoff/sram16x16.toml

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. Items that are not
met yet stand in `signoff/pending`, which CI prints after every run.

## 2. Layout of the repository

The following folders hold the sources.

| Folder          | Contents                                                        |
|-----------------|-----------------------------------------------------------------|
| layout/lib/     | Magic Tcl generators                                            |
| layout/params/  | Device sizes shared by a layout and its schematic               |
| schematic/resize.tcl | Checks the drawn bitcell's sizes against its parameters and types out the range-edge netlists |
| schematic/column_write.tcl, row_write.tcl, control_write.tcl, macro_write.tcl | Type out the column and row periphery's, the control block's and the macro's schematics from their parameter files |
| layout/build.tcl| Builds every cell into build/mag and build/gds                  |
| schematic/      | xschem schematics and symbols of the cells                      |
| bench/          | xschem testbenches, post scripts, the macro's command benches (read, pattern, leakage) and the measuring library |
| study/          | Hand analyses, the read-path study and the macro's cross-checks, cost and dummy-row check, run outside CI |
| signoff/        | Sign-off configuration, locked limits and the pending list      |
| doc/            | Datasheet sections and the design review table                  |
| tests/          | tcltest suites, own cases, fixtures and fault patches           |

## 3. Cells signed off

| Cell              | Contents                                                   |
|-------------------|------------------------------------------------------------|
| bitcell_frame     | One 6T bitcell with the tap strap on its supply edge       |
| bitcell_array2x2  | Four bitcells mirrored in X and Y, between two tap straps  |
| bitcell_frame_EDGE, bitcell_array2x2_EDGE | The same at an edge of the generator's size range (least, greatest, skewed, wide_pullup), sized from `layout/params/bitcell_EDGE.tcl` |
| bitcell_replica_frame, bitcell_load_frame, bitcell_dummy_frame | A variant of the bitcell with the tap strap: QB tied to VDD (replica column), access gates on VSS (load cells), no bitline contacts and gates on RWL (dummy row) |
| sense_amplifier   | StrongARM sense amplifier with an interdigitated lvt input pair, inside a well ring and a substrate ring |
| precharge         | Precharge and equaliser of four columns                    |
| column_mux        | 4:1 transmission-gate mux onto the data lines, with their precharge |
| write_driver_latch| Write driver with its input latch                          |
| output_latch      | Output latch, set only while LE is high                    |
| column_slice      | Column periphery of one bit, four columns wide: the five cells above stacked and joined |
| row_driver        | Wordline drivers of a group of four rows, pull-ups on the switched rail VVDD |
| row_nand          | Row NAND3s of a group of four rows                         |
| predecoder        | 2-to-4 predecoder on VVDD                                  |
| wordline_header   | Header that cuts VVDD off in standby                       |
| row_periphery     | Row decoder and wordline drivers of sixteen rows           |

The macro, sram16x16, is on schematics only: its control block, replica column, dummy
rows and write replica have no layout yet, and its rows are measured on the schematic.

The datasheets are `doc/bitcell.rst`, `doc/sense_amp.rst`, `doc/column.rst`,
`doc/row_periphery.rst`, `doc/read_path.rst`, `doc/macro.rst`, `doc/pattern.rst` and
`doc/leakage.rst`, and the findings of the design review with the tests that cover
them are in `doc/design_review.rst`. The cell names `sense_amplifier`, `write_driver_latch`
and `row_driver` differ from the parts' names because the kit's SRAM macros, which are on
Magic's search path, hold cells named `sense_amp`, `write_driver` and `wordline_driver`. The
generators refuse any cell name found there.
