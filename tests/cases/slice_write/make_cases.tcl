# ----------------------------------------------------------------------------
# make_cases.tcl   types out the waveform tables of the slice write tests
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Piecewise-linear signals
# ----------------------------------------------------------------------------

# Value of a list of {time value} corners at a time, flat past either end
proc level {corners time} {
    lassign [lindex $corners 0] t0 v0
    if {$time <= $t0} {
        return $v0
    }
    foreach corner [lrange $corners 1 end] {
        lassign $corner t1 v1
        if {$time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Pulse corners from low to high and back, 0.1 ns edges
proc pulses {edges {low 0.0} {high 1.0}} {
    set corners [list [list 0.0 $low]]
    foreach {up down} $edges {
        lappend corners [list $up $low] [list [expr {$up + 0.1}] $high]
        if {$down ne ""} {
            lappend corners [list $down $high] [list [expr {$down + 0.1}] $low]
        }
    }
    return $corners
}

# Storage node from a start level through ramps of 2 ns centred on each
# crossing time, each ramp ending at the next level
proc node {start steps} {
    set corners [list [list 0.0 $start]]
    set now $start
    foreach {centre next} $steps {
        lappend corners [list [expr {$centre - 1.0}] $now] [list [expr {$centre + 1.0}] $next]
        set now $next
    }
    return $corners
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# wrdata layout with wr_vecnames: a header, then time in seconds and one
# column a signal, sampled at every corner of every signal
proc table {name signals {end 40.0}} {
    set times [list 0.0 $end]
    dict for {signal corners} $signals {
        foreach corner $corners {
            lappend times [expr {round(1e6 * [lindex $corner 0]) / 1e6}]
        }
    }
    set times [lsort -real -unique $times]

    set header ""
    foreach signal [list time {*}[dict keys $signals]] {
        append header [format " %-15s" $signal]
    }
    set lines [list $header]
    foreach time $times {
        set row [format " %.8e" [expr {1e-9 * $time}]]
        dict for {signal corners} $signals {
            append row [format "  %.8e" [level $corners $time]]
        }
        lappend lines $row
    }
    write $name $lines
}

proc write {name lines} {
    global here
    file mkdir $here
    set channel [open [file join $here $name] w]
    foreach text $lines {
        puts $channel $text
    }
    close $channel
}

# Two writes, 0 in the first 20 ns and 1 in the second. WEN crosses 0.5 V
# at 3.55 and 23.55 ns, after the wordline (3.05 and 23.05 ns), so each
# flip time is the crossing of Q and QB less 3.55 ns. Options replace a
# signal's corners, or a node's steps.
proc writes {name first second args} {
    set steps [dict create \
        cell_q  [list [expr {3.55 + $first}] 0.0 [expr {23.55 + $second}] 1.0] \
        cell_qb [list [expr {3.55 + $first}] 1.0 [expr {23.55 + $second}] 0.0]]
    set signals [dict create \
        wen   [pulses {3.5 13.5 23.5 33.5}] \
        wl    [pulses {3.0 14.0 23.0 34.0}] \
        pre_n [pulses {1.0 15.0 21.0 35.0}] \
        d     [pulses {16.0 {}}]]
    foreach {key value} $args {
        if {[dict exists $steps $key]} {
            dict set steps $key $value
        } else {
            dict set signals $key $value
        }
    }
    dict set signals cell_q  [node 1.0 [dict get $steps cell_q]]
    dict set signals cell_qb [node 0.0 [dict get $steps cell_qb]]
    table $name $signals
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Worst in either order
writes second_slower.txt 2.0 2.5
writes first_slower.txt  3.0 1.5

# The write of 1 leaves the cell at 0, or flips it only after the wordline
# has fallen at 34.05 ns (0.1 ns either side of that limit)
writes no_flip.txt         2.0 2.5 cell_q {5.55 0.0} cell_qb {5.55 1.0}
writes flip_before_wl.txt  2.0 10.4
writes flip_after_wl.txt   2.0 10.6

# The write of 1 flips the cell, which falls back once the wordline is down
writes flipped_back.txt  2.0 2.5 \
    cell_q {5.55 0.0 26.05 1.0 36.0 0.0} cell_qb {5.55 1.0 26.05 0.0 36.0 1.0}

# Held levels at the end of the run, just past 0.8 and 0.2 of the supply
writes high_0v79.txt  2.0 2.5 cell_q  {5.55 0.0 26.05 0.79}
writes high_0v81.txt  2.0 2.5 cell_q  {5.55 0.0 26.05 0.81}
writes low_0v21.txt   2.0 2.5 cell_qb {5.55 1.0 26.05 0.21}
writes low_0v19.txt   2.0 2.5 cell_qb {5.55 1.0 26.05 0.19}

# Sequences the measurement cannot read
writes wen_stuck.txt       2.0 2.5 wen   {{0.0 0.0}}
writes wen_open.txt        2.0 2.5 wen   [pulses {3.5 13.5 23.5 {}}]
writes wordline_stuck.txt  2.0 2.5 wl    {{0.0 0.0}}
writes no_precharge.txt    2.0 2.5 pre_n [pulses {1.0 15.0 21.0 {}}]
writes one_write.txt       2.0 2.5 wen   [pulses {3.5 13.5}]
writes already_held.txt    2.0 2.5 d     {{0.0 0.0}}

# ----------------------------------------------------------------------------
# Garbled tables
# ----------------------------------------------------------------------------

# First rows of second_slower.txt with one line replaced
proc garble {name row text} {
    global here
    set channel [open [file join $here second_slower.txt] r]
    set lines [lrange [split [string trimright [read $channel]] \n] 0 19]
    close $channel
    write $name [lreplace $lines $row $row {*}$text]
}

write empty.txt {}
garble missing_column.txt  0  [list " time wen wl pre_n d cell_q"]
garble no_header.txt       0  {}
garble text_line.txt      10  [list "Index   wen"]
garble short_row.txt      10  [list " 1.00000000e-09  0.0  0.0  1.0  0.0  1.0"]
garble nan.txt            10  [list " 1.00000000e-09  0.0  0.0  nan  0.0  1.0  0.0"]
garble backwards.txt      10  [list " 1.00000000e-10  0.0  0.0  1.0  0.0  1.0  0.0"]

# Table lengths at the limit of 10 points
set channel [open [file join $here second_slower.txt] r]
set lines [split [string trimright [read $channel]] \n]
close $channel
write points9.txt   [lrange $lines 0 9]
write points10.txt  [lrange $lines 0 10]
