# ----------------------------------------------------------------------------
# runs.tcl   files and parallel ngspice runs of the studies
# ----------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A study's command line against the defaults of its options: every key
# must be one of the defaults' and have a value
proc options {arguments defaults} {
    if {[llength $arguments] % 2 != 0} {
        error "option [lindex $arguments end] has no value"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

# Runs deck.spice in each folder, `parallel` at a time, each ngspice on one
# thread with the folder's .spiceinit, and fails on any ngspice error
proc simulate {runs parallel} {
    for {set first 0} {$first < [llength $runs]} {incr first $parallel} {
        set batch [lrange $runs $first [expr {$first + $parallel - 1}]]
        set pipes {}
        foreach run $batch {
            lappend pipes [open "|sh -c {cd $run && exec ngspice -b -o run.log deck.spice >console.log 2>&1}" r]
        }
        foreach pipe $pipes run $batch {
            if {[catch {close $pipe} message]} {
                error "ngspice failed in $run: $message"
            }
            set log [slurp [file join $run run.log]]
            if {[regexp -line {^Error.*$} $log line]} {
                error "ngspice failed in $run: $line"
            }
        }
    }
}
