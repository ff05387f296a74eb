# ----------------------------------------------------------------------------
# flip.tcl   flip time and held data of transient writes
# ----------------------------------------------------------------------------

namespace eval flip {
    variable columns   {time wen wl pre_n d cell_q cell_qb}
    variable minPoints 10

    # Held state after a write, as fractions of the supply
    variable highLevel 0.8
    variable lowLevel  0.2
}

# Table written by ngspice wrdata with wr_singlescale and wr_vecnames, as a
# dict of column name to values
proc flip::read {path} {
    variable columns
    variable minPoints

    if {![file isfile $path]} {
        error "waveform file $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Header, the first line that is not blank
    set lines {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] ne ""} {
            lappend lines $lineNumber $line
        }
    }
    if {[llength $lines] == 0} {
        error "waveform file $path is empty"
    }
    set header [lindex $lines 1]
    set names [regexp -all -inline {\S+} $header]
    foreach name $columns {
        if {[lsearch -exact $names $name] < 0} {
            error "$path: no column $name in the header: [string trim $header]"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a column is named twice in the header"
    }

    # Rows
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set previous ""
    foreach {lineNumber line} [lrange $lines 2 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$lineNumber: expected [llength $names] columns, found\
                [llength $fields]: [string trim $line]"
        }
        foreach field $fields {
            if {![curves::number $field]} {
                error "$path:$lineNumber: not a number: $field"
            }
        }
        foreach name $names field $fields {
            dict lappend table $name [expr {double($field)}]
        }
        set time [expr {double([lindex $fields [lsearch -exact $names time]])}]
        if {$previous ne "" && $time <= $previous} {
            error "$path:$lineNumber: time $time does not follow $previous"
        }
        set previous $time
    }

    # Size
    set count [llength [dict get $table time]]
    if {$count < $minPoints} {
        error "waveform file $path has $count points, fewer than $minPoints"
    }
    return $table
}

# Times where values cross level, as {time rise|fall} pairs in order. A
# sample exactly on the level counts as above it.
proc flip::crossings {times values level} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level) != ($v1 < $level)} {
            set time [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            lappend found [list $time [expr {$v1 >= $level ? "rise" : "fall"}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# First crossing in direction after a time, or empty
proc flip::next {crossings direction after} {
    foreach crossing $crossings {
        lassign $crossing time edge
        if {$edge eq $direction && $time > $after} {
            return $time
        }
    }
    return ""
}

# Value at a time, by linear interpolation
proc flip::at {times values time} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$time <= $t0} {
        return $v0
    }
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# ----------------------------------------------------------------------------
# Writes
# ----------------------------------------------------------------------------

# One dict a WEN pulse: data, start (the later of WEN and the wordline at
# half supply), flip (empty when Q and QB never cross before the wordline
# falls), check time and the stored levels there, and held
proc flip::writes {table vdd} {
    variable highLevel
    variable lowLevel

    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply must be a positive voltage, not $vdd"
    }
    set half [expr {0.5 * $vdd}]
    set times [dict get $table time]
    set end [lindex $times end]
    foreach name {wen wl pre_n} {
        set edges($name) [crossings $times [dict get $table $name] $half]
    }
    set split [lmap q [dict get $table cell_q] qb [dict get $table cell_qb] {
        expr {$q - $qb}
    }]
    set splitEdges [crossings $times $split 0.0]

    set rises [lmap edge $edges(wen) {
        lassign $edge time direction
        if {$direction ne "rise"} continue
        set time
    }]
    if {[llength $rises] == 0} {
        error "WEN never rises through [format %.3f $half] V"
    }

    # Pulses
    set writes {}
    foreach rise $rises {
        set fall [next $edges(wen) fall $rise]
        if {$fall eq ""} {
            error [format "WEN rises at %.3f ns and never falls" [expr {1e9 * $rise}]]
        }
        set wordline ""
        foreach edge $edges(wl) {
            lassign $edge time direction
            if {$direction eq "rise" && $time < $fall} {
                set wordline $time
            }
        }
        if {$wordline eq ""} {
            error [format "the wordline never rises before the WEN pulse at %.3f ns ends" \
                [expr {1e9 * $rise}]]
        }
        set wordlineFall [next $edges(wl) fall $wordline]
        if {$wordlineFall eq ""} {
            error [format "the wordline rises at %.3f ns and never falls" \
                [expr {1e9 * $wordline}]]
        }
        if {$wordlineFall <= $rise} {
            error [format "the wordline falls at %.3f ns, before the WEN pulse at %.3f ns" \
                [expr {1e9 * $wordlineFall}] [expr {1e9 * $rise}]]
        }
        lappend writes [dict create start [expr {max($rise, $wordline)}] \
            wordline $wordline wordlineFall $wordlineFall]
    }

    # Data, flip and held state of each write
    set result {}
    set count [llength $writes]
    for {set i 0} {$i < $count} {incr i} {
        set write [lindex $writes $i]
        set start [dict get $write start]
        set wordlineFall [dict get $write wordlineFall]
        set data [expr {[at $times [dict get $table d] $start] > $half}]
        set before [at $times $split $start]
        if {($data && $before >= 0) || (!$data && $before < 0)} {
            error [format "the cell already holds %d when the write of %d starts\
                at %.3f ns" $data $data [expr {1e9 * $start}]]
        }
        set flip [next $splitEdges [expr {$data ? "rise" : "fall"}] $start]
        if {$flip ne "" && $flip > $wordlineFall} {
            set flip ""
        }

        # State at the end of the precharge that follows the write, or at the
        # end of the run
        set precharge [next $edges(pre_n) fall $wordlineFall]
        if {$precharge eq "" || ($i + 1 < $count
                && $precharge > [dict get [lindex $writes [expr {$i + 1}]] start])} {
            error [format "the precharge does not return after the wordline falls\
                at %.3f ns" [expr {1e9 * $wordlineFall}]]
        }
        set check [next $edges(pre_n) rise $precharge]
        if {$check eq ""} {
            set check $end
        }
        set q [at $times [dict get $table cell_q] $check]
        set qb [at $times [dict get $table cell_qb] $check]
        if {$data} {
            set high $q
            set low $qb
        } else {
            set high $qb
            set low $q
        }
        set held [expr {$high >= $highLevel * $vdd && $low <= $lowLevel * $vdd}]

        lappend result [dict create data $data start $start flip \
            [expr {$flip eq "" ? "" : $flip - $start}] check $check q $q qb $qb held $held]
    }

    # Both polarities
    set polarities [lsort -unique [lmap write $result {dict get $write data}]]
    if {$polarities ne {0 1}} {
        error "the run writes only [join $polarities] and needs a write of 0 and a write of 1"
    }
    return $result
}

# 1 when every write flipped the cell and left it holding the data
proc flip::written {writes} {
    foreach write $writes {
        if {[dict get $write flip] eq "" || ![dict get $write held]} {
            return 0
        }
    }
    return 1
}

# Longest flip time of the writes. A write that never flipped has none, so
# it fails.
proc flip::worst {writes} {
    set worst ""
    foreach write $writes {
        set time [dict get $write flip]
        if {$time eq ""} {
            error [format "the write of %d at %.3f ns did not flip the cell\
                before the wordline fell" [dict get $write data] \
                [expr {1e9 * [dict get $write start]}]]
        }
        if {$worst eq "" || $time > $worst} {
            set worst $time
        }
    }
    return $worst
}
