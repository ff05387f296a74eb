# ----------------------------------------------------------------------------
# measure.test   unit tests of the bitcell measuring code
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib butterfly.tcl]
source [file join $root bench lib trip.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    curves::read [file join $::cases $name]
}

# Lobes then SNM, as one flat list
proc margins {result} {
    list {*}[dict get $result lobes] [dict get $result snm]
}

# Element-wise match within 1 mV
proc withinMillivolt {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {abs($a - $b) > 1e-3} {
            return 0
        }
    }
    return 1
}
customMatch millivolt withinMillivolt

# Post script run as the sign-off runs it, stdout only
proc post {bench args} {
    exec [info nameofexecutable] [file join $::root bench $bench post.tcl] {*}$args
}

# Lines of the form name = number, which the sign-off judges
proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_.]*\s*=\s*[-+0-9.eE]+\s*$} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Butterfly, hand-worked pairs
# ----------------------------------------------------------------------------

# snm_pwl/hold: both inverters sit at 1 V below 0.4 V and fall linearly to 0 V
# at 0.6 V (gain 5). The largest square in either lobe runs from the knee of
# one curve, (0, 0.6), to the knee of the other, (0.4, 1.0), so both lobes are
# 0.4 V.
#
# snm_pwl/read: forward falls over 0.3..0.5 V, backward over 0.45..0.65 V.
# Low-Q lobe, from the backward knee (0, 0.65) to the forward slope
# QB = 2.5 - 5 Q: 0.65 + s = 2.5 - 5 s, so s = 1.85/6 = 0.30833 V.
# High-Q lobe, from the forward knee (0.5, 0) to the backward slope
# Q = 3.25 - 5 QB: 0.5 + s = 3.25 - 5 s, so s = 2.75/6 = 0.45833 V.
# With the curves swapped the lobes trade places.

test butterfly-symmetric-rotated {symmetric pair, rotated frame} -body {
    margins [butterfly::snm [case snm_pwl/hold_q.txt] [case snm_pwl/hold_qb.txt]]
} -match millivolt -result {0.4 0.4 0.4}

test butterfly-symmetric-bruteforce {symmetric pair, square search} -body {
    margins [butterfly::snm_bruteforce [case snm_pwl/hold_q.txt] \
        [case snm_pwl/hold_qb.txt]]
} -match millivolt -result {0.4 0.4 0.4}

test butterfly-unequal-rotated {low-Q lobe smaller, rotated frame} -body {
    margins [butterfly::snm [case snm_pwl/read_q.txt] [case snm_pwl/read_qb.txt]]
} -match millivolt -result {0.30833 0.45833 0.30833}

test butterfly-unequal-bruteforce {low-Q lobe smaller, square search} -body {
    margins [butterfly::snm_bruteforce [case snm_pwl/read_q.txt] \
        [case snm_pwl/read_qb.txt]]
} -match millivolt -result {0.30833 0.45833 0.30833}

test butterfly-swapped-rotated {high-Q lobe smaller, rotated frame} -body {
    margins [butterfly::snm [case snm_pwl/read_qb.txt] [case snm_pwl/read_q.txt]]
} -match millivolt -result {0.45833 0.30833 0.30833}

test butterfly-swapped-bruteforce {high-Q lobe smaller, square search} -body {
    margins [butterfly::snm_bruteforce [case snm_pwl/read_qb.txt] \
        [case snm_pwl/read_q.txt]]
} -match millivolt -result {0.45833 0.30833 0.30833}

# ----------------------------------------------------------------------------
# Butterfly, broken cells and nonsense input
# ----------------------------------------------------------------------------

# snm_destroyed: the backward low level (0.25 V) lies above the forward fall
# (0.05..0.15 V), so Q = 0 does not hold and the only crossing is (1, 0).
# High-Q lobe, from the forward knee (0.15, 0) to the backward segment
# (0.25, 0.6)..(1, 0.4): s = 0.6 - (s - 0.1) 4/15, so s = 0.62667/1.26667
# = 0.49474 V.

test butterfly-destroyed-rotated {single crossing, low-Q lobe is 0} -body {
    margins [butterfly::snm [case snm_destroyed/forward.txt] \
        [case snm_destroyed/backward.txt]]
} -match millivolt -result {0.0 0.49474 0.0}

test butterfly-destroyed-bruteforce {single crossing, square search} -body {
    margins [butterfly::snm_bruteforce [case snm_destroyed/forward.txt] \
        [case snm_destroyed/backward.txt]]
} -match millivolt -result {0.0 0.49474 0.0}

test butterfly-destroyed-swapped {single crossing, high-Q lobe is 0} -body {
    margins [butterfly::snm [case snm_destroyed/backward.txt] \
        [case snm_destroyed/forward.txt]]
} -match millivolt -result {0.49474 0.0 0.0}

