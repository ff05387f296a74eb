# ----------------------------------------------------------------------------
# sizes.test   bitcell size range, floorplan picks and netlist writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases resize]
source [file join $root schematic resize.tcl]

set nominal [resize::params [file join $root layout params bitcell.tcl]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Nominal sizes with some entries replaced: device key value ...
proc sized {args} {
    set sizes $::nominal
    foreach {device key value} $args {
        dict set sizes $device $key $value
    }
    return $sizes
}

# Error message of a size check, or "accepted"
proc refusal {sizes} {
    if {[catch {bitcell::check $sizes} message]} {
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

proc resizeCommand {args} {
    set script [file join $::root schematic resize.tcl]
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]} {
        return [list failed $output]
    }
    return [list passed $output]
}

# ----------------------------------------------------------------------------
# Declared range: every edge accepted, a step past it refused
# ----------------------------------------------------------------------------

test sizes-nominal {the parameter file as drawn is accepted} -body {
    refusal $nominal
} -result accepted

test sizes-edges {every range-edge parameter file is accepted} -body {
    set refused {}
    foreach path [glob [file join $root layout params bitcell_*.tcl]] {
        if {[catch {resize::params $path} message]} {
            lappend refused $message
        }
    }
    set refused
} -result {}

# One case for each kind, key and direction. XPG and XPU widths change on
# both sides, which must agree, and the pull-downs are widened where an
# access device grows past them.
set steps {
    XPD w under {XPD1 w 0.415}                          {XPD1 w 0.415 is under the least 0.42}
    XPD w over  {XPD1 w 1.305}                          {XPD1 w 1.305 is over the greatest 1.30}
    XPD l under {XPD2 l 0.145}                          {XPD2 l 0.145 is under the least 0.15}
    XPD l over  {XPD2 l 1.005}                          {XPD2 l 1.005 is over the greatest 1.00}
    XPG w under {XPG1 w 0.415 XPG2 w 0.415}             {XPG1 w 0.415 is under the least 0.42}
    XPG w over  {XPD1 w 1.30 XPD2 w 1.30 XPG1 w 0.845 XPG2 w 0.845} {XPG1 w 0.845 is over the greatest 0.84}
    XPG l under {XPG2 l 0.145}                          {XPG2 l 0.145 is under the least 0.15}
    XPG l over  {XPG1 l 1.005}                          {XPG1 l 1.005 is over the greatest 1.00}
    XPU w under {XPU1 w 0.415 XPU2 w 0.415}             {XPU1 w 0.415 is under the least 0.42}
    XPU w over  {XPU1 w 0.845 XPU2 w 0.845}             {XPU1 w 0.845 is over the greatest 0.84}
    XPU l under {XPU1 l 0.145}                          {XPU1 l 0.145 is under the least 0.15}
    XPU l over  {XPU2 l 1.005}                          {XPU2 l 1.005 is over the greatest 1.00}
}
foreach {kind key direction change expected} $steps {
    test sizes-$kind-$key-$direction "$kind $key one grid step $direction its range is refused" -body {
        refusal [sized {*}$change]
    } -result "bitcell: $expected of $kind"
}

test sizes-at-least {every device at its least is accepted} -body {
    refusal [sized XPD1 w 0.42 XPD1 l 0.15 XPD2 w 0.42 XPD2 l 0.15 XPG1 w 0.42 XPG1 l 0.15 XPG2 w 0.42 XPG2 l 0.15 \
                 XPU1 l 0.15 XPU2 l 0.15]
} -result accepted

test sizes-off-grid {a size off the 5 nm grid is refused} -body {
    refusal [sized XPD1 l 0.152]
} -result {bitcell: XPD1 l 0.152 is off the 0.005 um grid}

test sizes-pair-width {access devices of unequal width are refused} -body {
    refusal [sized XPG2 w 0.50]
} -result {bitcell: XPG1 and XPG2 must have one width}

test sizes-access-wider {an access device wider than its pull-down is refused} -body {
    refusal [sized XPD2 w 0.42 XPG1 w 0.50 XPG2 w 0.50]
} -result {bitcell: XPG2 is wider than its pull-down XPD2}

# ----------------------------------------------------------------------------
# Missing and garbled sizes
# ----------------------------------------------------------------------------

test sizes-missing-device {a device with no size fails} -body {
    refusal [dict remove $nominal XPU2]
} -result {bitcell: no size for XPU2}

test sizes-missing-key {a device with no length fails} -body {
    refusal [dict replace $nominal XPG1 {w 0.42}]
} -result {bitcell: XPG1 needs exactly w and l, not 'w 0.42'}

test sizes-extra-key {a device with an unknown key fails} -body {
    refusal [dict replace $nominal XPG1 {w 0.42 l 0.45 m 2}]
} -result {bitcell: XPG1 needs exactly w and l, not 'w 0.42 l 0.45 m 2'}

test sizes-unknown-device {an unknown device fails} -body {
    refusal [dict replace $nominal XPQ1 {w 0.42 l 0.15}]
} -result {bitcell: unknown device XPQ1}

foreach {name value} {letters 0.4x empty {} nan nan exponent 4.2e-1 negative -0.42} {
    test sizes-garbled-$name "a width written as '$value' fails" -body {
        refusal [sized XPD1 w $value]
    } -result "bitcell: XPD1 w is '$value', not a size in um"
}

test sizes-not-dictionary {sizes that are not a dictionary fail} -body {
    refusal {XPD1 {w 0.64 l 0.15} XPD2}
} -result {bitcell: sizes are not a dictionary: 'XPD1 {w 0.64 l 0.15} XPD2'}

# ----------------------------------------------------------------------------
# Floorplan picks the greater of the two halves, whichever side it is on
# ----------------------------------------------------------------------------

proc planValues {sizes keys} {
    set plan [bitcell::plan $sizes]
    set values {}
    foreach key $keys {
        lappend values [dict get $plan $key]
    }
    return $values
}

test sizes-plan-widest-pulldown {the well clears the wider pull-down on either side} -body {
    set first  [planValues [sized XPD1 w 1.20 XPD2 w 0.64] {well_left width}]
    set second [planValues [sized XPD1 w 0.64 XPD2 w 1.20] {well_left width}]
    set narrow [planValues $nominal {well_left width}]
    list [expr {$first eq $second}] [expr {[lindex $first 0] > [lindex $narrow 0]}]
} -result {1 1}

test sizes-plan-longest-access {the Q contact clears the longer access gate on either side} -body {
    set first  [planValues [sized XPG1 l 1.00 XPG2 l 0.90] {q_y0 height}]
    set second [planValues [sized XPG1 l 0.90 XPG2 l 1.00] {q_y0 height}]
    set short  [planValues $nominal {q_y0 height}]
    list [expr {$first eq $second}] [format %.3f [expr {[lindex $first 0] - [lindex $short 0]}]]
} -result {1 0.100}

test sizes-plan-tallest-side {the height covers the longer pull-up on either side} -body {
    set first  [planValues [sized XPU1 l 1.00 XPU2 l 0.50] height]
    set second [planValues [sized XPU1 l 0.50 XPU2 l 1.00] height]
    list [expr {$first eq $second}] [expr {$first > [planValues $nominal height]}]
} -result {1 1}

test sizes-plan-on-grid {every coordinate of an odd-sized plan is on the 5 nm grid} -body {
    set plan [bitcell::plan [sized XPD1 w 0.935 XPD2 w 1.005 XPG1 w 0.465 XPG2 w 0.465 XPU1 w 0.735 XPU2 w 0.735]]
    set off {}
    foreach key {nfet_x vss_x wl_poly_x wl_x vdd_x pfet_left well_left width height} {
        set steps [expr {[dict get $plan $key] / 0.005}]
        if {abs($steps - round($steps)) > 1e-6} {
            lappend off $key
        }
    }
    set off
} -result {}

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

test params-missing {a missing parameter file fails} -body {
    resize::params [file join $cases absent.tcl]
} -returnCodes error -match glob -result {parameter file * does not exist}

test params-garbled {a parameter file that does not parse fails} -body {
    resize::params [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl: missing close-brace}

test params-no-sizes {a parameter file without bitcell_sizes fails} -body {
    resize::params [file join $cases no_sizes.tcl]
} -returnCodes error -match glob -result {*no_sizes.tcl: no bitcell_sizes}

test params-command {a parameter file is not allowed to run commands} -body {
    resize::params [file join $cases command.tcl]
} -returnCodes error -match glob -result {*command.tcl: invalid command name "file"}

test params-outside {a parameter file outside the range fails, naming itself} -body {
    resize::params [file join $cases outside.tcl]
} -returnCodes error -match glob -result {*outside.tcl: bitcell: XPD1 l 0.145 is under the least 0.15 of XPD}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

test netlist-devices {sizes are read across continuation lines} -body {
    set size [dict get [resize::devices [slurp [file join $cases nominal.spice]]] XPG1]
    list [dict get $size w] [dict get $size l]
} -result {0.63 0.90}

test netlist-matches {the nominal netlist matches the parameter file} -body {
    resize::differences [resize::devices [slurp [file join $cases nominal.spice]]] $nominal
} -result {}

test netlist-differs {a changed length is reported with both values} -body {
    resize::differences [resize::devices [slurp [file join $cases long_pulldown.spice]]] $nominal
} -result {{XPD1 l is 0.50 in the netlist and 0.15 in the parameters}}

test netlist-differs-reversed {the same difference with the roles swapped} -body {
    set long [sized XPD1 l 0.50]
    resize::differences [resize::devices [slurp [file join $cases nominal.spice]]] $long
} -result {{XPD1 l is 0.15 in the netlist and 0.50 in the parameters}}

test netlist-missing-device {a device missing from the netlist is reported} -body {
    resize::differences [resize::devices [slurp [file join $cases missing_device.spice]]] $nominal
} -result {{XPU2 is in the parameters but not in the netlist}}

test netlist-no-subckt {a netlist without the bitcell fails} -body {
    resize::devices [slurp [file join $cases no_subckt.spice]]
} -returnCodes error -result {no subcircuit bitcell in the netlist}

test netlist-no-width {a device without a width fails} -body {
    resize::devices [slurp [file join $cases no_width.spice]]
} -returnCodes error -result {device XPD2 has no w}

test netlist-garbled-width {a garbled width fails} -body {
    resize::devices [slurp [file join $cases garbled_width.spice]]
} -returnCodes error -result {device XPD2 has w=0.6.4, not a size in um}

test netlist-rewrite {a written netlist carries the new sizes and names} -body {
    set sizes [sized XPD1 w 0.42 XPD1 l 0.35]
    set text [resize::rewrite [slurp [file join $cases nominal.spice]] $sizes least]
    list [regexp -line {^\.subckt bitcell_frame_least BL BLB WL VDD VSS$} $text] \
         [regexp -line {^x1 BL BLB WL VDD VSS bitcell_least$} $text] \
         [regexp -line {^\.subckt bitcell_least BL} $text] \
         [resize::differences [resize::devices [string map {bitcell_least bitcell} $text]] $sizes]
} -result {1 1 1 {}}

test netlist-rewrite-missing {writing from a netlist that lacks a device fails} -body {
    resize::rewrite [slurp [file join $cases missing_device.spice]] $nominal least
} -returnCodes error -result {XPU2 is in the parameters but not in the netlist}

test netlist-rewrite-suffix {a suffix that is not a plain name fails} -body {
    resize::rewrite [slurp [file join $cases nominal.spice]] $nominal {least 2}
} -returnCodes error -result {suffix 'least 2' is not a plain lower-case name}

# ----------------------------------------------------------------------------
# Command line, as the Makefile runs it
# ----------------------------------------------------------------------------

test command-check-passes {check passes on a matching netlist} -body {
    lindex [resizeCommand check [file join $cases nominal.spice] \
        [file join $root layout params bitcell.tcl]] 0
} -result passed

test command-check-fails {check fails on a netlist that differs} -body {
    resizeCommand check [file join $cases long_pulldown.spice] \
        [file join $root layout params bitcell.tcl]
} -match glob -result {failed {resize: *long_pulldown.spice does not match *
  XPD1 l is 0.50 in the netlist and 0.15 in the parameters*}}

test command-check-missing {check fails on a missing netlist} -body {
    resizeCommand check [file join $cases absent.spice] \
        [file join $root layout params bitcell.tcl]
} -match glob -result {failed {resize: netlist *absent.spice does not exist*}}

test command-usage {a wrong number of arguments fails} -body {
    lindex [resizeCommand write [file join $cases nominal.spice]] 0
} -result failed

cleanupTests
