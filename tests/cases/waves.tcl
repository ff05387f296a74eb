# ----------------------------------------------------------------------------
# waves.tcl   piecewise-linear waveforms for the case generators
# ----------------------------------------------------------------------------

namespace eval waves {}

# Wave through corners {t v t v ...}, sampled at every corner and every
# whole unit of time up to `finish`
proc waves::sample {corners finish} {
    set times {}
    for {set t 0} {$t <= $finish} {incr t} {
        lappend times [expr {double($t)}]
    }
    foreach {t v} $corners {
        lappend times [expr {double($t)}]
    }
    set points {}
    foreach time [lsort -real -unique $times] {
        lappend points [list $time [waves::level $corners $time]]
    }
    return $points
}

proc waves::level {corners time} {
    set previous {}
    foreach {t v} $corners {
        if {$time <= $t} {
            if {$previous eq ""} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    lindex $previous 1
}

# Points with their times in ns, written as two columns with times in s
proc waves::write {path points} {
    set channel [open $path w]
    foreach point $points {
        lassign $point time value
        puts $channel [format "%.12g %.12g" [expr {1e-9 * $time}] $value]
    }
    close $channel
}
