# ----------------------------------------------------------------------------
# sense_sizing.tcl   schematic offset of the sense amplifier by size
# ----------------------------------------------------------------------------
#
#   tclsh study/sense_sizing.tcl ?SAMPLES?
#
# Needs build/bench/offset.spice and build/netlist/sense_amplifier.spice
# (make). Runs in build/study/sense_sizing, eight ngspice runs at a time.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib search.tcl]
source [file join $root study runs.tcl]

set models   [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder   [file join $root build study sense_sizing]
set parallel 8
set samples  [expr {[llength $argv] ? [lindex $argv 0] : 50}]

# Size sets: per-finger W/L of the latch nfets (XN), latch pfets (XP) and
# pair (XA, XB). Finger counts are those of the drawn amplifier.
set sets {
    drawn        {}
    latch_narrow {XN {0.50 0.30} XP {0.50 0.35}}
    latch_long   {XN {1.00 0.50} XP {1.00 0.50}}
    pair_long    {XA {0.50 0.50} XB {0.50 0.50}}
}

# The drawn netlist with the devices of each named group resized
proc resized {changes} {
    set lines {}
    foreach line [split [slurp [file join $::root build netlist sense_amplifier.spice]] \n] {
        foreach {group size} $changes {
            if {[regexp "^${group}\[0-9_\]" $line]} {
                lassign $size w l
                regsub {\mW=\S+} $line "W=$w" line
                regsub {\mL=\S+} $line "L=$l" line
            }
        }
        lappend lines $line
    }
    join $lines \n
}

# One sample's deck: the offset bench with the kit's mismatch and a seed,
# and a print of every pair finger's threshold at the start
proc deck {netlist seed} {
    set text [slurp [file join $::root build bench offset.spice]]
    if {![regsub -line {^\.lib\s+\S+\s+\S+\s*$} $text ".lib $::models tt_mm\n.option seed=$seed" text]} {
        error "the offset deck has no .lib line"
    }
    regsub -line {^(x1 dl dlb se out outb vdd 0 sense_amplifier)$} $text "\\1\n.include netlist.spice" text
    set probe {}
    foreach device {XA XB} {
        for {set finger 1} {$finger <= 8} {incr finger} {
            append probe "print @m.x1.$device$finger.msky130_fd_pr__nfet_01v8_lvt\[vth\]\n"
        }
    }
    regsub {\.control\n} $text ".control\nop\n$probe" text
    return $text
}

proc stats {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($n - 1))}]
}

# Mean threshold of the fingers of XA less that of XB, in a run's log
proc pairDifference {run} {
    set log [slurp [file join $run run.log]]
    foreach device {XA XB} {
        set values [regexp -nocase -all -inline -line "$device\\d\\.msky130_fd_pr__nfet_01v8_lvt\\\[vth\\\] = (\\S+)" $log]
        set sum 0
        set count 0
        foreach {match value} $values {
            set sum [expr {$sum + $value}]
            incr count
        }
        if {$count != 8} {
            error "found $count thresholds of $device in $run"
        }
        set mean($device) [expr {$sum / $count}]
    }
    expr {$mean(XA) - $mean(XB)}
}

proc main {} {
    file mkdir $::folder
    set runs {}
    foreach {name changes} $::sets {
        set netlist [resized $changes]
        for {set seed 1} {$seed <= $::samples} {incr seed} {
            set run [file join $::folder $name seed$seed]
            file delete -force $run
            file mkdir $run
            file copy [file join $::root .spiceinit] $run
            spit [file join $run netlist.spice] $netlist
            spit [file join $run deck.spice] [deck $netlist $seed]
            lappend runs $run
        }
    }
    simulate $runs $::parallel

    puts [format "%-14s %8s %9s %9s %12s %12s" set mean sigma 3sigma "pair dVth" "latch share"]
    foreach {name changes} $::sets {
        set offsets {}
        set differences {}
        for {set seed 1} {$seed <= $::samples} {incr seed} {
            set run [file join $::folder $name seed$seed]
            lassign [search::threshold [search::trials [file join $run run.log]] 1.0] threshold
            lappend offsets [expr {1000 * $threshold}]
            lappend differences [expr {1000 * [pairDifference $run]}]
        }
        lassign [stats $offsets] mean sigma
        lassign [stats $differences] pairMean pairSigma
        set share [expr {$sigma > $pairSigma ? sqrt($sigma ** 2 - $pairSigma ** 2) : 0}]
        puts [format "%-14s %8.2f %9.2f %9.1f %12.2f %12.2f" $name $mean $sigma \
            [expr {abs($mean) + 3 * $sigma}] $pairSigma $share]
    }
}

if {[catch {main} message]} {
    puts stderr "sense_sizing: $message"
    exit 1
}
