# ----------------------------------------------------------------------------
# read_cost.test   cost figures and step choice of one read sample
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases read_cost]
set argv0 [file join $root tests read_cost.test]
source [file join $root study read_cost.tcl]

# Case folders hold time.txt and run.log.txt, copied to a scratch run folder
set scratch [file join $root build tests read_cost]
file delete -force $scratch
proc caseRun {name} {
    set run [file join $::scratch $name]
    file mkdir $run
    foreach file [glob -nocomplain -directory [file join $::cases $name] *] {
        set target [file tail $file]
        if {$target eq "run.log.txt"} {
            set target run.log
        }
        file copy -force $file [file join $run $target]
    }
    return $run
}

proc message {script} {
    if {[catch {uplevel 1 $script} text]} {
        return [lindex [split $text \n] 0]
    }
    return "passed: $text"
}

# Wall 22.5 s less 14.5 s of analysis leaves 8.0 s of set-up; 512000 kB is
# 500 MB
test cost-figures {set-up is wall less analysis, memory in MB} -body {
    set cost [costFigures [caseRun good]]
    list [format %.1f [dict get $cost setup]] [format %.1f [dict get $cost wall]] [format %.0f [dict get $cost memory]]
} -result {8.0 22.5 500}

test cost-garbled {an analysis time that is not a number fails} -body {
    message {costFigures [caseRun garbled]}
} -match glob -result {no analysis time in *}

test cost-missing {a run without its time report fails} -body {
    message {costFigures [file join $::scratch nothing]}
} -match glob -result {*no such file*}

test cost-step-within {a step 0.99 mV off the finest is taken} -body {
    coarsestStep {50e-12 150.00 100e-12 150.99 200e-12 152.00} 1.0
} -result 100e-12

test cost-step-past {a step 1.01 mV off the finest is not taken, above or below} -body {
    list [coarsestStep {50e-12 150.00 100e-12 151.01} 1.0] [coarsestStep {50e-12 150.00 100e-12 148.99} 1.0]
} -result {50e-12 50e-12}

test cost-step-first-miss {steps past the first miss are not taken} -body {
    coarsestStep {50e-12 150.00 100e-12 152.00 200e-12 150.10} 1.0
} -result 50e-12

test cost-step-none {one step alone has nothing to compare} -body {
    message {coarsestStep {50e-12 150.00} 1.0}
} -result {no steps to compare}

cleanupTests
