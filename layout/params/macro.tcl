# ----------------------------------------------------------------------------
# macro.tcl   shape of the sram16x16 array
# ----------------------------------------------------------------------------
# Read by schematic/macro_write.tcl, and by the macro's benches. The replica
# column's r, n and h are in control.tcl. Each group of `mux` columns
# shares one column slice, so there are columns / mux bits.

set macro_shape {
    rows     16
    columns  16
    mux      4
}
