# ----------------------------------------------------------------------------
# levels.tcl   named node levels echoed by a deck
# ----------------------------------------------------------------------------

namespace eval levels {}

# Levels printed as "level name value", as a dict. Every name in `wanted`
# must be there exactly once, and nothing else.
proc levels::read {path wanted} {
    if {![file isfile $path]} {
        error "log $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set found [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {![regexp {^\s*level\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path:$lineNumber: a level needs a name and a value: [string trim $line]"
        }
        lassign $fields - name value
        if {![curves::number $value]} {
            error "$path:$lineNumber: not a number: $value"
        }
        if {$name ni $wanted} {
            error "$path:$lineNumber: unknown level $name"
        }
        if {[dict exists $found $name]} {
            error "$path:$lineNumber: level $name given twice"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "no level $name in $path"
        }
    }
    return $found
}

# 1 when a level is wrong for the expected logic value, that is not within
# the outer fifth of the supply on the expected side
proc levels::wrong {value expected vdd} {
    if {$expected} {
        expr {$value < 0.8 * $vdd}
    } else {
        expr {$value > 0.2 * $vdd}
    }
}

# Fails where ngspice fell back to a transient because gmin and source
# stepping failed, since that point need not have settled
proc levels::settled {path} {
    if {![file isfile $path]} {
        error "log $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[regexp -line {^.*(stepping failed|Transient op started).*$} $text line]} {
        error "the operating point did not converge: [string trim $line]"
    }
}

# The largest of supply currents, none of which may be negative
proc levels::largest {currents} {
    foreach value $currents {
        if {$value < 0} {
            error "a supply takes a negative current, [format %.3f $value] pA"
        }
    }
    tcl::mathfunc::max {*}$currents
}

# Standby figures of a bench that echoes standby_low_pa and standby_high_pa
# from a DC operating point: the larger, then both under their labels
proc levels::standby {folder low high} {
    set path [file join $folder run.log]
    levels::settled $path
    set levels [levels::read $path {standby_low_pa standby_high_pa}]
    set currents [list [dict get $levels standby_low_pa] [dict get $levels standby_high_pa]]
    puts [format "standby_pa = %.3f" [levels::largest $currents]]
    puts [format "standby: %s %.3f pA, %s %.3f pA" $low [lindex $currents 0] $high [lindex $currents 1]]
}
