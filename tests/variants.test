# ----------------------------------------------------------------------------
# variants.test   replica, load and dummy bitcells from one generator
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root schematic resize.tcl]

set nominal [resize::params [file join $root layout params bitcell.tcl]]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Variant names
# ----------------------------------------------------------------------------

test variant-known {every variant that the generator draws is accepted} -body {
    lmap variant {cell replica load dummy} {refusal [list bitcell::variant $variant]}
} -result {accepted accepted accepted accepted}

# Names one letter off, in case or in number, and an empty one
foreach {case name} {plural replicas capital Replica short dumm empty {}} {
    test variant-unknown-$case "the variant '$name' is refused" -body {
        refusal [list bitcell::variant $name]
    } -result "bitcell: unknown variant '$name', not one of cell, replica, load, dummy"
}

# Outside Magic, a cell that got as far as drawing would fail on magic::path
test variant-refused-before-drawing {a cell of an unknown variant is refused before anything is drawn} -body {
    refusal [list bitcell::cell variant_nokit $nominal nokit]
} -result {bitcell: unknown variant 'nokit', not one of cell, replica, load, dummy}

test variant-frame-refused {a frame of an unknown variant is refused} -body {
    refusal [list bitcell::frame variant_nokit_frame bitcell bitcell_strap [bitcell::plan $nominal] 1.7 nokit]
} -result {bitcell: unknown variant 'nokit', not one of cell, replica, load, dummy}

test variant-wordline {only the dummy names its wordline rail RWL} -body {
    lmap variant {cell replica load dummy} {bitcell::wordline $variant}
} -result {WL WL WL RWL}

# ----------------------------------------------------------------------------
# Outline, in Magic
# ----------------------------------------------------------------------------

# Draws the bitcell and each variant from one parameter file, and prints
# for each its fixed box, the box of its paint and whether the generator
# returned the bitcell's plan
proc outlines {params} {
    set folder [file join $::root build tests variants]
    file mkdir $folder
    set script [file join $folder outline.tcl]
    set channel [open $script w]
    foreach library {geometry bitcell params} {
        puts $channel [list source [file join $::root layout lib $library.tcl]]
    }
    puts $channel {drc off}
    puts $channel {snap internal}
    puts $channel [list set sizes [params::read $params bitcell_sizes]]
    puts $channel {
        set reference [bitcell::plan $sizes]
        foreach variant {cell replica load dummy} {
            set plan [bitcell::cell variant_outline_$variant $sizes $variant]
            select top cell
            puts "OUTLINE $variant [property FIXED_BBOX] [box values] [expr {$plan eq $reference}]"
        }
        quit -noprompt
    }
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^OUTLINE (\S+) (.*)$} $line -> variant values]} {
            dict set found $variant $values
        }
    }
    return $found
}

proc sameOutline {found} {
    set cell [dict get $found cell]
    lmap variant {replica load dummy} {expr {[dict get $found $variant] eq $cell}}
}

test variant-outline {each variant has the bitcell's plan, fixed box and extent} -body {
    set nominal_outlines [outlines [file join $root layout params bitcell.tcl]]
    list [dict size $nominal_outlines] [sameOutline $nominal_outlines] [lindex [dict get $nominal_outlines cell] end]
} -result {4 {1 1 1} 1}

# The least edge is 0.38 um lower than the nominal cell, so a variant that
# kept a size of its own would stand out
test variant-outline-moves {the variants follow a change of the parameter file} -body {
    set least [outlines [file join $root layout params bitcell_least.tcl]]
    set nominal_outlines [outlines [file join $root layout params bitcell.tcl]]
    list [sameOutline $least] \
         [expr {[lrange [dict get $least dummy] 0 3] ne [lrange [dict get $nominal_outlines dummy] 0 3]}]
} -result {{1 1 1} 1}

# ----------------------------------------------------------------------------
# Schematic sizes
# ----------------------------------------------------------------------------

# Sizes of the bitcell devices drawn in an xschem sheet
proc drawnSizes {text} {
    set sizes [dict create]
    foreach {match device w l} [regexp -all -inline {name=(XP[DGU][12]) W=(\S+) L=(\S+)} $text] {
        dict set sizes $device w $w
        dict set sizes $device l $l
    }
    return $sizes
}

# The netlists of the variants are not resized, so their sheets must carry
# the parameter file's sizes for LVS
test variant-schematic-sizes {every variant's sheet carries the parameter file's sizes} -body {
    lmap variant {replica load dummy} {
        resize::differences [drawnSizes [slurp [file join $root schematic bitcell_$variant.sch]]] $nominal
    }
} -result {{} {} {}}

test variant-schematic-differs {a sheet with one size changed is reported} -body {
    set text [slurp [file join $root schematic bitcell_replica.sch]]
    resize::differences [drawnSizes [string map {{name=XPD1 W=0.96 L=0.15} {name=XPD1 W=0.96 L=0.155}} $text]] $nominal
} -result {{XPD1 l is 0.155 in the netlist and 0.15 in the parameters}}

cleanupTests