# snm_flat: both curves fall from 0.75 V to 0.25 V with gain 0.5 and meet
# once, at (0.5, 0.5), where neither state is held.

test butterfly-no-state {single crossing on the diagonal} -body {
    margins [butterfly::snm [case snm_flat/forward.txt] \
        [case snm_flat/backward.txt]]
} -match millivolt -result {0.0 0.0 0.0}

# snm_tristable: both curves fall steeply from 1 V to 0.6 V over 0.2..0.3 V,
# with gain 0.5 to 0.4 V at 0.7 V, then steeply to 0 V at 0.8 V. The middle
# crossing (0.5, 0.5) is stable and the outer lobes run from the knee (0, 0.8)
# to the knee (0.2, 1.0), 0.2 V on a side.

test butterfly-tristable-rotated {third stable state, rotated frame} -body {
    margins [butterfly::snm [case snm_tristable/forward.txt] \
        [case snm_tristable/backward.txt]]
} -match millivolt -result {0.2 0.2 0.2}

test butterfly-tristable-bruteforce {third stable state, square search} -body {
    margins [butterfly::snm_bruteforce [case snm_tristable/forward.txt] \
        [case snm_tristable/backward.txt]]
} -match millivolt -result {0.2 0.2 0.2}

test butterfly-apart {curves that never cross} -body {
    butterfly::snm [case snm_apart/forward.txt] [case snm_apart/backward.txt]
} -returnCodes error -match glob -result {*do not cross*}

test butterfly-buffer {buffer curves, not inverters} -body {
    set line {}
    foreach x {0 .1 .2 .3 .4 .5 .6 .7 .8 .9 1} {
        lappend line [list $x $x]
    }
    butterfly::snm $line $line
} -returnCodes error -match glob -result {*folds back*}

test butterfly-nonmonotone {sweep column steps back} -body {
    butterfly::snm [case limits/nonmonotone.txt] [case snm_pwl/hold_qb.txt]
} -returnCodes error -match glob -result {*not monotone*}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test limits-read-9 {9 points are refused} -body {
    case limits/points9.txt
} -returnCodes error -match glob -result {*9 points, fewer than 10}

test limits-read-10 {10 points are read} -body {
    llength [case limits/points10.txt]
} -result 10

test limits-snm-9 {9 points are refused by the butterfly} -body {
    set curve [lrange [case limits/points10.txt] 0 8]
    butterfly::snm $curve $curve
} -returnCodes error -match glob -result {*9 points, fewer than 10}

test limits-snm-10 {10 points give a butterfly} -body {
    set curve [case limits/points10.txt]
    expr {[dict get [butterfly::snm $curve $curve] snm] > 0.3}
} -result 1

test limits-bruteforce-9 {9 points are refused by the square search} -body {
    set curve [lrange [case limits/points10.txt] 0 8]
    butterfly::snm_bruteforce $curve $curve
} -returnCodes error -match glob -result {*9 points, fewer than 10}

test limits-span-6 {sweep 6% short of vdd is refused} -body {
    butterfly::snm [case limits/short6.txt] [case snm_pwl/hold_qb.txt]
} -returnCodes error -match glob -result {*short of 0..1 V}

test limits-span-4 {sweep 4% short of vdd is measured} -body {
    margins [butterfly::snm [case limits/short4.txt] [case snm_pwl/hold_qb.txt]]
} -match millivolt -result {0.4 0.4 0.4}

test limits-touch-8.5 {end of a destroyed cell 8.5 mV apart} -body {
    margins [butterfly::snm [case limits/gap8.5.txt] \
        [case snm_destroyed/backward.txt]]
} -match millivolt -result {0.0 0.49474 0.0}

test limits-touch-11.3 {end of a destroyed cell 11.3 mV apart} -body {
    butterfly::snm [case limits/gap11.3.txt] [case snm_destroyed/backward.txt]
} -returnCodes error -match glob -result {*do not cross*}

test limits-diagonal-0.71 {crossing 0.71 mV off the diagonal} -body {
    margins [butterfly::snm [case limits/raised0.5.txt] \
        [case snm_flat/backward.txt]]
} -match millivolt -result {0.0 0.0 0.0}

test limits-diagonal-1.41 {crossing 1.41 mV off the diagonal} -body {
    set result [butterfly::snm [case limits/raised1.0.txt] \
        [case snm_flat/backward.txt]]
    list [expr {[lindex [dict get $result lobes] 0] > 0.2}] \
        [lindex [dict get $result lobes] 1] [dict get $result snm]
} -result {1 0.0 0.0}

test limits-span-given {vdd given above the sweep is refused} -body {
    butterfly::snm [case snm_pwl/hold_q.txt] [case snm_pwl/hold_qb.txt] 1.1
} -returnCodes error -match glob -result {*short of*}

