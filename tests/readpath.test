# ----------------------------------------------------------------------------
# readpath.test   read-path decks and the replica ratio study's figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases readpath]
set argv0 [file join $root tests readpath.test]
source [file join $root study replica_ratio.tcl]

# A case is a log kept as tests/cases/readpath/NAME.txt (logs are not committed
# under their own name); it is copied into a scratch run folder as run.log.
set scratch [file join $root build tests readpath]
file delete -force $scratch
proc caseRun {name} {
    set run [file join $::scratch $name]
    set source [file join $::cases $name.txt]
    if {[file exists $source]} {
        file mkdir $run
        file copy -force $source [file join $run run.log]
    }
    return $run
}

proc message {script} {
    if {[catch {uplevel 1 $script} text]} {
        return [lindex [split $text \n] 0]
    }
    return "passed: $text"
}

# Reads and writes of the study's sample format
proc sample {split tse twl twlf tflip cell {latch 1.0}} {
    dict create read [dict create split $split tse $tse twl $twl] \
        write [dict create twlf $twlf tflip $tflip cell $cell latch $latch]
}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

test readpath-figures {every name = value line of a log is a figure} -body {
    set values [figures [caseRun good]]
    list [dict get $values tclk_0] [dict get $values split_0] [dict get $values twl_0]
} -result {1.025000e-09 2.134000e-01 4.500000e-09}

test readpath-garbled {a figure that is not a number is missing} -body {
    message {need [figures [caseRun garbled]] split_0 [caseRun garbled]}
} -match glob -result {no split_0 in */garbled/run.log}

