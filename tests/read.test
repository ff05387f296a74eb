# ----------------------------------------------------------------------------
# read.test   figures and deck of the macro's read bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set argv0 [file join $root tests read.test]
source [file join $root bench read run.tcl]

# Values of a nominal run at tt, as the log prints them
proc nominal {args} {
    set values {tclk 1.025e-09 split0 0.2634 split1 0.2636 split2 0.2634 split3 0.2636
                dlsplit0 0.1856 dlsplit1 0.1857 dlsplit2 0.1856 dlsplit3 0.1857
                tq0 8.340e-09 tq1 8.103e-09 tq2 8.340e-09 tq3 8.103e-09 charge -2.136e-12
                twlen 1.9e-09 trwl 3.0e-09 twl 4.1e-09 tdet 6.5e-09 tse 7.193e-09 le 0
                tsa0 7.8e-09 tsa1 7.9e-09 tsa2 7.7e-09 tsa3 7.6e-09 tle 8.5e-09}
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed: $message"
}

# Least split and latest Q
test read-nominal {a nominal run gives the least splits, the last Q and the energy} -body {
    set figures [read::figures [nominal] 1.0 0]
    lmap name {split_mv dl_split_mv access_ns energy_pj} {format %.4f [dict get $figures $name]}
} -result {263.4000 185.6000 7.3150 2.1360}

test read-least-first {the least split is taken when bit 0 holds it} -body {
    format %.1f [dict get [read::figures [nominal split0 0.1201 split3 0.2000] 1.0 1] split_mv]
} -result 120.1

test read-least-last {the least split is taken when bit 3 holds it} -body {
    format %.1f [dict get [read::figures [nominal split0 0.2000 split3 0.1201] 1.0 1] split_mv]
} -result 120.1

test read-data-line-least {the least data-line split is taken apart from the bitlines'} -body {
    set figures [read::figures [nominal dlsplit2 0.0500 split1 0.1500] 1.0 1]
    list [format %.1f [dict get $figures split_mv]] [format %.1f [dict get $figures dl_split_mv]]
} -result {150.0 50.0}

test read-wrong-sense {a bit read the wrong way gives a negative split} -body {
    format %.1f [dict get [read::figures [nominal split2 -0.0300] 1.0 1] split_mv]
} -result -30.0

test read-last-q-first {access ends at the last Q when bit 0 is last} -body {
    format %.3f [dict get [read::figures [nominal tq0 9.025e-09 tq3 8.0e-09] 1.0 0] access_ns]
} -result 8.000

test read-last-q-last {access ends at the last Q when bit 3 is last} -body {
    format %.3f [dict get [read::figures [nominal tq0 8.0e-09 tq3 9.025e-09] 1.0 0] access_ns]
} -result 8.000

test read-sample-figures {a mismatch sample gives only the splits} -body {
    lsort [dict keys [read::figures [dict remove [nominal] tq0 tq1 tq2 tq3 charge tdet] 1.0 1]]
} -result {dl_split_mv split_mv}

test read-stages {a nominal run gives each stage's time from CLK, the last amplifier's among them} -body {
    set figures [read::figures [nominal] 1.0 0]
    lmap name {t_wl_en_ns t_wl_ns t_se_ns t_amplifier_ns t_le_ns} {format %.3f [dict get $figures $name]}
} -result {0.875 3.075 6.168 6.875 7.475}

test read-stages-missing {a nominal run without the detector's time fails} -body {
    failure {read::figures [dict remove [nominal] tdet] 1.0 0}
} -result {no figure tdet in the log}

test read-energy-supply {energy is the supply's charge times VDD, at 0.8 V too} -body {
    format %.4f [dict get [read::figures [nominal charge -1.0e-12] 0.8 0] energy_pj]
} -result 0.8000

# Just past the limits that the code applies
test read-energy-none {a supply that took no charge fails} -body {
    failure {read::figures [nominal charge 0.0] 1.0 0}
} -result {the supply took no charge in the cycle (0.0 C)}

test read-energy-tiny {a supply that took a very small charge passes} -body {
    expr {[dict get [read::figures [nominal charge -1e-18] 1.0 0] energy_pj] > 0}
} -result 1

test read-q-before-clock {a Q that changed at CLK fails} -body {
    failure {read::figures [nominal tq2 1.025e-09] 1.0 0}
} -result {Q changed before CLK rose}

test read-q-after-clock {a Q that changed just after CLK passes} -body {
    format %.3f [dict get [read::figures [nominal tq0 1.026e-09 tq1 1.026e-09 tq2 1.026e-09 tq3 1.026e-09] 1.0 0] access_ns]
} -result 0.001

# Missing and garbled figures
test read-missing {a split left out of the log fails} -body {
    failure {read::figures [dict remove [nominal] split2] 1.0 1}
} -result {no figure split2 in the log}

test read-missing-q {a Q time left out of a nominal run fails} -body {
    failure {read::figures [dict remove [nominal] tq3] 1.0 0}
} -result {no figure tq3 in the log}

test read-garbled {a split that is not a number fails} -body {
    failure {read::figures [nominal split1 0.2o3] 1.0 1}
} -result {figure split1 is '0.2o3', not a number}

test read-log {the figures are read from a log as ngspice prints them} -body {
    set channel [open [file join $root tests cases read nominal.txt]]
    set text [read $channel]
    close $channel
    format %.3f [dict get [read::figures [macro::values $text] 1.0 0] access_ns]
} -result 7.315

test read-log-failed-measure {a log whose measure failed fails} -body {
    set channel [open [file join $root tests cases read failed.txt]]
    set text [read $channel]
    close $channel
    failure {read::figures [macro::values $text] 1.0 0}
} -result {no figure tq0 in the log}

# Deck
proc deck {seed} {
    read::deck [dict create corner tt vdd 1.0 seed $seed header header.spice netlist cells.spice]
}

test read-deck-sample {a mismatch sample stops once every amplifier has decided} -body {
    set text [deck 3]
    list [regexp -line {^stop when v\(xmacro.xs0.out\) > 0.9 when v\(xmacro.xs1.outb\) > 0.9 when v\(xmacro.xs2.out\) > 0.9 when v\(xmacro.xs3.outb\) > 0.9$} $text] \
         [regexp {charge} $text] [regexp {tq0} $text]
} -result {1 0 0}

test read-deck-nominal {a nominal run covers the cycle and integrates the supply} -body {
    set text [deck ""]
    list [regexp -line {^stop } $text] [regexp -line {^\.tran 5e-11 3.05e-08$} $text] \
         [regexp -line {^meas tran charge integ i\(vvdd\) from=1n to=30.5n$} $text]
} -result {0 1 1}

test read-deck-address {the read is of the far row and the far column of each group} -body {
    set text [deck ""]
    list [regexp -line {^VA0 a0 0 pwl\(0 1.0\)$} $text] [regexp -line {^VA5 a5 0 pwl\(0 1.0\)$} $text] \
         [regexp {v\(xmacro.bl15\)} $text] [regexp {v\(xmacro.bl14\)} $text]
} -result {1 1 1 0}

test read-deck-corner {a corner without a cycle time fails} -body {
    failure {read::deck [dict create corner nokit_hot vdd 1.0 seed "" header h netlist n]}
} -match glob -result {no cycle time of corner 'nokit_hot' in *}

cleanupTests
