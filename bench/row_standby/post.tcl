# ----------------------------------------------------------------------------
# post.tcl   standby current of the row periphery, both addresses
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library levels.tcl]

# ngspice falls back to a transient where gmin and source stepping fail,
# and that point need not have settled
proc settled {path} {
    if {![file isfile $path]} {
        error "log $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(stepping failed|Transient op started).*$} $text line]} {
        error "the operating point did not converge: [string trim $line]"
    }
}

proc main {arguments} {
    set folder [curves::folder $arguments]
    settled [file join $folder run.log]
    set levels [levels::read [file join $folder run.log] {standby_low_pa standby_high_pa}]
    set low [dict get $levels standby_low_pa]
    set high [dict get $levels standby_high_pa]
    foreach value [list $low $high] {
        if {$value < 0} {
            error "a supply takes a negative current, [format %.3f $value] pA"
        }
    }
    puts [format "standby_pa = %.3f" [expr {max($low, $high)}]]
    puts [format "standby: address 0 %.3f pA, address 15 %.3f pA" $low $high]
}

if {[catch {main $argv} message]} {
    puts stderr "row_standby post: $message"
    exit 1
}
