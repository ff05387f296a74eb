# ----------------------------------------------------------------------------
# setup_hold_search.tcl   functional setup and hold of the write driver latch
# ----------------------------------------------------------------------------
#
#   tclsh study/setup_hold_search.tcl
#
# Needs build/bench/setup_hold.spice and build/netlist/write_driver_latch.spice
# (make netlist bench). Runs in build/study/setup_hold_search, at tt only.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib edges.tcl]
source [file join $root study runs.tcl]

set vdd       1.0
set models    [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder    [file join $root build study setup_hold_search]
set slew      100e-12
set clock     10e-9
set stop      30e-9
set parallel  4

# Offsets of the D edge from the CLK edge, both at 0.5 VDD, in s. Twelve
# halvings of the 8 ns range leave a bracket of 1.95 ps.
set low       -2e-9
set high       6e-9
set halvings  12

# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

# One latch, D moving once to the given direction at the given time, CLK
# rising at clock and staying high, N3 read at the end
proc trialDeck {direction edge} {
    set old [expr {$direction eq "rise" ? 0 : $::vdd}]
    set new [expr {$direction eq "rise" ? $::vdd : 0}]
    set lines [list \
        "setup and hold search of the write driver latch, D to $direction at $edge s" \
        ".lib $::models tt" \
        ".include [file join $::root build netlist write_driver_latch.spice]" \
        ".temp 27" \
        "" \
        "VVDD vdd 0 $::vdd" \
        "VD   d   0 pwl(0 $old $edge $old [expr {$edge + $::slew}] $new)" \
        "VCLK clk 0 pwl(0 0 $::clock 0 [expr {$::clock + $::slew}] $::vdd)" \
        "x1 d clk 0 0 dl dlb vdd 0 write_driver_latch" \
        "C1 dl  0 5f" \
        "C2 dlb 0 5f" \
        "" \
        ".control" \
        "save v(x1.n3)" \
        "tran 10p $::stop" \
        "meas tran stored find v(x1.n3) at=$::stop" \
        ".endc" \
        ".end" \
        ""]
    join $lines \n
}

proc prepare {name deck} {
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    file copy [file join $::root .spiceinit] $run
    spit [file join $run deck.spice] $deck
    return $run
}

# Level of N3 at the end of a run
proc stored {run} {
    set log [slurp [file join $run run.log]]
    if {![regexp -line {^stored\s*=\s*(\S+)} $log -> value] || ![curves::number $value]} {
        error "no stored level in [file join $run run.log]"
    }
    return $value
}

# A trial passes when N3 ends within 0.2 VDD of the bit it should hold. In a
# setup trial D moves before CLK and the new bit must be held, and in a hold
# trial D moves after CLK and the old bit must survive. Close to the boundary
# the latch is still unresolved 20 ns after CLK, and such a level fails both.
proc passes {search run} {
    lassign $search kind direction
    set level [stored $run]
    set rising [expr {$direction eq "rise"}]
    set wanted [expr {$kind eq "setup" ? $rising : !$rising}]
    if {$wanted} {
        return [expr {$level > 0.8 * $::vdd}]
    }
    expr {$level < 0.2 * $::vdd}
}

proc edgeTime {search offset} {
    lassign $search kind
    expr {$kind eq "setup" ? $::clock - $offset : $::clock + $offset}
}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

# Least offset that passes, for every search at once. Each step runs one
# trial per search, all in parallel.
proc bisect {searches} {
    foreach search $searches {
        dict set brackets $search [list $::low $::high]
    }

    # Range ends
    set runs {}
    foreach search $searches {
        foreach end {low high} offset [list $::low $::high] {
            lappend runs [prepare [join $search _]_$end \
                [trialDeck [lindex $search 1] [edgeTime $search $offset]]]
        }
    }
    simulate $runs $::parallel
    foreach search $searches {
        set name [join $search _]
        if {[passes $search [file join $::folder ${name}_low]]} {
            error "$name passes at the low end of the range"
        }
        if {![passes $search [file join $::folder ${name}_high]]} {
            error "$name fails at the high end of the range"
        }
    }

    # Halvings
    for {set step 1} {$step <= $::halvings} {incr step} {
        set runs {}
        foreach search $searches {
            lassign [dict get $brackets $search] failing passing
            set middle [expr {($failing + $passing) / 2.0}]
            lappend runs [prepare [join $search _]_$step \
                [trialDeck [lindex $search 1] [edgeTime $search $middle]]]
        }
        simulate $runs $::parallel
        foreach search $searches run $runs {
            lassign [dict get $brackets $search] failing passing
            set middle [expr {($failing + $passing) / 2.0}]
            if {[passes $search $run]} {
                dict set brackets $search [list $failing $middle]
            } else {
                dict set brackets $search [list $middle $passing]
            }
        }
    }
    return $brackets
}

# Definition figures from the bench deck at tt, with the delay from CLK to
# EN at 0.5 VDD falling beside them
proc definitions {} {
    set deck [slurp [file join $::root build bench setup_hold.spice]]
    if {![regsub -line {^\.lib\s+\S+\s+\S+\s*$} $deck ".lib $::models tt\n.temp 27" deck]} {
        error "the setup_hold deck has no .lib line"
    }
    if {![regsub -line {^(tran\s.*)$} $deck "save v(xrise.en)\n\\1\nwrdata rise_en.txt v(xrise.en)" deck]} {
        error "the setup_hold deck has no tran line"
    }
    set run [prepare definitions $deck]
    simulate [list $run] 1

    foreach direction {rise fall} {
        set waves [dict create \
            d   [curves::read [file join $run d_$direction.txt]] \
            clk [curves::read [file join $run clk.txt]]]
        foreach node {pc n2 n3} {
            dict set waves $node [curves::read [file join $run ${direction}_$node.txt]]
        }
        dict set result $direction [edges::latch_delays $waves $direction $::vdd]
    }

    set half [expr {0.5 * $::vdd}]
    set clock [lindex [edges::single [curves::read [file join $run clk.txt]] $half CLK] 0]
    set wave [curves::read [file join $run rise_en.txt]]
    set enable [edges::first $wave $half fall $clock [lindex $wave end 0] EN]
    dict set result enable_delay [expr {$enable - $clock}]
    return $result
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc ns {seconds} {
    format %.4f [expr {1e9 * $seconds}]
}

# Difference in words, as "0.1234 ns below" or "0.1234 ns above"
proc against {difference} {
    format "%s ns %s" [ns [expr {abs($difference)}]] [expr {$difference < 0 ? "below" : "above"}]
}

# Text wrapped at 78 columns, then a blank line
proc paragraph {text} {
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            puts $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    puts $line
    puts ""
}

proc main {} {
    file mkdir $::folder
    set defined [definitions]
    set searches {{setup rise} {setup fall} {hold rise} {hold fall}}
    set brackets [bisect $searches]

    puts "Setup and hold at tt, 27 C, $::vdd V, in ns"
    puts [format "%-6s %-6s %10s %10s %10s %18s" data figure definition search difference "search bracket"]
    foreach search $searches {
        lassign $search kind direction
        lassign [dict get $brackets $search] failing passing
        set value [dict get $defined $direction $kind]
        set found($kind,$direction) $passing
        puts [format "%-6s %-6s %10s %10s %10s %8s to %-8s" $direction $kind [ns $value] \
            [ns $passing] [ns [expr {$value - $passing}]] [ns $failing] [ns $passing]]
    }

    set worst [edges::setup_hold [dict get $defined rise] [dict get $defined fall]]
    set searchSetup [expr {max($found(setup,rise), $found(setup,fall))}]
    set searchHold  [expr {max($found(hold,rise), $found(hold,fall))}]
    puts [format "%-13s %10s %10s %10s" "worst setup" [ns [dict get $worst setup]] [ns $searchSetup] \
        [ns [expr {[dict get $worst setup] - $searchSetup}]]]
    puts [format "%-13s %10s %10s %10s" "worst hold" [ns [dict get $worst hold]] [ns $searchHold] \
        [ns [expr {[dict get $worst hold] - $searchHold}]]]
    puts [format "%-13s %10s %10s %10s" "sum" [ns [dict get $worst sum]] [ns [expr {$searchSetup + $searchHold}]] \
        [ns [expr {[dict get $worst sum] - $searchSetup - $searchHold}]]]

    # Reasons, with this run's numbers
    foreach direction {rise fall} {
        set lag($direction) [expr {[dict get $defined $direction n3_delay] - [dict get $defined $direction n2_delay]}]
        set band($direction) [expr {$found(setup,$direction) + $found(hold,$direction)}]
        foreach kind {setup hold} {
            set gap($kind,$direction) [expr {[dict get $defined $direction $kind] - $found($kind,$direction)}]
        }
    }
    set enable [dict get $defined enable_delay]
    set late [expr {$enable - [dict get $defined rise clock_delay]}]
    puts ""
    paragraph [format "Setup and hold of one direction come from the same experiment, a single D edge\
        near CLK, so the search finds one boundary for each direction. Its setup plus hold\
        is only the band in which N3 is still unresolved 20 ns after CLK, %s ns for rising\
        and %s ns for falling data." [ns $band(rise)] [ns $band(fall)]]
    paragraph [format "In the definitions, setup plus hold of one direction is the D to N3 delay less\
        the D to N2 delay. Rising data reaches N2 through the nfet stack on D before N3\
        through the pfet stack on DI, and falling data reaches N3 first, so the figure is\
        %s ns for rising and %s ns for falling data." [ns $lag(rise)] [ns $lag(fall)]]
    paragraph [format "The definitions' setup is %s the search's for rising data\
        and %s for falling data. The nfet stacks are cut off by EN, which falls through\
        0.5 VDD %s ns after CLK, %s ns after PC reaches 0.8 VDD, so a D edge that arrives\
        after PC is high can still pull one side of the pair over. N3 at 0.2 or 0.8 VDD marks\
        only the start of its swing." [against $gap(setup,rise)] [against $gap(setup,fall)] [ns $enable] [ns $late]]
    paragraph [format "The definitions' hold is %s the search's for rising data\
        and %s for falling data. A late D change does harm once its stack has pulled the\
        storing node past the trip point of the pair before EN falls. For rising data that\
        node is N2, which the definition times, and for falling data it is N3, which moves\
        well before N2 does, so the definition gives falling data too short a hold." \
        [against $gap(hold,rise)] [against $gap(hold,fall)]]
}

if {[catch {main} message]} {
    puts stderr "setup_hold_search: $message"
    exit 1
}
