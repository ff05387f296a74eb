# ----------------------------------------------------------------------------
# layout.test   guard ring, sense amplifier and band generators
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {geometry mos guard_ring sense_amp params} {
    source [file join $root layout lib $library.tcl]
}
source [file join $root layout params sense_amp.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

test ring-least-spacing {a ring at the tap-to-diffusion spacing is accepted} -body {
    refusal {guard_ring::check p 0.27}
} -result accepted

test ring-under-spacing {a ring 5 nm closer than the rule is refused} -body {
    refusal {guard_ring::check n 0.265}
} -result {guard_ring: spacing 0.265 is under the tap-to-diffusion rule of 0.27 um}

test ring-kind {a kind other than p or n is refused} -body {
    refusal {guard_ring::check x 0.5}
} -result {guard_ring: kind 'x' is neither p (substrate tap) nor n (well tap)}

test ring-garbled-spacing {a spacing that is not a number is refused} -body {
    refusal {guard_ring::check p 0.5um}
} -result {guard_ring: spacing '0.5um' is not a number}

# Hand value: 0.5 spacing, 0.41 tap, 0.18 well enclosure for a well ring
test ring-outline {outline of an n ring around a 1 um box} -body {
    lmap value [guard_ring::outline n {0 0 1 1} 0.5] {format %.3f $value}
} -result {-1.090 -1.090 2.090 2.090}

test ring-centre {centre line of a ring, half a tap outside the spacing} -body {
    lmap value [guard_ring::centre {0 0 1 1} 0.5] {format %.3f $value}
} -result {-0.705 -0.705 1.705 1.705}

# ----------------------------------------------------------------------------
# Sense amplifier sizes
# ----------------------------------------------------------------------------

proc resized {args} {
    set sizes $::sense_amp_sizes
    foreach {device key value} $args {
        dict set sizes $device $key $value
    }
    refusal [list sense_amp::check $sizes]
}

test sense-sizes {the parameter file as drawn is accepted} -body {
    resized
} -result accepted

test sense-missing {a device with no size fails} -body {
    refusal {sense_amp::check [dict remove $::sense_amp_sizes XP]}
} -result {sense_amp: no size for XP}

test sense-garbled {a garbled length fails} -body {
    resized XN l 0.3x
} -result {sense_amp: XN l is '0.3x', not a size in um}

test sense-fingers-garbled {a finger count that is not a whole number fails} -body {
    resized XT fingers 2.5
} -result {sense_amp: XT fingers is '2.5'}

test sense-pair-unequal {a pair of unequal finger counts is refused} -body {
    resized XB fingers 16
} -result {sense_amp: XA and XB must have one finger count}

test sense-pair-fingers {a pair of 4 fingers a device is refused} -body {
    resized XA fingers 4 XB fingers 4
} -result {sense_amp: the pair needs a multiple of 8 fingers a device, two rows of groups with sources at both ends}

test sense-pair-width {devices of one strip with two widths are refused} -body {
    resized XB w 0.42
} -result {sense_amp: XB must have the width of XA, since they share one strip}

# Every band is a mirror image about x = 0: the strips' edges come in pairs
test sense-bands-mirrored {each band's strips are placed symmetrically} -body {
    set skew {}
    foreach {side bands} [sense_amp::bands $::sense_amp_sizes] {
        foreach placed $bands {
            set edges {}
            foreach {strip x} $placed {
                set width [dict get [mos::stripPlan $strip] width]
                lappend edges [expr {$x + $width / 2.0}]
            }
            set sum [expr [join $edges +]]
            if {abs($sum) > 0.006} {
                lappend skew "$side $sum"
            }
        }
    }
    set skew
} -result {}

# ----------------------------------------------------------------------------
# Strips and tracks
# ----------------------------------------------------------------------------

test strip-regions {a strip needs one region more than it has gates} -body {
    refusal {mos::stripPlan {model nfet_01v8 w 1.0 gates {{G 0.15}} regions {A}}}
} -result {mos: a strip of 1 gates needs 2 regions, not 1}

test strip-width {a strip under 0.42 um is refused} -body {
    refusal {mos::stripPlan {model nfet_01v8 w 0.415 gates {{G 0.15}} regions {A B}}}
} -result {mos: strip width 0.415 is under 0.42}

test strip-length {a gate under 0.15 um is refused} -body {
    refusal {mos::stripPlan {model nfet_01v8 w 1.0 gates {{G 0.145}} regions {A B}}}
} -result {mos: gate length 0.145 is under 0.15}

test strip-model {an unknown model is refused} -body {
    refusal {mos::stripPlan {model nokit_nfet w 1.0 gates {{G 0.15}} regions {A B}}}
} -result {mos: no layers for device model 'nokit_nfet'}

# Hand value: 0.06 + 0.17 + 0.055 at each end, 0.28 between gates of 0.3,
# and regions widened to 0.39 between gates of 0.15, so that the pads keep
# 0.21 apart (0.54 - 0.15)
test strip-pitch {region widths follow the contact and pad rules} -body {
    set wide [mos::stripPlan {model nfet_01v8 w 1.0 gates {{G 0.3} {G 0.3}} regions {A B C}}]
    set narrow [mos::stripPlan {model nfet_01v8 w 1.0 gates {{G 0.15} {G 0.15}} regions {A B C}}]
    list [format %.3f [dict get $wide width]] [format %.3f [dict get $narrow width]]
} -result {1.450 1.260}

# Tracks of a mirror pair that do not overlap share a row, and a net and
# its mirror image that overlap take two
test tracks-pair-shares-row {mirrored tracks apart share one row} -body {
    set rows [mos::packTracks {L {-2.0} R {2.0}} {L -1.6 R 1.6} {L R R L}]
    list [lindex $rows 1] [lindex $rows 5]
} -result {0 0}

test tracks-pair-overlap {mirrored tracks that overlap take two rows} -body {
    set rows [mos::packTracks {L {-2.0 1.0} R {2.0 -1.0}} {L -1.6 R 1.6} {L R R L}]
    lsort [list [lindex $rows 1] [lindex $rows 5]]
} -result {0 1}

test tracks-single-symmetric {a net without a mirror spans symmetrically} -body {
    lrange [mos::packTracks {S {0.5 1.0}} {S 2.0}] 2 3
} -result {-2.190 2.190}

# Hand value: one contact of 0.17 with 0.06 of metal each side is 0.29 long,
# widened to the 0.34 that keeps 0.26 um wide metal 1 over 0.083 um²
test tracks-least-length {a track over one contact is widened to the area rule} -body {
    lrange [mos::packTracks {S {1.0}} {} {} {extend {S {1.0 1.0}} symmetric 0}] 2 3
} -result {0.830 1.170}

test tracks-lead-rows {leading nets take the first rows in order, with a row left empty} -body {
    set rows [mos::packTracks {A {0 5} B {0 5} C {1}} {A 2 B 3 C 1} {} {symmetric 0 lead {B - A}}]
    set found {}
    foreach {net row x1 x2} $rows {
        lappend found $net $row
    }
    lsort -stride 2 $found
} -result {A 2 B 0 C 3}

test tracks-no-spine {a net without a spine fails} -body {
    refusal {mos::packTracks {S {0.5}} {T 0}}
} -result {mos: net S has no spine}

# ----------------------------------------------------------------------------
# Kit cell names, in Magic
# ----------------------------------------------------------------------------

test fresh-kit-name {a generator refuses a cell name of the kit's libraries} -body {
    set folder [file join $root build tests fresh]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder fresh.tcl]
    set channel [open $script w]
    puts $channel "source [file join $root layout lib geometry.tcl]"
    puts $channel {if {[catch {geometry::fresh sense_amp} message]} {puts "REFUSED $message"} else {puts ACCEPTED}}
    puts $channel {if {[catch {geometry::fresh sense_amplifier} message]} {puts "REFUSED $message"} else {puts ACCEPTED}}
    puts $channel "quit -noprompt"
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(REFUSED|ACCEPTED)} $line]} {
            lappend found [regsub {/\S*/} $line {.../}]
        }
    }
    set found
} -result {{REFUSED cell name sense_amp is taken by .../sense_amp.mag on Magic's search path} ACCEPTED}

# ----------------------------------------------------------------------------
# Typed-out schematic
# ----------------------------------------------------------------------------

test writer-check-passes {the committed schematic is the writer's output} -body {
    exec [info nameofexecutable] [file join $root schematic sense_amplifier_write.tcl] \
        check [file join $root schematic sense_amplifier.sch]
} -result {}

test writer-check-fails {a schematic edited by hand fails the check} -body {
    set path [file join $root build tests edited.sch]
    file mkdir [file dirname $path]
    set channel [open [file join $root schematic sense_amplifier.sch] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {{name=XA1 W=0.50} {name=XA1 W=0.42}} $text]
    close $channel
    catch {exec [info nameofexecutable] [file join $root schematic sense_amplifier_write.tcl] check $path} message
    set message
} -match glob -result {*differs from what schematic/sense_amplifier_write.tcl writes*}

cleanupTests
