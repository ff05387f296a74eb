# ----------------------------------------------------------------------------
# post.tcl   read and hold SNM of the butterfly bench
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library butterfly.tcl]

proc main {arguments} {
    set folder [curves::folder $arguments]
    set vdd [curves::supply $arguments]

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
