# ----------------------------------------------------------------------------
# macro_cost.tcl   set-up, run time and memory of the macro benches
# ----------------------------------------------------------------------------
#
#   tclsh study/macro_cost.tcl ?-from FOLDER? ?-report PATH? ?-only {BENCH ...}?
#
# Runs again, one at a time, the decks that the last `signoff run` left in
# build/signoff/sram16x16/spec, with ngspice's resource figures, and writes
# study/macro_cost.md.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study runs.tcl]

set folder [file join $root build study macro_cost]

# Bench, run folder of the sign-off run, and what the run is
set runs {
    read     tt              "read, nominal, tt"
    read     ss_cold         "read, nominal, ss_cold"
    read     tt_sample_1     "read, mismatch sample 1, tt"
    read     fs_hot_sample_1 "read, mismatch sample 1, fs_hot"
    pattern  tt              "pattern, tt"
    pattern  ss_cold         "pattern, ss_cold"
    pattern  tt_0v8          "pattern, tt_0v8"
    leakage  tt              "leakage, tt"
}

proc fail {message} {
    puts stderr "macro_cost: $message"
    exit 1
}

# ngspice's own times and the peak memory of the run
proc measure {from bench corner} {
    set source [file join $from $bench $corner]
    if {![file isfile [file join $source deck.spice]]} {
        error "no deck of $bench at $corner in $from"
    }
    set run [file join $::folder $bench $corner]
    file delete -force $run
    file mkdir $run
    foreach file [glob -directory $source -tails *.spice .spiceinit] {
        file copy [file join $source $file] $run
    }
    set deck [slurp [file join $run deck.spice]]
    set deck [string map [list $source $run] $deck]
    if {![regsub -line {^quit$} $deck "rusage all\nquit" deck]} {
        error "the deck of $bench at $corner has no quit line"
    }
    spit [file join $run deck.spice] $deck
    if {[catch {exec sh -c "cd '$run' && exec /usr/bin/time -v ngspice -b -o run.log deck.spice" 2> [file join $run time.txt]} message]} {
        error "ngspice failed in $run: $message"
    }
    set log [slurp [file join $run run.log]]
    set time [slurp [file join $run time.txt]]
    foreach {name pattern text} [list total {Total elapsed time \(seconds\) = (\S+)} $log \
            analysis {Total analysis time \(seconds\) = (\S+)} $log \
            points {Transient timepoints = (\S+)} $log \
            memory {Maximum resident set size \(kbytes\): (\S+)} $time] {
        if {![regexp $pattern $text -> value]} {
            error "no $name figure in the run of $bench at $corner"
        }
        dict set figures $name $value
    }
    return $figures
}

proc main {arguments} {
    set options [options $arguments [dict create -from [file join $::root build signoff sram16x16 spec] \
        -only {} -report [file join $::root study macro_cost.md]]]
    set from [dict get $options -from]
    set only [dict get $options -only]
    set path [dict get $options -report]
    set lines [list "# Cost of the macro benches" "" \
        "Written by `tclsh study/macro_cost.tcl`, which runs again, one at a time and on one" \
        "thread, the decks that the last sign-off run wrote, with ngspice's resource figures" \
        "(rusage all) and the peak resident memory of /usr/bin/time. Set-up is the whole" \
        "elapsed time less the analysis." "" \
        "| Run | Set-up (s) | Analysis (s) | Total (s) | Time points | Peak memory (MB) |" \
        "|---|---|---|---|---|---|"]
    foreach {bench corner about} $::runs {
        if {[llength $only] > 0 && $bench ni $only} {
            continue
        }
        set figures [measure $from $bench $corner]
        dict with figures {
            lappend lines [format "| %s | %.1f | %.1f | %.1f | %d | %.0f |" $about \
                [expr {$total - $analysis}] $analysis $total $points [expr {$memory / 1024.0}]]
        }
    }
    spit $path [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        fail $message
    }
}
