# ----------------------------------------------------------------------------
# build.tcl   builds every cell into build/mag and build/gds
# ----------------------------------------------------------------------------
# Run from build/ by the Makefile, under Magic with the kit's magicrc.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {geometry bitcell} {
    source [file join $root layout lib $library.tcl]
}
source [file join $root layout params bitcell.tcl]

drc off
snap internal
file mkdir mag gds

# Bitcell and its frames
set plan [bitcell::cell bitcell $bitcell_sizes]
set strap_height [bitcell::strap bitcell_strap $plan]
bitcell::frame bitcell_frame bitcell bitcell_strap $plan $strap_height
bitcell::array2x2 bitcell_array2x2 bitcell bitcell_strap $plan $strap_height

# Write every cell, then one GDS for each signed-off cell
cd mag
foreach cell {bitcell bitcell_strap bitcell_frame bitcell_array2x2} {
    load $cell
    select top cell
    save $cell
}
cd ..
foreach cell {bitcell_frame bitcell_array2x2} {
    load $cell
    select top cell
    gds write gds/$cell.gds
}
puts "BUILD DONE"
quit -noprompt
