# ----------------------------------------------------------------------------
# post.tcl   read and hold SNM of the butterfly bench
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library butterfly.tcl]

proc main {arguments} {
    global env

    # Run folder and supply
    if {[llength $arguments] >= 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "no run folder: give it as the first argument or in SIGNOFF_DIR"
    }
    if {[llength $arguments] >= 2} {
        set vdd [lindex $arguments 1]
    } elseif {[info exists env(SIGNOFF_VDD)]} {
        set vdd $env(SIGNOFF_VDD)
    } else {
        set vdd ""
    }

    # Margins
    foreach mode {read hold} {
        set forward  [curves::read [file join $folder ${mode}_q.txt]]
        set backward [curves::read [file join $folder ${mode}_qb.txt]]
        set margin($mode) [butterfly::snm $forward $backward $vdd]
    }

    # Figures, then lobes on lines the sign-off does not judge
    foreach mode {read hold} {
        puts [format "%s_snm_mv = %.1f" $mode \
            [expr {1000.0 * [dict get $margin($mode) snm]}]]
    }
    foreach mode {read hold} {
        lassign [dict get $margin($mode) lobes] low high
        puts [format "lobes %s: %.1f %.1f mV" $mode \
            [expr {1000.0 * $low}] [expr {1000.0 * $high}]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "snm post: $message"
    exit 1
}