test readpath-no-log {a run without its log fails} -body {
    message {figures [caseRun no_such_run]}
} -match glob -result {couldn't open *}

test readpath-access {times are taken from the access's CLK edge, in ns} -body {
    set access [accessFigures [figures [caseRun good]] 0 [caseRun good]]
    list [format %.3f [dict get $access twl]] [format %.3f [dict get $access tse]] [format %.4f [dict get $access split]]
} -result {3.475 5.475 0.2134}

test readpath-access-no-clock {an access without its CLK edge fails} -body {
    message {accessFigures [figures [caseRun good]] 1 [caseRun good]}
} -match glob -result {no tclk_1 in *}

# ----------------------------------------------------------------------------
# Cycle time
# ----------------------------------------------------------------------------

test readpath-cycle-read-later {the read's later precharge sets the high phase} -body {
    cycleTime {tpre 8.1 trec 9.0} {tpre 6.0 latch 1.0}
} -result {10.5 4.5}

test readpath-cycle-write-later {the write's later precharge sets the high phase} -body {
    cycleTime {tpre 6.0 trec 9.0} {tpre 8.1 latch 1.0}
} -result {10.5 4.5}

test readpath-cycle-recovery {a long recovery sets the low phase} -body {
    cycleTime {tpre 4.0 trec 10.0} {tpre 3.0 latch 1.0}
} -result {5.0 7.5}

# The latch of 5.9 ns and the 0.1 ns before WE changes give 6.0 ns, with a
# quarter more 7.5 ns; 3.9 ns gives 5.0 ns, under the recovery's 5.5 ns
test readpath-cycle-latch {a slow WE latch sets the low phase, a fast one does not} -body {
    list [cycleTime {tpre 4.0 trec 8.0} {tpre 3.0 latch 5.9}] [cycleTime {tpre 4.0 trec 8.4} {tpre 3.0 latch 3.9}]
} -result {{5.0 7.5} {5.0 5.5}}

test readpath-cycle-missing {a read without its recovery time fails} -body {
    message {cycleTime {tpre 4.0} {tpre 3.0 latch 1.0}}
} -match glob -result {key "trec" not known in dictionary}

test readpath-cycle-no-latch {a write without its latch time fails} -body {
    message {cycleTime {tpre 4.0 trec 8.0} {tpre 3.0}}
} -match glob -result {key "latch" not known in dictionary}

test readpath-latch-missing {a write whose WE never passed its latch fails} -body {
    message {accessFigures {tclk_1 1e-9 twe_1 0.5e-9} 1 run}
} -match glob -result {no twel_1 in run*}

# ----------------------------------------------------------------------------
# Hand value of the split
# ----------------------------------------------------------------------------

# 40 fF / 50 fF * (1.0 V - 0.5 V) / 1 = 400 mV, and 10 uA * 0.5 ns / 50 fF
# = 100 mV more
test readpath-hand {the hand value adds the residual's term} -body {
    set input {icell 10e-6 irep 10e-6 vtrip 0.5 cbl 50e-15 crbl 40e-15}
    list [format %.4f [handSplit $input 1 0 1.0]] [format %.4f [handSplit $input 1 0.5e-9 1.0]] \
        [format %.4f [handSplit $input 2 0 1.0]]
} -result {0.4000 0.5000 0.2000}

test readpath-hand-weak-replica {a weaker replica cell raises the split} -body {
    format %.4f [handSplit {icell 10e-6 irep 5e-6 vtrip 0.5 cbl 50e-15 crbl 40e-15} 1 0 1.0]
} -result 0.8000

# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

test readpath-least-first {the least split is found in the first sample} -body {
    set samples [dict create 1 [sample 0.150 6.0 5.0 7.0 6.0 0.0] 2 [sample 0.180 6.0 5.0 7.0 6.0 0.0]]
    dict get [summarise $samples 1.0] least
} -result 150.0

test readpath-least-last {the least split is found in the last sample} -body {
    set samples [dict create 1 [sample 0.180 6.0 5.0 7.0 6.0 0.0] 2 [sample 0.150 6.0 5.0 7.0 6.0 0.0]]
    dict get [summarise $samples 1.0] least
} -result 150.0

test readpath-first-ten {the least of the first ten leaves out the eleventh} -body {
    set samples {}
    for {set s 1} {$s <= 11} {incr s} {
        dict set samples $s [sample [expr {$s == 11 ? 0.090 : 0.120 + $s * 0.001}] 6.0 5.0 7.0 6.0 0.0]
    }
    set summary [summarise $samples 1.0]
    list [dict get $summary least] [format %.1f [dict get $summary first]]
} -result {90.0 121.0}

test readpath-early {SE at the wordline's time counts as early, SE just after does not} -body {
    set samples [dict create 1 [sample 0.150 5.0 5.0 7.0 6.0 0.0] 2 [sample 0.150 5.001 5.0 7.0 6.0 0.0]]
    dict get [summarise $samples 1.0] early
} -result 1

test readpath-latch-latest {the latest WE latch time is taken, in both orders} -body {
    set a [dict create 1 [sample 0.150 6.0 5.0 7.0 6.0 0.0 1.5] 2 [sample 0.150 6.0 5.0 7.0 6.0 0.0 2.5]]
    set b [dict create 1 [sample 0.150 6.0 5.0 7.0 6.0 0.0 2.5] 2 [sample 0.150 6.0 5.0 7.0 6.0 0.0 1.5]]
    list [dict get [summarise $a 1.0] latch] [dict get [summarise $b 1.0] latch]
} -result {2.5 2.5}

test readpath-written {a cell just above 0.2 VDD after the write of 0 is not written} -body {
    set samples [dict create 1 [sample 0.150 6.0 5.0 7.0 6.0 0.199] 2 [sample 0.150 6.0 5.0 7.0 6.0 0.201]]
    dict get [summarise $samples 1.0] written
} -result 1

test readpath-margin {the least time from flip to wordline fall is taken, in both orders} -body {
    set a [dict create 1 [sample 0.150 6.0 5.0 7.0 6.5 0.0] 2 [sample 0.150 6.0 5.0 7.0 6.0 0.0]]
    set b [dict create 1 [sample 0.150 6.0 5.0 7.0 6.0 0.0] 2 [sample 0.150 6.0 5.0 7.0 6.5 0.0]]
    list [dict get [summarise $a 1.0] margin] [dict get [summarise $b 1.0] margin]
} -result {0.5 0.5}

test readpath-worst-corner {the corner of least split is named, in both orders} -body {
    list [worstCorner {tt {least 150} fs_hot {least 120}}] [worstCorner {fs_hot {least 120} tt {least 150}}]
} -result {fs_hot fs_hot}

test readpath-worst-none {no corner to choose from fails} -body {
    message {worstCorner {}}
} -result {no corner to choose from}

test readpath-summary-empty {no samples fail} -body {
    message {summarise {} 1.0}
} -result {no samples}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

test readpath-cut {the cut replica column keeps n replica cells and r - n loads on RBL} -body {
    set text [cutNetlist [file join $cases control_stub.spice] 11]
    set lines [regexp -all -inline -line {^x\S+ RBL .*$} $text]
    expr {[llength $lines] == 11 && [llength [lsearch -all $lines *bitcell_replica]] == [dict get [replica] n]}
} -result 1

test readpath-short-rows {the replica cut 30% short keeps floor(0.7 r) rows} -body {
    list [shortRows 11] [shortRows 10] [shortRows 16] [shortRows 20]
} -result {7 7 11 14}

test readpath-trip-measure {RBL's crossing of the detector's trip is timed only where the trip is given} -body {
    set with [readpath::measures 1.0 {{read 2}} 5e-9 10e-9 [lrepeat 16 0] 0.585]
    set without [readpath::measures 1.0 {{read 2}} 5e-9 10e-9 [lrepeat 16 0]]
    list [lsearch -inline $with {meas tran ttrip_0 *}] [llength [lsearch -all $without {meas tran ttrip_*}]]
} -result {{meas tran ttrip_0 when v(rbl)=0.585 fall=1 td=1n} 0}

test readpath-cut-missing {a netlist without the replica column fails} -body {
    message {cutNetlist [file join $cases garbled.txt] 11}
} -match glob -result {no replica_column in *}

test readpath-corner-unknown {an unknown corner fails} -body {
    message {readpath::corner nokit_tt}
} -match glob -result {unknown corner nokit_tt, *}

test readpath-access-bad {an access that is not a read or a write fails} -body {
    message {readpath::circuit 1.0 {{erase 3}} 5e-9 10e-9 [lrepeat 16 0] [replica]}
} -result {access 'erase 3' is not {read ROW} or {write ROW DATA}}

test readpath-sense {a read of a stored 0 measures BLB minus BL} -body {
    set lines [readpath::measures 1.0 {{read 2}} 5e-9 10e-9 [lrepeat 16 0]]
    lsearch -inline $lines {let split_0*}
} -result {let split_0 = (-1) * (bl_0 - blb_0)}

# ----------------------------------------------------------------------------
# Read-current spread
# ----------------------------------------------------------------------------

# Two cells and two replica cells each (n = 2): cells 10 and 12 uA over
# replica means 10 and 8 uA give ratios 1.0 and 1.5, so by hand the
# cell-against-replica sigma is 0.3536 / 1.25 = 0.2828, the cells' sigma
# 1.414 / 11 = 0.1286 and the replicas' 1.155 / 9 = 0.1283
proc spreadValues {cells replicas} {
    set values [dict create]
    set k 0
    foreach c $cells {dict set values ic_[incr k] $c}
    set k 0
    foreach r $replicas {dict set values ir_[incr k] $r}
    return $values
}

test readpath-spread-hand {the spread figures match the hand values} -body {
    set f [spreadFigures [spreadValues {10e-6 12e-6} {10e-6 10e-6 8e-6 8e-6}] 2 2 run]
    list [format %.2f [expr {[dict get $f mean] * 1e6}]] [format %.4f [dict get $f sigma]] \
        [format %.4f [dict get $f sigmaRep]] [format %.4f [dict get $f against]]
} -result {11.00 0.1286 0.1283 0.2828}

test readpath-spread-least {the least cell current is taken, in both orders} -body {
    list [expr {[dict get [spreadFigures [spreadValues {10e-6 12e-6} {1e-5 1e-5}] 2 1 run] least] * 1e6}] \
         [expr {[dict get [spreadFigures [spreadValues {12e-6 10e-6} {1e-5 1e-5}] 2 1 run] least] * 1e6}]
} -result {10.0 10.0}

test readpath-spread-missing {a missing replica current fails} -body {
    message {spreadFigures [spreadValues {10e-6 12e-6} {1e-5 1e-5 1e-5}] 2 2 run}
} -match glob -result {no ir_4 in run*}

test readpath-spread-negative {a current that is not positive fails} -body {
    message {spreadFigures [spreadValues {10e-6 -1e-9} {1e-5 1e-5}] 2 1 run}
} -result {a read current that is not positive in run}

test readpath-spread-deck {the deck prints one current per cell and per replica cell} -body {
    set deck [spreadDeck tt 3 2]
    list [regexp -all -line {^print ic_} $deck] [regexp -all -line {^print ir_} $deck] \
         [regexp -line {^\.param MC_MM_SWITCH=1$} $deck]
} -result {3 6 1}

test readpath-run-done {a run is done once its log holds the first access's figures} -body {
    set empty [file join $::scratch empty]
    file mkdir $empty
    close [open [file join $empty run.log] w]
    list [runDone [caseRun good]] [runDone $empty] [runDone [caseRun no_such_run]]
} -result {1 0 0}

# 40 fF * 0.5 V / 10 uA = 2 ns of discharge, so a 2.5 ns window leaves 0.5 ns
test readpath-residual {the residual is the window less the replica's discharge} -body {
    format %.3f [residual {icell 10e-6 irep 10e-6 vtrip 0.5 cbl 50e-15 crbl 40e-15} {tse 7.5 twl 5.0} 1 1.0]
} -result 0.500

test readpath-latch-measure {WE's latch is timed on a write after a read, not after a write} -body {
    set lines [readpath::measures 1.0 {{read 2} {write 2 0} {write 3 1}} 5e-9 10e-9 [lrepeat 16 0]]
    list [llength [lsearch -all $lines {meas tran twel_1 *}]] [llength [lsearch -all $lines {meas tran twel_2 *}]]
} -result {1 0}

test readpath-resume {a resumed pool keeps finished runs and reports their errors} -body {
    set clean [caseRun good]
    set broken [file join $::scratch broken]
    file mkdir $broken
    set f [open [file join $broken run.log] w]
    puts $f "tclk_0 = 1e-9\nError: measure  tflip_1  when(WHEN) : out of interval"
    close $f
    set ::resume 1
    set failed [simulateAll [list $clean $broken] 2]
    set ::resume 0
    list [dict keys $failed] [string trim [dict get $failed $broken]]
} -result [list [list [file join $::scratch broken]] {Error: measure  tflip_1  when(WHEN) : out of interval}]

# RWL at 3.0, trip at 5.5, DET at 6.5, SE at 7.0 and the wordline at 4.5:
# 2.5 ns of discharge in a 2.5 ns window, so t_fix is 0 and the share 1
test readpath-stages {the stages of a read split its window} -body {
    set parts [stages {trwl 3.0 twl 4.5 ttrip 5.5 tdet 6.5 tse 7.0}]
    lmap name {trbl lag gates wordline gap tfix share} {format %.2f [dict get $parts $name]}
} -result {2.50 1.00 0.50 1.50 2.50 0.00 1.00}

test readpath-stages-late-wordline {a wordline later than SE fails} -body {
    message {stages {trwl 3.0 twl 7.5 ttrip 5.5 tdet 6.5 tse 7.0}}
} -result {SE is not after the wordline}

test readpath-stages-missing {a read without its trip crossing fails} -body {
    message {stages {trwl 3.0 twl 4.5 tdet 6.5 tse 7.0}}
} -result {the read has no ttrip}

# 140 mV on 50 fF at 10 uA takes 0.7 ns; less 0.2 ns of t_fix, 0.5 ns of
# discharge through 0.5 V at 10 uA needs 10 fF, which with 4 fF fixed (14 fF
# measured at 10 rows of 1 fF) is 6 rows
test readpath-hand-rows {the rows by hand match a hand calculation} -body {
    format %.2f [handRows {icell 10e-6 irep 10e-6 vtrip 0.5 cbl 50e-15 crbl 14e-15 crow 1e-15} 1 0.2e-9 1.0 0.14 10]
} -result 6.00

test readpath-hand-rows-n {two replica cells need twice the rows' capacitance} -body {
    format %.2f [handRows {icell 10e-6 irep 10e-6 vtrip 0.5 cbl 50e-15 crbl 14e-15 crow 1e-15} 2 0.2e-9 1.0 0.14 10]
} -result 16.00

cleanupTests
