# Pattern bench on a dummy row of ordinary cells

Written by `tclsh study/dummy_row_check.tcl`, which applies the planted case
tests/faults/dummy_row_contacts.patch to a copy of the project in
build/study/dummy_row_check, types out the control block's and the macro's schematics
again and runs `signoff sim signoff/sram16x16.toml pattern --schematic` at each corner.
In the copy, RWL's dummy row is sixteen ordinary bitcells on the main bitlines (the
failing case of DR-5), each set to 0 before the first access.

| Corner | Wrong bits |
|---|---|
| tt | 61 |
| tt_cold | 61 |
| tt_hot | 61 |
| ss_cold | 61 |
| ss_hot | 61 |
| ff_cold | 61 |
| ff_hot | 61 |
| sf_cold | 61 |
| sf_hot | 61 |
| fs_cold | 61 |
| fs_hot | 57 |
| tt_0v8 | 59 |

Fewest wrong bits: 57 at fs_hot.
The case is caught at every corner run.
