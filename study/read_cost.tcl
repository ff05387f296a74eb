# ----------------------------------------------------------------------------
# read_cost.tcl   cost of one mismatch read sample on the bench of one bit
# ----------------------------------------------------------------------------
#
#   tclsh study/read_cost.tcl ?-corner C? ?-sample S? ?-report PATH?
#
# Needs the study's folder (tclsh study/replica_ratio.tcl) for the extracted
# cells and the nominal run, whose amplifier time sets the end of the window.
# Runs one read of a stored 1 at steps of 50, 100, 200 and 400 ps, one
# ngspice at a time, and takes the coarsest step whose split is within 1 mV
# of the 50 ps run.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study replica_ratio.tcl]

set steps {50e-12 100e-12 200e-12 400e-12}

# Time after the amplifier's output crosses 0.5 VDD that the read still runs
set settle 0.5e-9

# Wall time, analysis time (s) and peak memory (MB) of a run folder, from
# /usr/bin/time -v's report and ngspice's rusage
proc costFigures {run} {
    set usage [slurp [file join $run time.txt]]
    if {![regexp {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (?:(\d+):)?(\d+):([\d.]+)} $usage -> hours minutes seconds]} {
        error "no wall time in [file join $run time.txt]"
    }
    if {$hours eq ""} {
        set hours 0
    }
    if {![regexp {Maximum resident set size \(kbytes\): (\d+)} $usage -> kbytes]} {
        error "no peak memory in [file join $run time.txt]"
    }
    set log [slurp [file join $run run.log]]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $log -> analysis] || ![string is double -strict $analysis]} {
        error "no analysis time in [file join $run run.log]"
    }
    set wall [expr {3600 * $hours + 60 * $minutes + $seconds}]
    dict create wall $wall analysis $analysis setup [expr {$wall - $analysis}] memory [expr {$kbytes / 1024.0}]
}

# Coarsest step whose split is within `tolerance` (mV) of the finest one;
# `splits` is {step split ...} in ascending step
proc coarsestStep {splits tolerance} {
    if {[llength $splits] < 4} {
        error "no steps to compare"
    }
    set reference [lindex $splits 1]
    set chosen [lindex $splits 0]
    foreach {step split} $splits {
        if {abs($split - $reference) < $tolerance} {
            set chosen $step
        } else {
            break
        }
    }
    return $chosen
}

proc costMain {arguments} {
    set options [options $arguments [dict create -corner tt -sample 1 -report [file join $::root study read_cost.md]]]
    set corner [dict get $options -corner]
    set sample [dict get $options -sample]
    set nominal [file join $::folder nominal $corner]
    if {![runDone $nominal]} {
        error "no nominal run in $nominal: run study/replica_ratio.tcl first"
    }
    set values [figures $nominal]
    set read [accessFigures $values 0 $nominal]
    set window [expr {$::readpath::t0 + ([dict get $read tsa] * 1e-9) + $::settle}]
    set runs {}
    foreach step $::steps {
        set name cost/${corner}_[expr {round($step * 1e12)}]ps
        set run [runFolder $name $corner $sample [file join $::root build netlist control.spice] \
            {{read 15}} $window [expr {$window - $::readpath::t0}] $::stored $step]
        set deck [slurp [file join $run deck.spice]]
        regsub -line {^quit$} $deck "rusage all\nquit" deck
        spit [file join $run deck.spice] $deck
        exec sh -c "cd $run && /usr/bin/time -v -o time.txt ngspice -b -o run.log deck.spice >console.log 2>&1"
        lappend runs $step $run
    }
    set splits {}
    set costs {}
    foreach {step run} $runs {
        lappend splits $step [expr {[need [figures $run] split_0 $run] * 1e3}]
        dict set costs $step [costFigures $run]
    }
    set chosen [coarsestStep $splits 1.0]
    set L [list "# Cost of one mismatch read sample" "" \
        "Written by \`tclsh study/read_cost.tcl -corner $corner -sample $sample\`. One read of a stored 1" \
        "on the bench of one bit (study/replica_ratio.tcl), seed $sample, from t = 0 to" \
        "[fmt [expr {$window * 1e9}] 2] ns, [fmt [expr {$::settle * 1e9}] 1] ns after the amplifier's output crossed 0.5 VDD in the" \
        "nominal run. Set-up is the wall time less ngspice's analysis time; memory is the peak" \
        "resident size. One ngspice at a time, one thread." "" \
        "| Step (ps) | Split (mV) | Set-up (s) | Analysis (s) | Wall (s) | Peak memory (MB) |" "|---|---|---|---|---|---|"]
    foreach {step split} $splits {
        set cost [dict get $costs $step]
        lappend L [format "| %.0f | %.2f | %.1f | %.1f | %.1f | %.0f |" [expr {$step * 1e12}] $split \
            [dict get $cost setup] [dict get $cost analysis] [dict get $cost wall] [dict get $cost memory]]
    }
    lappend L "" "Coarsest step whose split is within 1 mV of the 50 ps run: [format %.0f [expr {$chosen * 1e12}]] ps." ""
    spit [dict get $options -report] [join $L \n]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {costMain $argv} message]} {
        puts stderr "read_cost: $message"
        exit 1
    }
}
