# ----------------------------------------------------------------------------
# runs.test   command-line options of the studies
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study runs.tcl]
set defaults {-jobs 4 -report study/x.md}

test options-defaults {no option keeps every default} -body {
    options {} $defaults
} -result {-jobs 4 -report study/x.md}

test options-set {an option given replaces its default alone} -body {
    options {-jobs 2} $defaults
} -result {-jobs 2 -report study/x.md}

test options-unknown {an option with no default fails} -body {
    catch {options {-job 2} $defaults} message
    set message
} -result {unknown option -job}

test options-no-value {an option without its value fails} -body {
    catch {options {-jobs 2 -report} $defaults} message
    set message
} -result {option -report has no value}

cleanupTests
