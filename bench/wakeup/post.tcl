# ----------------------------------------------------------------------------
# post.tcl   wake-up time of VVDD and the fired wordline
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library edges.tcl]
source [file join $library levels.tcl]

# Row that the bench's address selects, and the VVDD level that ends the
# wake-up, as a fraction of VDD
set addressed 10
set awake     0.95

# The single crossing of a stimulus in one direction
proc stimulus {wave level direction node} {
    set times [edges::crossings $wave $level $direction]
    if {[llength $times] != 1} {
        error [format "%s must %s once through %.3f V, not %d times" $node $direction $level [llength $times]]
    }
    lindex $times 0
}

# Time from CEB falling to VVDD reaching the awake level. VVDD must start
# below that level, or the header has not cut it off in standby.
proc wakeup {ceb vvdd vdd} {
    set level [expr {$::awake * $vdd}]
    set start [lindex $vvdd 0 1]
    if {$start >= $level} {
        error [format "VVDD starts at %.3f V, not under %.3f V, so standby has not cut it off" $start $level]
    }
    set fall [stimulus $ceb [expr {0.5 * $vdd}] fall CEB]
    set reached [edges::first $vvdd $level rise $fall [lindex $vvdd end 0] VVDD]
    list [expr {$reached - $fall}] $start
}

# 1 when the addressed wordline rises through half the supply while WLEN
# is high and no other wordline crosses half the supply at all
proc fired {wlen wordlines vdd} {
    set half [expr {0.5 * $vdd}]
    set on [stimulus $wlen $half rise WLEN]
    set off [stimulus $wlen $half fall WLEN]
    if {$off <= $on} {
        error "WLEN falls before it rises"
    }
    set fired 0
    foreach time [edges::crossings [dict get $wordlines $::addressed] $half rise] {
        if {$time > $on && $time < $off} {
            set fired 1
        }
    }
    set stray 0.0
    dict for {row wave} $wordlines {
        if {$row == $::addressed} {
            continue
        }
        foreach point $wave {
            set stray [expr {max($stray, [lindex $point 1])}]
        }
        if {[llength [edges::crossings $wave $half rise]] > 0} {
            set fired 0
        }
    }
    list $fired $stray
}

proc main {arguments} {
    set folder [curves::folder $arguments]
    set vdd [curves::supply $arguments]
    if {$vdd eq ""} {
        error "no supply: give it as the second argument or in SIGNOFF_VDD"
    }
    if {![curves::number $vdd] || $vdd <= 0} {
        error "supply must be a positive voltage, not $vdd"
    }

    levels::settled [file join $folder run.log]
    foreach node {ceb vvdd wlen} {
        set wave($node) [curves::read [file join $folder $node.txt]]
    }
    set wordlines [dict create]
    for {set row 0} {$row < 16} {incr row} {
        dict set wordlines $row [curves::read [file join $folder wl$row.txt]]
    }

    lassign [wakeup $wave(ceb) $wave(vvdd) $vdd] time standby
    lassign [fired $wave(wlen) $wordlines $vdd] fired stray

    # The row must be fired after the wake-up, or fired would judge the
    # setup from CEB instead
    set up [expr {[stimulus $wave(ceb) [expr {0.5 * $vdd}] fall CEB] + $time}]
    set on [stimulus $wave(wlen) [expr {0.5 * $vdd}] rise WLEN]
    if {$on <= $up} {
        error [format "WLEN rises at %.4f ns, before VVDD is up at %.4f ns" [expr {1e9 * $on}] [expr {1e9 * $up}]]
    }
    puts [format "wakeup_ns = %.4f" [expr {1e9 * $time}]]
    puts "fired = $fired"
    puts [format "VVDD in standby %.1f mV, other wordlines at most %.1f mV" [expr {1000.0 * $standby}] [expr {1000.0 * $stray}]]
}

if {[catch {main $argv} message]} {
    puts stderr "wakeup post: $message"
    exit 1
}
