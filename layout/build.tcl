# ----------------------------------------------------------------------------
# build.tcl   builds every cell into build/mag and build/gds
# ----------------------------------------------------------------------------
# Run from build/ by the Makefile, under Magic with the kit's magicrc.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {geometry bitcell mos guard_ring sense_amp} {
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

# Sense amplifier in its rings
source [file join $root layout params sense_amp.tcl]
sense_amp::cell sense_amplifier $sense_amp_sizes $sense_amp_ring_spacing
lappend saved sense_amplifier_core sense_amplifier
lappend signed sense_amplifier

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
