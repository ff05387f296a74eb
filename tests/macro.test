# ----------------------------------------------------------------------------
# macro.test   deck library of the macro benches
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib macro.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed: $message"
}

# Addresses
test macro-decode-last {the last address is row 15, column 3} -body {
    macro::decode 63
} -result {15 3}

test macro-decode-first {the first address is row 0, column 0} -body {
    macro::decode 0
} -result {0 0}

test macro-decode-row {A[5:2] picks the row and A[1:0] the column} -body {
    macro::decode 37
} -result {9 1}

test macro-decode-past {an address just past the last fails} -body {
    failure {macro::decode 64}
} -result {address '64' is not 0 to 63}

test macro-decode-negative {an address under the first fails} -body {
    failure {macro::decode -1}
} -result {address '-1' is not 0 to 63}

test macro-decode-garbled {an address that is not a number fails} -body {
    failure {macro::decode 6x}
} -result {address '6x' is not 0 to 63}

# Stored data
test macro-read-array {the read word sits at its address, its columns hold the opposite bit, a checkerboard elsewhere} -body {
    set stored [macro::readArray 63 5]
    list [lmap c {3 7 11 15} {lindex $stored 15 $c}] [lmap c {3 7 11 15} {lindex $stored 0 $c}] \
         [lrange [lindex $stored 0] 0 2] [lrange [lindex $stored 1] 0 2]
} -result {{1 0 1 0} {0 1 0 1} {0 1 0} {1 0 1}}

test macro-read-array-first {a word at the first address sits in row 0, column 0 of each group} -body {
    set stored [macro::readArray 0 15]
    list [lmap c {0 4 8 12} {lindex $stored 0 $c}] [lmap c {0 4 8 12} {lindex $stored 1 $c}]
} -result {{1 1 1 1} {0 0 0 0}}

test macro-checkerboard {the checkerboard alternates along rows and columns} -body {
    set stored [macro::checkerboard]
    list [llength $stored] [llength [lindex $stored 0]] [lindex $stored 0 0] [lindex $stored 0 1] \
         [lindex $stored 1 0] [lindex $stored 15 15]
} -result {16 16 0 1 1 0}

# Sources
test macro-sources-write {a write drives WE and D from CLK low before its edge} -body {
    set lines [macro::sources 1.0 {{read 0} {write 63 9}} 10e-9 20e-9]
    list [lindex $lines 3] [lindex $lines 10] [lindex $lines 13]
} -result {{VWE we 0 pwl(0 0 11.1n 0 11.15n 1)} {VD0 d0 0 pwl(0 0 11.1n 0 11.15n 1)} {VD3 d3 0 pwl(0 0 11.1n 0 11.15n 1)}}

test macro-sources-clock {CLK rises at each access and falls its high phase later} -body {
    lindex [macro::sources 1.0 {{read 0} {read 1}} 10e-9 20e-9] 1
} -result {VCLK clk 0 pwl(0 0 1n 0 1.05n 1 11n 1 11.05n 0 21n 0 21.05n 1 31n 1 31.05n 0)}

test macro-sources-short {an access of its own high phase moves CLK's fall and the next inputs} -body {
    set lines [macro::sources 1.0 {{read 0} {read 1}} 10e-9 20e-9 0.1e-9 {2e-9 10e-9}]
    list [lindex $lines 1] [lindex $lines 4]
} -result {{VCLK clk 0 pwl(0 0 1n 0 1.05n 1 3n 1 3.05n 0 21n 0 21.05n 1 31n 1 31.05n 0)} {VA0 a0 0 pwl(0 0 3.1n 0 3.15n 1)}}

test macro-sources-standby {a standby cycle holds CE low} -body {
    lindex [macro::sources 1.0 {{standby} {read 5}} 10e-9 20e-9] 2
} -result {VCE ce 0 pwl(0 0 11.1n 0 11.15n 1)}

test macro-sources-kind {an access of no known kind fails} -body {
    failure {macro::sources 1.0 {{erase 3}} 10e-9 20e-9}
} -result {access 'erase 3' is not {read ADDRESS}, {write ADDRESS WORD} or {standby}}

test macro-sources-word-past {a word just past 15 fails} -body {
    failure {macro::sources 1.0 {{write 3 16}} 10e-9 20e-9}
} -result {access 'write 3 16' has no word of 0 to 15}

test macro-sources-word-last {the word 15 is written} -body {
    lindex [macro::sources 1.0 {{write 3 15}} 10e-9 20e-9] 13
} -result {VD3 d3 0 pwl(0 1.0)}

test macro-sources-word-missing {a write without its word fails} -body {
    failure {macro::sources 1.0 {{write 3}} 10e-9 20e-9}
} -result {access 'write 3' has no word of 0 to 15}

# Initial levels
test macro-initial-cells {each cell's low node is drawn down and Q starts at the given word} -body {
    set lines [macro::initial 1.0 [macro::readArray 63 5] 10]
    list [lsearch -all -inline $lines {Ipush* xmacro.xr15c3.*}] [lsearch -all -inline $lines {Ipush* xmacro.xr14c3.*}] \
         [regexp {v\(q0\)=0.0 v\(xmacro.xs0.xol.qbi\)=1.0 v\(q1\)=1.0 } [lindex $lines end]]
} -result {{{Ipush244 xmacro.xr15c3.qb 0 pwl(0 5e-05 0.3n 5e-05 0.4n 0)}} {{Ipush228 xmacro.xr14c3.q 0 pwl(0 5e-05 0.3n 5e-05 0.4n 0)}} 1}

