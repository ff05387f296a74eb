# ----------------------------------------------------------------------------
# make_cases.tcl   types out the curve files of the unit tests
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# Piecewise-linear inverter: high out below start, low out above finish
proc inverter {in start finish {high 1.0} {low 0.0}} {
    if {$in <= $start} {
        return $high
    } elseif {$in >= $finish} {
        return $low
    }
    expr {$high + ($low - $high) * ($in - $start) / ($finish - $start)}
}

# Steep fall to 0.6 V, gain 0.5 down to 0.4 V, steep fall to 0 V
proc stepped {in} {
    if {$in <= 0.3} {
        return [inverter $in 0.2 0.3 1.0 0.6]
    } elseif {$in <= 0.7} {
        return [inverter $in 0.3 0.7 0.6 0.4]
    }
    inverter $in 0.7 0.8 0.4 0.0
}

# Falling node of a write sweep, from vdd at start down to 0 at finish
proc written {bitline start finish} {
    if {$bitline >= $start} {
        return 1.0
    } elseif {$bitline <= $finish} {
        return 0.0
    }
    expr {($bitline - $finish) / ($start - $finish)}
}

# Sweep from 0 to top in count points, or down when top is below bottom
proc sweep {bottom top count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$bottom + ($top - $bottom) * $i / ($count - 1.0)}]
    }
    return $values
}

# wrdata layout, leading space and e-notation
proc line {x y} {
    format " %.8e  %.8e" $x $y
}

proc write {name lines} {
    global here
    set path [file join $here $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach text $lines {
        puts $channel $text
    }
    close $channel
}

proc curve {name xs command} {
    set lines {}
    foreach x $xs {
        set rest [lassign $command function]
        lappend lines [line $x [$function $x {*}$rest]]
    }
    write $name $lines
}

set full [sweep 0.0 1.0 101]

# ----------------------------------------------------------------------------
# Butterflies
# ----------------------------------------------------------------------------

# Read: unequal lobes. Hold: a symmetric pair.
curve snm_pwl/read_q.txt   $full {inverter 0.3 0.5}
curve snm_pwl/read_qb.txt  $full {inverter 0.45 0.65}
curve snm_pwl/hold_q.txt   $full {inverter 0.4 0.6}
curve snm_pwl/hold_qb.txt  $full {inverter 0.4 0.6}

curve snm_missing/read_q.txt   $full {inverter 0.4 0.6}
curve snm_missing/read_qb.txt  $full {inverter 0.4 0.6}
curve snm_missing/hold_q.txt   $full {inverter 0.4 0.6}

# Q = 0 no longer holds: the backward low level sits above the forward trip
curve snm_destroyed/forward.txt   $full {inverter 0.05 0.15}
curve snm_destroyed/backward.txt  $full {inverter 0.4 0.6 1.0 0.25}

# Gain 0.5 everywhere, so the only crossing is stable and on the diagonal
curve snm_flat/forward.txt   $full {inverter 0.0 1.0 0.75 0.25}
curve snm_flat/backward.txt  $full {inverter 0.0 1.0 0.75 0.25}

# Flat middle segment through (0.5, 0.5), a third stable state
curve snm_tristable/forward.txt   $full {stepped}
curve snm_tristable/backward.txt  $full {stepped}

# Backward curve moved 0.6 V down, so the curves never meet
curve snm_apart/forward.txt   $full {inverter 0.4 0.6}
curve snm_apart/backward.txt  $full {inverter 0.4 0.6 0.4 -0.6}

# Sweep lengths and spans at the limits
curve limits/points9.txt      [sweep 0.0 1.0 9]   {inverter 0.4 0.6}
curve limits/points10.txt     [sweep 0.0 1.0 10]  {inverter 0.4 0.6}
curve limits/short4.txt       [sweep 0.0 0.96 97] {inverter 0.4 0.6}
curve limits/short6.txt       [sweep 0.0 0.94 95] {inverter 0.4 0.6}
curve limits/nonmonotone.txt  [lreplace $full 50 50 0.52] {inverter 0.4 0.6}

# Destroyed cell whose sweep stops short of the stable point, 8.5 and 11.3 mV
# apart at the end against a touch limit of 10 mV
curve limits/gap8.5.txt   [concat [sweep 0.0 0.99 100] 0.994] {inverter 0.05 0.15}
curve limits/gap11.3.txt  [concat [sweep 0.0 0.99 100] 0.992] {inverter 0.05 0.15}

# Gain-0.5 pair with the forward curve raised, the crossing 0.71 and 1.41 mV
# off the diagonal against a limit of 1 mV
curve limits/raised0.5.txt  $full {inverter 0.0 1.0 0.7505 0.2505}
curve limits/raised1.0.txt  $full {inverter 0.0 1.0 0.751 0.251}

# ----------------------------------------------------------------------------
# Garbled files
# ----------------------------------------------------------------------------

proc garble {name row text} {
    global full
    set lines {}
    foreach x [lrange $full 0 19] {
        lappend lines [line $x [inverter $x 0.4 0.6]]
    }
    write $name [lreplace $lines $row $row $text]
}

write garbled/empty.txt {}
garble garbled/text_line.txt      10 "Index   v(qb)"
garble garbled/three_columns.txt  10 " 1.00000000e-01  1.00000000e+00  0.00000000e+00"
garble garbled/nan.txt            10 " 1.00000000e-01  nan"
garble garbled/inf.txt            10 " 1.00000000e-01  -inf"

# ----------------------------------------------------------------------------
# Write sweeps
# ----------------------------------------------------------------------------

# Q falls through 0.5 V at 0.415 V, QB at 0.365 V, both between samples
set down [sweep 1.0 0.0 101]
curve write_pwl/write_q.txt   $down {written 0.45 0.38}
curve write_pwl/write_qb.txt  $down {written 0.40 0.33}

curve write_missing/write_q.txt  $down {written 0.45 0.38}

curve trip/stuck.txt  $down {written -1.0 -2.0}
curve trip/low.txt    $down {inverter 0.0 1.0 0.0 0.4}
