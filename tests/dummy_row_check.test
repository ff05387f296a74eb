# ----------------------------------------------------------------------------
# dummy_row_check.test   counts and verdict of the dummy-row study
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 [info script]
source [file join $root study dummy_row_check.tcl]
set cases [file join $root tests cases dummy_row_check]
set two {tt ss_cold}

# The report on a case: its closing lines, or the error it gave
proc check {name} {
    set path [file join $::root build tests dummy_row_check report.md]
    file mkdir [file dirname $path]
    file delete -force $path
    if {[catch {report $path [slurp [file join $::cases $name.txt]] $::two} message]} {
        return $message
    }
    lrange [split [string trim [slurp $path]] \n] end-1 end
}

test dummy-row-counts {each corner's count is read} -body {
    errorsOf [slurp [file join $cases good.txt]] $two
} -result {tt 61 ss_cold 3}

test dummy-row-least-second {the fewest wrong bits are found at the second corner} -body {
    check good
} -result {{Fewest wrong bits: 3 at ss_cold.} {The case is caught at every corner run.}}

test dummy-row-least-first {the fewest wrong bits are found at the first corner} -body {
    check reversed
} -result {{Fewest wrong bits: 3 at tt.} {The case is caught at every corner run.}}

test dummy-row-one {one wrong bit catches the case} -body {
    check one
} -result {{Fewest wrong bits: 1 at tt.} {The case is caught at every corner run.}}

test dummy-row-none {no wrong bit at a corner is a miss, and fails} -body {
    check none
} -result {the planted case is missed at tt}

test dummy-row-none-report {the miss is written in the report before the script fails} -body {
    check none
    lindex [split [string trim [slurp [file join $root build tests dummy_row_check report.md]]] \n] end
} -result {Missed (no wrong bit) at: tt.}

test dummy-row-missing {a corner without a count fails} -body {
    check missing
} -result {no count of pattern at ss_cold}

test dummy-row-garbled {a count that is not a number fails} -body {
    check garbled
} -result {pattern at tt gave no count: errors=6l}

test dummy-row-failed-run {a failed run fails, not a zero} -body {
    string range [check failed] 0 33
} -result {pattern at tt gave no count: the c}

test dummy-row-twice {a corner reported twice fails} -body {
    check twice
} -result {pattern at tt was reported twice}

test dummy-row-other-corner {a corner that was not asked for fails} -body {
    catch {errorsOf [slurp [file join $cases good.txt]] {tt}} message
    set message
} -result {pattern ran at ss_cold, which was not asked for}

test dummy-row-no-output {a study run without the output of signoff sim fails} -body {
    set ::folder [file join $root build tests dummy_row_check empty]
    file delete -force $::folder
    catch {main {-reuse 1 -report /dev/null}} message
    set message
} -result "no output of signoff sim in [file join $root build tests dummy_row_check empty sim.txt]"

test dummy-row-patch-applies {the planted case applies to the files as they are} -body {
    exec patch -p1 --dry-run -s -d $root < $patch
} -result {}

cleanupTests
