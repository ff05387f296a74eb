# ----------------------------------------------------------------------------
# post.tcl   write trip point of the write bench
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library trip.tcl]

proc main {arguments} {
    set folder [curves::folder $arguments]
    set vdd [curves::supply $arguments]
    if {$vdd eq ""} {
        error "no supply: give it as the second argument or in SIGNOFF_VDD"
    }

    # Trip points
    set curveQ  [curves::read [file join $folder write_q.txt]]
    set curveQB [curves::read [file join $folder write_qb.txt]]
    set trip [trip::write_trip $curveQ $curveQB $vdd]

    # Figure, then both sides on a line the sign-off does not judge
    puts [format "write_trip_mv = %.1f" [expr {1000.0 * [dict get $trip worst]}]]
    puts [format "trip sides: Q at %.1f mV, QB at %.1f mV" \
        [expr {1000.0 * [dict get $trip q]}] [expr {1000.0 * [dict get $trip qb]}]]
}

if {[catch {main $argv} message]} {
    puts stderr "write post: $message"
    exit 1
}
