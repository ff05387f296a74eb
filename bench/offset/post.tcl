# ----------------------------------------------------------------------------
# post.tcl   input offset from the trials of the offset bench
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library search.tcl]

proc main {arguments} {
    set folder [curves::folder $arguments]
    set vdd [curves::supply $arguments]
    if {$vdd eq ""} {
        error "no supply: give it as the second argument or in SIGNOFF_VDD"
    }
    lassign [search::threshold [search::trials [file join $folder run.log]] $vdd] threshold low high
    puts [format "offset_mv = %.2f" [expr {1000.0 * $threshold}]]
    puts [format "bracket: %.2f to %.2f mV" [expr {1000.0 * $low}] [expr {1000.0 * $high}]]
}

if {[catch {main $argv} message]} {
    puts stderr "offset post: $message"
    exit 1
}
