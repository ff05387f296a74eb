# ----------------------------------------------------------------------------
# post.tcl   standby current of the row periphery, both addresses
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library levels.tcl]

proc main {arguments} {
    levels::standby [curves::folder $arguments] {address 0} {address 15}
}

if {[catch {main $argv} message]} {
    puts stderr "row_standby post: $message"
    exit 1
}
