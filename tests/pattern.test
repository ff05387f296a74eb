# ----------------------------------------------------------------------------
# pattern.test   expected data and wrong bits of the pattern bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pattern]
source [file join $root bench pattern run.tcl]

proc report {name {corner tt} {vdd 1.0}} {
    pattern::report [file join $::cases $name.txt] $corner $vdd
}

proc errors {name {corner tt} {vdd 1.0}} {
    set lines [report $name $corner $vdd]
    if {![regexp {^errors = (\d+)$} [lindex $lines 0] -> count]} {
        error "no error count in: $lines"
    }
    return $count
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed: $message"
}

# ----------------------------------------------------------------------------
# Expected data
# ----------------------------------------------------------------------------

test pattern-expected-q {Q of every access, worked out by hand} -body {
    dict get [pattern::expected $pattern::accesses $pattern::preload $pattern::held] q
} -result {10 5 5 10 10 10 5 10 5 5 10 10 5 5 5 10 4}

test pattern-expected-memory {the first and last rows at the end} -body {
    set memory [dict get [pattern::expected $pattern::accesses $pattern::preload $pattern::held] memory]
    lmap address {0 1 2 3 60 61 62 63} {dict get $memory $address}
} -result {5 10 10 5 10 5 5 4}

test pattern-write-holds-q {a write and standby leave Q at the last read} -body {
    dict get [pattern::expected {{read 1} {write 1 3} {standby} {read 1}} {1 9} 0] q
} -result {9 9 9 3}

test pattern-preload-rows {rows 0 and 15 hold the preload, the rows between the complement of row 0} -body {
    set stored [pattern::stored $pattern::preload]
    list [lrange [lindex $stored 0] 0 4] [lrange [lindex $stored 7] 0 4] [lrange [lindex $stored 15] 0 4] \
        [lindex $stored 15 3] [lindex $stored 0 3]
} -result {{0 1 1 1 1} {1 0 0 0 0} {1 0 0 1 0} 1 1}

test pattern-start-count {both nodes of all 256 cells are checked before the first access} -body {
    set checks [pattern::start [pattern::stored $pattern::preload]]
    list [llength [dict keys $checks]] [dict get $checks start_r0c3_q] [dict get $checks start_r7c3_q]
} -result {512 1 0}

test pattern-checks-count {four Q bits an access and both nodes of 32 cells} -body {
    llength [dict keys [pattern::checks $pattern::accesses $pattern::preload $pattern::held]]
} -result [expr {17 * 4 + 32 * 2}]

test pattern-read-unknown {a read of a word that nobody set fails} -body {
    failure {pattern::expected {{read 5}} {1 9} 0}
} -result {read of address 5, which holds no known word}

test pattern-access-garbled {an access that is not a read, a write or standby fails} -body {
    failure {pattern::expected {{erase 5}} {5 9} 0}
} -result {access 'erase 5' is not a read, a write or standby}

test pattern-preload-middle {a preload outside the first and last rows fails} -body {
    failure {pattern::stored {20 5}}
} -result {preload of address 20 is outside the first and last rows}

test pattern-preload-missing {a word of the first row left out of the preload fails} -body {
    failure {pattern::stored [lrange $pattern::preload 2 end]}
} -result {no preload of row 0 position 0}

test pattern-timing-short {only the short access has a short high phase} -body {
    set timing [pattern::timing tt]
    list [format %.3g [lindex [dict get $timing highs] 8]] [format %.3g [lindex [dict get $timing highs] 7]] \
        [format %.3g [dict get $timing period]]
} -result {4.1e-09 2.05e-08 2.95e-08}

test pattern-timing-corner {a corner without a cycle time fails} -body {
    failure {pattern::timing nokit}
} -match glob -result {no cycle time of corner 'nokit' in *}

# ----------------------------------------------------------------------------
# Wrong bits
# ----------------------------------------------------------------------------

test pattern-good {every level right gives no error} -body {
    report good
} -result {{errors = 0} {short access: ACC at 1.200 ns, CLK falls at 4.100 ns, inputs change at 4.200 ns, SE at 6.500 ns}}

test pattern-one-just-under {a 1 of Q just under 0.8 VDD is a wrong bit} -body {
    errors q_one_0v799
} -result 1

test pattern-one-just-over {a 1 of Q just over 0.8 VDD is right} -body {
    errors q_one_0v801
} -result 0

test pattern-zero-just-over {a 0 of Q just over 0.2 VDD is a wrong bit} -body {
    errors q_zero_0v201
} -result 1

test pattern-zero-just-under {a 0 of Q just under 0.2 VDD is right} -body {
    errors q_zero_0v199
} -result 0

test pattern-cell-just-under {a storage node that must be high is wrong just under 0.8 VDD} -body {
    list [errors cell_0v799] [errors cell_0v801]
} -result {1 0}

test pattern-scaled {the levels follow the supply at 0.8 V} -body {
    list [errors q_one_0v639 tt 0.8] [errors q_one_0v641 tt 0.8]
} -result {1 0}

test pattern-undecided {a level at half the supply is a wrong bit} -body {
    errors undecided
} -result 1

test pattern-write-changes-q {a write that sets Q to its own word counts every bit} -body {
    errors write_changes_q
} -result 4

test pattern-cell-flipped {a flipped cell counts both of its nodes} -body {
    lrange [report cell_flipped] 0 0
} -result {{errors = 2}}

test pattern-wrong-lines {each wrong bit is named with its level} -body {
    lrange [report q_zero_0v201] 2 end
} -result {{wrong: q0_access16 at 0.201 V, expected 0}}

test pattern-preload-flipped {a cell in the wrong state before the first access voids the run} -body {
    failure {report preload_flipped}
} -result {the preload did not take at 2 storage nodes, wrong: start_r7c3_q at 0.999 V, expected 0}

# ----------------------------------------------------------------------------
# Short access
# ----------------------------------------------------------------------------

test pattern-se-before-change {SE just before the inputs change voids the case} -body {
    failure {report se_early}
} -result {SE rises 4.190 ns after CLK, before the inputs change at 4.200 ns}

test pattern-se-after-change {SE just after the inputs change makes the case} -body {
    errors se_late
} -result 0

test pattern-acc-after-fall {ACC just after CLK falls voids the case} -body {
    failure {report acc_late}
} -result {ACC rises 4.110 ns after CLK, after CLK has fallen at 4.100 ns}

test pattern-acc-before-fall {ACC just before CLK falls makes the case} -body {
    errors acc_early
} -result 0

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test pattern-missing-level {a level left out fails} -body {
    failure {report missing}
} -match glob -result {no level r0c0_q in *}

test pattern-garbled {a level that is not a number fails} -body {
    failure {report garbled}
} -match glob -result {*: not a number: 0.9x}

test pattern-twice {a level given twice fails} -body {
    failure {report twice}
} -match glob -result {*: level q1_access3 given twice}

test pattern-unknown {an unknown level fails} -body {
    failure {report unknown}
} -match glob -result {*: unknown level q9_access3}

test pattern-short-line {a level line without its value fails} -body {
    failure {report short_line}
} -match glob -result {*: a level needs a name and a value: level q3_access0}

test pattern-no-log {a run without its log fails} -body {
    failure {report no_such_case}
} -match glob -result {log * does not exist}

test pattern-no-environment {a run outside signoff without its variables fails} -body {
    catch {exec env -u SIGNOFF_CORNER [info nameofexecutable] [file join $::root bench pattern run.tcl]} message
    lindex [split $message \n] 0
} -result {pattern: SIGNOFF_CORNER is not set}

cleanupTests
