# ----------------------------------------------------------------------------
# edges.tcl   crossing times and the setup and hold of a latch
# ----------------------------------------------------------------------------

namespace eval edges {
    # Levels as fractions of VDD, from "Self-timed SRAM I/O circuits for
    # ultra-low-voltage operation", Section IV
    variable input   0.5
    variable clocked 0.8
    variable early   0.2
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Times where a waveform passes level going up (rise) or down (fall),
# interpolated linearly between samples
proc edges::crossings {wave level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    if {[llength $wave] < 2} {
        error "waveform has [llength $wave] points, too few to cross $level"
    }

    set times {}
    lassign [lindex $wave 0] t0 y0
    set index 0
    foreach point [lrange $wave 1 end] {
        incr index
        lassign $point t1 y1
        if {$t1 <= $t0} {
            error "time does not advance at point [expr {$index + 1}] ($t1 s after $t0 s)"
        }
        if {$direction eq "rise"} {
            set crossed [expr {$y0 < $level && $y1 >= $level}]
        } else {
            set crossed [expr {$y0 > $level && $y1 <= $level}]
        }
        if {$crossed} {
            lappend times [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $times
}

# First crossing after start and before finish, or an error naming the node
proc edges::first {wave level direction start finish node} {
    foreach time [crossings $wave $level $direction] {
        if {$time > $start && $time < $finish} {
            return $time
        }
    }
    error [format "%s does not %s through %.3f V between %.4f and %.4f ns" \
        $node $direction $level [expr {1e9 * $start}] [expr {1e9 * $finish}]]
}

# The single crossing of level in either direction, as {time direction}
proc edges::single {wave level node} {
    set rises [crossings $wave $level rise]
    set falls [crossings $wave $level fall]
    set count [expr {[llength $rises] + [llength $falls]}]
    if {$count != 1} {
        error [format "%s crosses %.3f V %d times, not once" $node $level $count]
    }
    if {[llength $rises]} {
        return [list [lindex $rises 0] rise]
    }
    list [lindex $falls 0] fall
}

proc edges::opposite {direction} {
    expr {$direction eq "rise" ? "fall" : "rise"}
}

# A rising node counts as moving at 0.2 VDD and a falling one at 0.8 VDD,
# a fifth into either swing
proc edges::start_level {direction vdd} {
    variable early
    expr {$direction eq "rise" ? $early * $vdd : (1.0 - $early) * $vdd}
}

# ----------------------------------------------------------------------------
# Latch delays
# ----------------------------------------------------------------------------

# Delays of one data direction. The waves dict holds d, clk, pc, n2 and n3.
# N3 follows D and N2 is its complement, so N2 moves the other way.
proc edges::latch_delays {waves direction vdd} {
    variable input
    variable clocked
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply must be a positive voltage, not $vdd"
    }
    foreach key {d clk pc n2 n3} {
        if {![dict exists $waves $key]} {
            error "no $key waveform"
        }
    }
    set finish [lindex [dict get $waves clk] end 0]

    # D and CLK edges
    lassign [single [dict get $waves d] [expr {$input * $vdd}] D] data found
    if {$found ne $direction} {
        error "D ${found}s where it should $direction"
    }
    lassign [single [dict get $waves clk] [expr {$input * $vdd}] CLK] clock found
    if {$found ne "rise" || $clock <= $data} {
        error "CLK must rise once, after the D edge"
    }

    # Data reaches N2 and N3 while the latch is still open
    set n3 [first [dict get $waves n3] [start_level $direction $vdd] $direction \
        $data $clock N3]
    set inverse [opposite $direction]
    set n2 [first [dict get $waves n2] [start_level $inverse $vdd] $inverse \
        $data $clock N2]

    # Latch closed
    set pc [first [dict get $waves pc] [expr {$clocked * $vdd}] rise $clock $finish PC]

    # Data still held at the end
    set last [lindex [dict get $waves n3] end 1]
    set held [expr {$direction eq "rise" ? $last > 0.8 * $vdd : $last < 0.2 * $vdd}]
    if {!$held} {
        error [format "N3 ends at %.3f V and no longer holds the data" $last]
    }

    set setupDelay [expr {$n3 - $data}]
    set holdDelay  [expr {$n2 - $data}]
    set clockDelay [expr {$pc - $clock}]
    dict create n3_delay $setupDelay n2_delay $holdDelay clock_delay $clockDelay \
        setup [expr {$setupDelay - $clockDelay}] hold [expr {$clockDelay - $holdDelay}]
}

# Worst setup and worst hold over both data directions. The sum adds the
# two even where they come from different directions.
proc edges::setup_hold {rise fall} {
    set setup [expr {max([dict get $rise setup], [dict get $fall setup])}]
    set hold  [expr {max([dict get $rise hold], [dict get $fall hold])}]
    dict create setup $setup hold $hold sum [expr {$setup + $hold}]
}