test macro-initial-count {one current a cell, the control block's cells included} -body {
    llength [lsearch -all [macro::initial 1.0 [macro::checkerboard] 0] Ipush*]
} -result [expr {256 + 2 * 16 + 15 + 15 + 1}]

test macro-initial-rows {stored data of fifteen rows fails} -body {
    failure {macro::initial 1.0 [lrange [macro::checkerboard] 0 14] 0}
} -result {stored data has 15 rows, not 16}

test macro-initial-bit {a stored level that is not a bit fails} -body {
    set stored [macro::checkerboard]
    lset stored 4 7 2
    failure {macro::initial 1.0 $stored 0}
} -result {row 4 column 7 holds '2', not 0 or 1}

# Cycle times and parameters
test macro-cycle {each corner takes its own phases} -body {
    list [macro::cycle tt] [macro::cycle ss_cold]
} -result {{20.5 9.0} {30.5 21.0}}

test macro-cycle-unknown {a corner without a cycle time fails} -body {
    failure {macro::cycle nokit_cold}
} -match glob -result {no cycle time of corner 'nokit_cold' in *cycle_time.tcl}

test macro-parameters-missing {a missing parameter file fails} -body {
    failure {macro::parameters nokit.tcl shape}
} -match glob -result {parameter file */layout/params/nokit.tcl does not exist}

test macro-shape {the shape gives four bits} -body {
    dict get [macro::shape] bits
} -result 4

# Environment and logs
proc environment {args} {
    set saved [array get ::env]
    foreach {name value} {SIGNOFF_CORNER tt SIGNOFF_VDD 1.0 SIGNOFF_DIR /tmp SIGNOFF_SEED ""} {
        set ::env($name) $value
    }
    set ::env(SIGNOFF_HEADER) [info script]
    set ::env(SIGNOFF_NETLIST) [info script]
    foreach {name value} $args {
        if {$value eq "unset"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set code [catch macro::environment result]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [expr {$code ? $result : [dict get $result seed]}]
}

test macro-environment {a nominal run has no seed} -body {
    environment
} -result {}

test macro-environment-seed {a mismatch sample has its seed} -body {
    environment SIGNOFF_SEED 12
} -result 12

test macro-environment-missing {a run without its corner fails} -body {
    environment SIGNOFF_CORNER unset
} -result {SIGNOFF_CORNER is not set}

test macro-environment-seed-garbled {a seed that is not a number fails} -body {
    environment SIGNOFF_SEED 1x
} -result {SIGNOFF_SEED '1x' is not a number}

test macro-environment-netlist {a netlist that is not there fails} -body {
    environment SIGNOFF_NETLIST /nonexistent/cells.spice
} -result {SIGNOFF_NETLIST names no file: /nonexistent/cells.spice}

test macro-environment-vdd {a supply that is not a number fails} -body {
    environment SIGNOFF_VDD one
} -result {SIGNOFF_VDD 'one' is not a number}

test macro-values {values are read as ngspice prints them} -body {
    set values [macro::values "tse                 =  7.193531e-09\nsplit0 = 2.634625e-01\nvvdd#branch  -1.9e-07"]
    list [macro::need $values tse] [macro::need $values split0] [dict exists $values vvdd]
} -result {7.193531e-09 2.634625e-01 0}

test macro-need-garbled {a value that is not a number fails} -body {
    failure {macro::need {tse 7.1e-O9} tse}
} -result {figure tse is '7.1e-O9', not a number}

# Cell states at the operating point
proc solution {args} {
    set lines {"Initial Transient Solution" "--------------------------" "Node   Voltage"}
    set stored [macro::readArray 63 5]
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            lappend lines "xmacro.xr${r}c$c.q     [expr {[lindex $stored $r $c] ? 0.999 : 0.002}]"
        }
    }
    foreach {pattern replacement} $args {
        set lines [lmap line $lines {regsub $pattern $line $replacement}]
    }
    join $lines \n
}

test macro-states {a solution with every cell in its state passes} -body {
    macro::checkStates [solution] [macro::readArray 63 5] 1.0
} -result {}

test macro-states-wrong {a cell in the wrong state fails} -body {
    failure {macro::checkStates [solution {^(xmacro.xr15c3.q\s+)\S+} {\10.002}] [macro::readArray 63 5] 1.0}
} -result {1 cells start in the wrong state, first r15c3}

test macro-states-just-over {a high node just over VDD / 2 counts as high} -body {
    macro::checkStates [solution {^(xmacro.xr15c3.q\s+)\S+} {\10.501}] [macro::readArray 63 5] 1.0
} -result {}

test macro-states-just-under {a high node just under VDD / 2 counts as low} -body {
    failure {macro::checkStates [solution {^(xmacro.xr15c3.q\s+)\S+} {\10.499}] [macro::readArray 63 5] 1.0}
} -result {1 cells start in the wrong state, first r15c3}

test macro-states-missing {a cell left out of the solution fails} -body {
    failure {macro::checkStates [solution {^xmacro.xr2c9.q.*$} {}] [macro::readArray 63 5] 1.0}
} -result {the initial solution has no level of cell r2c9}

test macro-states-garbled {a level that is not a number fails} -body {
    failure {macro::checkStates [solution {^(xmacro.xr0c0.q\s+)\S+} {\1O.002}] [macro::readArray 63 5] 1.0}
} -result {cell r0c0 starts at 'O.002', not a number}

test macro-states-no-table {a log without the solution fails} -body {
    failure {macro::checkStates "tse = 1e-9" [macro::readArray 63 5] 1.0}
} -result {the log prints no initial transient solution}

cleanupTests
