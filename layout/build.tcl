# ----------------------------------------------------------------------------
# build.tcl   builds every cell into build/mag and build/gds
# ----------------------------------------------------------------------------
# Run from build/ by the Makefile, under Magic with the kit's magicrc.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {geometry bitcell mos guard_ring sense_amp column row params} {
    source [file join $root layout lib $library.tcl]
}

drc off
snap internal
file mkdir mag gds
set saved {}
set signed {}

# Bitcell and its frames
source [file join $root layout params bitcell.tcl]
set plan [bitcell::cell bitcell $bitcell_sizes]
set strap_height [bitcell::strap bitcell_strap $plan]
bitcell::frame bitcell_frame bitcell bitcell_strap $plan $strap_height
bitcell::array2x2 bitcell_array2x2 bitcell bitcell_strap $plan $strap_height
lappend saved bitcell bitcell_strap bitcell_frame bitcell_array2x2
lappend signed bitcell_frame bitcell_array2x2

# Frame and tile at each edge of the generator's range, one parameter file
# each
foreach path [lsort [glob -nocomplain [file join $root layout params bitcell_*.tcl]]] {
    set edge [string range [file rootname [file tail $path]] 8 end]
    unset -nocomplain bitcell_sizes
    source $path
    set plan [bitcell::cell bitcell_$edge $bitcell_sizes]
    set strap_height [bitcell::strap bitcell_strap_$edge $plan]
    bitcell::frame bitcell_frame_$edge bitcell_$edge bitcell_strap_$edge $plan $strap_height
    bitcell::array2x2 bitcell_array2x2_$edge bitcell_$edge bitcell_strap_$edge $plan $strap_height
    lappend saved bitcell_$edge bitcell_strap_$edge bitcell_frame_$edge bitcell_array2x2_$edge
    lappend signed bitcell_frame_$edge bitcell_array2x2_$edge
}

# Variants of the replica column and dummy row, each framed with the
# bitcell's strap. The edge frames above left plan and strap_height at their
# own sizes.
set sizes [params::read [file join $root layout params bitcell.tcl] bitcell_sizes]
load bitcell_strap
set strap_height [expr {[lindex [property FIXED_BBOX] 3] * [lindex [cif scale out] 0]}]
foreach variant {replica load dummy} {
    set plan [bitcell::cell bitcell_$variant $sizes $variant]
    bitcell::frame bitcell_${variant}_frame bitcell_$variant bitcell_strap $plan $strap_height $variant
    lappend saved bitcell_$variant bitcell_${variant}_frame
    lappend signed bitcell_${variant}_frame
}

# Sense amplifier in its rings
source [file join $root layout params sense_amp.tcl]
set sense [sense_amp::cell sense_amplifier $sense_amp_sizes $sense_amp_ring_spacing]
lappend saved sense_amplifier_core sense_amplifier
lappend signed sense_amplifier

# Column periphery of one bit, pitch-matched to four bitcell columns
set column_sizes [column::check [params::read [file join $root layout params column.tcl] column_sizes]]
# The edge frames above left bitcell_sizes at their own sizes
set cell_plan [bitcell::plan [params::read [file join $root layout params bitcell.tcl] bitcell_sizes]]
set geometry [column::geometry $cell_plan [dict get $sense spineX]]
set parts [dict create]
foreach {part cell procedure} {
    precharge precharge          precharge
    mux       column_mux         mux
    write     write_driver_latch write_driver
    output    output_latch       output_latch
} {
    dict set parts $part [list $cell [column::$procedure $cell $column_sizes $geometry]]
    lappend saved $cell
    lappend signed $cell
}
load sense_amplifier
select top cell
set scale [lindex [cif scale out] 0]
set box [lmap value [box values] {expr {$value * $scale}}]
dict set sense box $box
dict set sense ring [expr {[lindex [guard_ring::centre [dict get $sense coreBox] $sense_amp_ring_spacing] 2]}]
dict set parts sense [list sense_amplifier $sense]
column::slice column_slice $geometry $parts
lappend saved column_slice
lappend signed column_slice

# Row periphery, a group of four rows and a tap strap wide
set row_sizes [row::check [params::read [file join $root layout params row.tcl] row_sizes]]
set row_geometry [row::geometry $cell_plan 1.7]
foreach {cell procedure} {
    row_driver      driver
    row_nand        nand
    wordline_header header
    predecoder      predecoder
} {
    dict set row_parts $cell [row::$procedure $cell $row_sizes $row_geometry]
    lappend saved $cell
    lappend signed $cell
}
row::periphery row_periphery $row_geometry $row_parts
lappend saved row_periphery
lappend signed row_periphery

# Write every cell, then one GDS for each signed-off cell
cd mag
foreach cell $saved {
    load $cell
    select top cell
    save $cell
}
cd ..
foreach cell $signed {
    load $cell
    select top cell
    gds write gds/$cell.gds
}
puts "BUILD DONE"
quit -noprompt
