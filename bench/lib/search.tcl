# ----------------------------------------------------------------------------
# search.tcl   decision threshold from the trials of a search
# ----------------------------------------------------------------------------

namespace eval search {
    # Widest bracket that counts as found (V)
    variable resolution 0.001
}

# Trials printed by a deck as "trial vd vout voutb", in the order run
proc search::trials {path} {
    if {![file isfile $path]} {
        error "log $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set trials {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {![regexp {^\s*trial\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path:$lineNumber: a trial needs vd and both outputs: [string trim $line]"
        }
        foreach field [lrange $fields 1 end] {
            if {![curves::number $field]} {
                error "$path:$lineNumber: not a number: $field"
            }
        }
        lappend trials [lmap field [lrange $fields 1 end] {expr {double($field)}}]
    }
    if {[llength $trials] == 0} {
        error "no trial in $path"
    }
    return $trials
}

# Decision of one trial: 1 when OUT won, 0 when OUTB won. Outputs that have
# not split by half the supply are an undecided trial, which fails.
proc search::decision {trial vdd} {
    lassign $trial level out outb
    if {$out - $outb > 0.5 * $vdd} {
        return 1
    } elseif {$outb - $out > 0.5 * $vdd} {
        return 0
    }
    error [format "undecided at vd = %.4f V: OUT %.3f V, OUTB %.3f V" $level $out $outb]
}

# Threshold between the highest level that gave OUTB and the lowest that gave
# OUT, as {threshold low high}. The levels run in any order.
proc search::threshold {trials vdd} {
    variable resolution
    set lows {}
    set highs {}
    set levels {}
    foreach trial $trials {
        set level [lindex $trial 0]
        lappend levels $level
        if {[search::decision $trial $vdd]} {
            lappend highs $level
        } else {
            lappend lows $level
        }
    }
    set range [format "%.4f to %.4f V" [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
    if {[llength $highs] == 0} {
        error "the threshold lies above the search range ($range): OUT never won"
    }
    if {[llength $lows] == 0} {
        error "the threshold lies below the search range ($range): OUTB never won"
    }
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    if {$low >= $high} {
        error [format "decisions are not monotonic: OUTB won at %.4f V and OUT at %.4f V" $low $high]
    }
    if {$high - $low > $resolution + 1e-9} {
        error [format "the search ended with the threshold between %.4f and %.4f V, wider than %.4f V" \
            $low $high $resolution]
    }
    list [expr {($low + $high) / 2.0}] $low $high
}
