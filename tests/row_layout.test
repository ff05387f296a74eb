# ----------------------------------------------------------------------------
# row_layout.test   row periphery sizes and the geometry of a group
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {geometry mos guard_ring bitcell column row params} {
    source [file join $root layout lib $library.tcl]
}
set row_sizes [params::read [file join $root layout params row.tcl] row_sizes]
set bitcell_sizes [params::read [file join $root layout params bitcell.tcl] bitcell_sizes]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc resized {args} {
    set sizes $::row_sizes
    foreach {entry key value} $args {
        dict set sizes $entry $key $value
    }
    refusal [list row::check $sizes]
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

test row-sizes {the parameter file as drawn is accepted} -body {
    resized
} -result accepted

test row-missing {an entry with no size fails} -body {
    refusal {row::check [dict remove $::row_sizes XDP]}
} -result {row: no size for XDP}

test row-garbled {a garbled length fails} -body {
    resized XAN l 0.15u
} -result {row: XAN l is '0.15u', not a size in um}

test row-model {a model that the generator cannot draw fails} -body {
    resized XH model nokit_pfet
} -result {row: XH model nokit_pfet is not drawn here}

test row-fingers {a finger count that is not a whole number fails} -body {
    resized XH fingers 8.5
} -result {row: XH fingers is '8.5'}

# ----------------------------------------------------------------------------
# Geometry of a group of four rows
# ----------------------------------------------------------------------------

# Hand values: a strap of 1.7 um and rows of 2.33 um, rows 0 and 2 mirrored
# so that their wordline rails, 0.24 um from the bitline edge, lie at the
# top of the row
test row-geometry {row centres and wordline rails of a group} -body {
    set geometry [row::geometry [bitcell::plan $::bitcell_sizes] 1.7]
    list [dict get $geometry pitch] [dict get $geometry centres] [dict get $geometry wordlines]
} -result {11.020 {2.865 5.195 7.525 9.855} {3.790 4.270 8.450 8.930}}

test row-centred-edge {a strip that would cross the cell's edge is moved in} -body {
    set strip [column::strip $::row_sizes XAP {WLEN PB3 PA} {WLB3 VDD WLB3 VDD}]
    set width [dict get [mos::stripPlan $strip] width]
    lassign [row::centred [list $strip 8.28] 9.22] placed x
    format %.3f [expr {$x + $width}]
} -result 8.920

test row-centred-inside {a strip inside the cell keeps its centre} -body {
    set strip [column::strip $::row_sizes XAN {WLEN PB0 PA} {WLB0 M0A M0B VSS}]
    set width [dict get [mos::stripPlan $strip] width]
    lassign [row::centred [list $strip 4.52] 9.22] placed x
    format %.3f [expr {$x + $width / 2.0}]
} -result 4.520

cleanupTests
