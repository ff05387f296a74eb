# ----------------------------------------------------------------------------
# flip_check.tcl   slice flip time against an ideal bitline step
# ----------------------------------------------------------------------------
#
#   tclsh study/flip_check.tcl
#
# Needs build/bench/slice_write.spice (make bench). Runs in build/study/flip_check.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib flip.tcl]
source [file join $root study runs.tcl]

set vdd      1.0
set models   [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder   [file join $root build study flip_check]
set parallel 2

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc prepare {name deck} {
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    file copy [file join $::root .spiceinit] $run
    spit [file join $run deck.spice] $deck
    return $run
}

# Bench deck at tt and 27 C, with the WEN delay, width and period in seconds
proc benchDeck {} {
    set path [file join $::root build bench slice_write.spice]
    if {![file isfile $path]} {
        error "$path is missing, build it with make bench"
    }
    set deck [slurp $path]
    if {![regsub -line {^\.lib\s+\S+\s+\S+\s*$} $deck ".lib $::models tt" deck]} {
        error "the slice_write deck has no .lib line"
    }
    regsub {\n} $deck "\n.temp 27\n" deck
    foreach name {width period} {
        if {![regexp -line "^\\.param .*\\m$name=(\\d+(\\.\\d+)?)n" $deck -> value]} {
            error "the slice_write deck has no parameter $name in ns"
        }
        set timing($name) [expr {1e-9 * $value}]
    }
    if {![regexp -line {^VWEN wen 0 pulse\(0 \{vdd\} (\d+(\.\d+)?)n } $deck -> delay]} {
        error "the slice_write deck has no WEN pulse with a delay in ns"
    }
    list $deck [expr {1e-9 * $delay}] $timing(width) $timing(period)
}

# The bench with the driver's stages measured from each WEN edge: its
# gate, the driven bitline at half supply and the least level of the
# bitline that no driver holds
proc sliceDeck {deck delay width period} {
    set half [expr {0.5 * $::vdd}]
    set second [expr {$period + $delay}]
    set lines [list \
        "meas tran gate0 trig v(wen) val=$half rise=1 targ v(xslice.xwd.gl) val=$half rise=1" \
        "meas tran gate1 trig v(wen) val=$half rise=2 targ v(xslice.xwd.glb) val=$half rise=1" \
        "meas tran bitline0 trig v(wen) val=$half rise=1 targ v(bl0) val=$half fall=1" \
        "meas tran bitline1 trig v(wen) val=$half rise=2 targ v(blb0) val=$half td=$second fall=1" \
        "meas tran floating0 min v(blb0) from=$delay to=[expr {$delay + $width}]" \
        "meas tran floating1 min v(bl0) from=$second to=[expr {$second + $width}]" \
        "wrdata bitlines.txt v(bl0) v(blb0)"]
    if {![regsub -line {^(wrdata slice_write\.txt .*)$} $deck "\\1\n[join $lines \n]" deck]} {
        error "the slice_write deck writes no slice_write.txt"
    }
    return $deck
}

# The same cells and sequence without the slice, each bitline driven by an
# ideal source given as {node corners}
proc idealDeck {deck sources} {
    if {![regsub -line {^xslice .*$} $deck "" deck]} {
        error "the slice_write deck has no instance xslice"
    }
    set lines {}
    foreach {node corners} $sources {
        lappend lines "V[string toupper $node] $node 0 pwl("
        foreach {time value} $corners {
            lappend lines [format "+ %.6e %.6e" $time $value]
        }
        lappend lines "+ )"
    }
    if {![regsub -line {^(VHELD .*)$} $deck "\\1\n[join $lines \n]" deck]} {
        error "the slice_write deck has no source VHELD"
    }
    return $deck
}

# Steps to 0 V in 50 ps with the WEN edge of each bitline's write, back to
# VDD 1.5 ns after WEN falls, VDD otherwise
proc steps {delay width period} {
    set sources {}
    foreach {node offset} [list bl0 0.0 blb0 $period] {
        set down [expr {$offset + $delay}]
        set up   [expr {$down + $width + 1.5e-9}]
        lappend sources $node [list 0 $::vdd $down $::vdd [expr {$down + 50e-12}] 0 \
            $up 0 [expr {$up + 50e-12}] $::vdd]
    }
    return $sources
}

# Both bitlines as the slice run drove them
proc replay {run} {
    set channel [open [file join $run bitlines.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set sources [dict create bl0 {} blb0 {}]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![curves::number [lindex $fields 0]]} {
            continue
        }
        lassign $fields time bl blb
        dict lappend sources bl0 $time $bl
        dict lappend sources blb0 $time $blb
    }
    if {[llength [dict get $sources bl0]] < 2 * $flip::minPoints} {
        error "too few bitline points in [file join $run bitlines.txt]"
    }
    return $sources
}

# Value of a name = number line in a run's log
proc measured {run name} {
    set log [slurp [file join $run run.log]]
    if {![regexp -line -nocase "^$name\\s*=\\s*(\\S+)" $log -> value] || ![curves::number $value]} {
        error "no $name in [file join $run run.log]"
    }
    return $value
}

# The replayed bitlines with the one that no driver pulls held at VDD, BLB0
# in the first period and BL0 in the second
proc heldUp {sources period} {
    set held {}
    foreach {node corners} $sources {
        set values {}
        foreach {time value} $corners {
            if {($node eq "blb0") == ($time < $period)} {
                set value $::vdd
            }
            lappend values $time $value
        }
        lappend held $node $values
    }
    return $held
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {} {
    file mkdir $::folder
    lassign [benchDeck] deck delay width period
    set slice [prepare slice [sliceDeck $deck $delay $width $period]]
    set step [prepare step [idealDeck $deck [steps $delay $width $period]]]
    simulate [list $slice $step] $::parallel
    set bitlines [replay $slice]
    set replay [prepare replay [idealDeck $deck $bitlines]]
    set held [prepare held [idealDeck $deck [heldUp $bitlines $period]]]
    simulate [list $replay $held] $::parallel

    foreach run [list $slice $step $replay $held] {
        set writes [flip::writes [flip::read [file join $run slice_write.txt]] $::vdd]
        if {![flip::written $writes]} {
            error "the [file tail $run] run did not write both data"
        }
        set flips([file tail $run]) [lmap write $writes {dict get $write flip}]
        set data [lmap write $writes {dict get $write data}]
    }

    puts "Flip time at tt, 27 C and $::vdd V, from WEN at half supply, in ns"
    puts [format "%-6s %8s %8s %8s %8s %8s %8s %10s" data slice step replay held gate bitline floating]
    set failures {}
    foreach value $data sliceFlip $flips(slice) stepFlip $flips(step) replayFlip $flips(replay) \
            heldFlip $flips(held) {
        set gate [measured $slice gate$value]
        set bitline [measured $slice bitline$value]
        set floating [measured $slice floating$value]
        puts [format "%-6d %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f %7.0f mV" $value \
            [expr {1e9 * $sliceFlip}] [expr {1e9 * $stepFlip}] [expr {1e9 * $replayFlip}] \
            [expr {1e9 * $heldFlip}] [expr {1e9 * $gate}] [expr {1e9 * $bitline}] \
            [expr {1000 * $floating}]]

        # The ideal step must be faster, and the replayed bitlines must give
        # the slice's flip time within 3 %
        if {$stepFlip >= $sliceFlip} {
            lappend failures "write of $value: the ideal step is not faster than the slice"
        }
        if {abs($replayFlip - $sliceFlip) > 0.03 * $sliceFlip} {
            lappend failures [format "write of %d: replayed bitlines flip in %.3f ns,\
                the slice in %.3f ns" $value [expr {1e9 * $replayFlip}] [expr {1e9 * $sliceFlip}]]
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

if {[catch {main} message]} {
    puts stderr "flip_check: $message"
    exit 1
}
