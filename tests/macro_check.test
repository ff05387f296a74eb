# ----------------------------------------------------------------------------
# macro_check.test   report of the macro cross-checks
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 [info script]
source [file join $root study macro_check.tcl]
set cases [file join $root tests cases macro_check]

# The report on the logs of the cases, each value given scaled by a factor
proc check {args} {
    set ::folder [file join $::root build tests macro_check]
    file delete -force $::folder
    foreach run {macro column control capacitance} {
        file mkdir [file join $::folder $run]
        set text [slurp [file join $::cases $run.txt]]
        foreach {name how} $args {
            lassign $how which value
            if {$which eq $run} {
                set text [regsub -line "^($name\\s*=\\s*)\\S+" $text "\\1$value"]
            }
        }
        spit [file join $::folder $run run.log] $text
    }
    set path [file join $::folder report.md]
    if {[catch {report $path} message]} {
        return $message
    }
    return [regexp -inline -line {^\| split_mv .*$} [slurp $path]]
}

test macro-check-cases {the cases pass with every ratio inside its bounds} -body {
    check
} -result {{| split_mv | 263.4 | 263.3 | 0.999 | 0.9 to 1.1 |}}

test macro-check-split-over {a column split just over 1.1 times the bench's fails} -body {
    check split {column 0.2900}
} -result {outside the bounds: split_mv}

test macro-check-split-under {a column split just under 1.1 times the bench's passes} -body {
    lindex [split [lindex [check split {column 0.2895}] 0] |] 4
} -result { 1.099 }

test macro-check-split-low {a column split just under 0.9 times the bench's fails} -body {
    check split {column 0.2370}
} -result {outside the bounds: split_mv}

test macro-check-access {a copy's SE time that moves the stage sum past 1.1 times fails} -body {
    check tse {control 7.94e-09}
} -result {outside the bounds: access_ns}

test macro-check-energy {a capacitance that lifts the hand energy past 1.2 times fails} -body {
    check c_pre {capacitance 1.6e-12}
} -result {outside the bounds: energy_pj}

test macro-check-energy-low {a precharge line without capacitance drops the hand energy under 0.6 times} -body {
    check c_pre {capacitance 0.0}
} -result {outside the bounds: energy_pj}

test macro-check-missing {a capacitance left out fails} -body {
    check c_se {capacitance {}}
} -result {no figure c_se in the log}

test macro-check-garbled {a column split that is not a number fails} -body {
    check split {column 0.2l}
} -result {figure split is '0.2l', not a number}

cleanupTests
