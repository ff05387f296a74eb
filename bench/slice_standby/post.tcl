# ----------------------------------------------------------------------------
# post.tcl   standby current of the slice, the larger of both data
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library levels.tcl]

proc main {arguments} {
    levels::standby [curves::folder $arguments] {D low} {D high}
}

if {[catch {main $argv} message]} {
    puts stderr "slice_standby post: $message"
    exit 1
}