# ----------------------------------------------------------------------------
# Curve files
# ----------------------------------------------------------------------------

test curves-notation {leading spaces and e-notation} -body {
    lindex [case snm_pwl/read_q.txt] 31
} -result {0.31 0.95}

test curves-missing {missing file} -body {
    case garbled/absent.txt
} -returnCodes error -match glob -result {*does not exist}

test curves-empty {empty file} -body {
    case garbled/empty.txt
} -returnCodes error -match glob -result {*is empty}

test curves-text-line {text line in the middle} -body {
    case garbled/text_line.txt
} -returnCodes error -match glob -result {*:11: not a number*}

test curves-three-columns {third column} -body {
    case garbled/three_columns.txt
} -returnCodes error -match glob -result {*:11: expected 2 columns, found 3*}

test curves-nan {nan} -body {
    case garbled/nan.txt
} -returnCodes error -match glob -result {*:11: non-finite number nan}

test curves-inf {-inf} -body {
    case garbled/inf.txt
} -returnCodes error -match glob -result {*:11: non-finite number -inf}

# ----------------------------------------------------------------------------
# Write trip
# ----------------------------------------------------------------------------

# write_pwl: Q falls from 1 V at BL = 0.45 V to 0 V at 0.38 V, so it passes
# 0.5 V at 0.415 V, between the samples at 0.42 V and 0.41 V. QB falls over
# 0.40..0.33 V and passes 0.5 V at 0.365 V.

test trip-falling {crossing between samples} -body {
    trip::falling [case write_pwl/write_q.txt] 0.5
} -match millivolt -result 0.415

test trip-never {node never falls} -body {
    trip::falling [case trip/stuck.txt] 0.5
} -returnCodes error -match glob -result {*never falls*}

test trip-starts-low {node starts below the level} -body {
    trip::falling [case trip/low.txt] 0.5
} -returnCodes error -match glob -result {*not above 0.5}

test trip-worst-qb {QB side harder} -body {
    set trip [trip::write_trip [case write_pwl/write_q.txt] \
        [case write_pwl/write_qb.txt] 1.0]
    dict values $trip
} -match millivolt -result {0.415 0.365 0.365}

test trip-worst-q {Q side harder} -body {
    set trip [trip::write_trip [case write_pwl/write_qb.txt] \
        [case write_pwl/write_q.txt] 1.0]
    dict values $trip
} -match millivolt -result {0.365 0.415 0.365}

test trip-stuck-side {one side never written} -body {
    trip::write_trip [case write_pwl/write_q.txt] [case trip/stuck.txt] 1.0
} -returnCodes error -match glob -result {QB side: *never falls*}

# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

test post-snm-figures {figures of the hand-worked pairs} -body {
    figures [post snm [file join $cases snm_pwl]]
} -result {{read_snm_mv = 308.3} {hold_snm_mv = 400.0}}

test post-snm-lobes {lobes on an unjudged line} -body {
    lsearch -inline -all [split [post snm [file join $cases snm_pwl]] \n] lobes*
} -result {{lobes read: 308.3 458.3 mV} {lobes hold: 400.0 400.0 mV}}

test post-snm-env {run folder from SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) [file join $cases snm_pwl]
} -body {
    figures [post snm]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {{read_snm_mv = 308.3} {hold_snm_mv = 400.0}}

test post-snm-missing {missing curve file} -body {
    post snm [file join $cases snm_missing]
} -returnCodes error -match glob -result {*hold_qb.txt does not exist*}

test post-snm-no-folder {no folder given} -setup {
    catch {unset env(SIGNOFF_DIR)}
} -body {
    post snm
} -returnCodes error -match glob -result {*no run folder*}

test post-write-figures {figure of the hand-worked sweeps} -body {
    figures [post write [file join $cases write_pwl] 1.0]
} -result {{write_trip_mv = 365.0}}

test post-write-sides {sides on an unjudged line} -body {
    lsearch -inline -all [split [post write [file join $cases write_pwl] 1.0] \n] trip*
} -result {{trip sides: Q at 415.0 mV, QB at 365.0 mV}}

test post-write-env {folder and supply from the environment} -setup {
    set env(SIGNOFF_DIR) [file join $cases write_pwl]
    set env(SIGNOFF_VDD) 1.0
} -body {
    figures [post write]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result {{write_trip_mv = 365.0}}

test post-write-missing {missing curve file} -body {
    post write [file join $cases write_missing] 1.0
} -returnCodes error -match glob -result {*write_qb.txt does not exist*}

test post-write-no-supply {no supply given} -setup {
    catch {unset env(SIGNOFF_VDD)}
} -body {
    post write [file join $cases write_pwl]
} -returnCodes error -match glob -result {*no supply*}

cleanupTests
