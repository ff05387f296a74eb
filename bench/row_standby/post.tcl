# ----------------------------------------------------------------------------
# post.tcl   standby current of the row periphery, both addresses
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library levels.tcl]

proc main {arguments} {
    set folder [curves::folder $arguments]
    levels::settled [file join $folder run.log]
    set levels [levels::read [file join $folder run.log] {standby_low_pa standby_high_pa}]
    set low [dict get $levels standby_low_pa]
    set high [dict get $levels standby_high_pa]
    puts [format "standby_pa = %.3f" [levels::largest [list $low $high]]]
    puts [format "standby: address 0 %.3f pA, address 15 %.3f pA" $low $high]
}

if {[catch {main $argv} message]} {
    puts stderr "row_standby post: $message"
    exit 1
}
