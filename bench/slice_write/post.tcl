# ----------------------------------------------------------------------------
# post.tcl   flip time and held data of the slice write bench
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library flip.tcl]

proc main {arguments} {
    set folder [curves::folder $arguments]
    set vdd [curves::supply $arguments]
    if {$vdd eq ""} {
        error "no supply: give it as the second argument or in SIGNOFF_VDD"
    }
    set writes [flip::writes [flip::read [file join $folder slice_write.txt]] $vdd]

    # Each write on a line the sign-off does not judge
    foreach write $writes {
        set flip [dict get $write flip]
        puts [format "write of %d at %.3f ns: %s, Q %.3f V and QB %.3f V at %.3f ns" \
            [dict get $write data] [expr {1e9 * [dict get $write start]}] \
            [expr {$flip eq "" ? "no flip" : [format "flip %.3f ns" [expr {1e9 * $flip}]]}] \
            [dict get $write q] [dict get $write qb] [expr {1e9 * [dict get $write check]}]]
    }

    # Figures. A write that never flipped leaves written = 0 and then fails,
    # because it has no flip time.
    puts [format "written = %d" [flip::written $writes]]
    puts [format "flip_ns = %.3f" [expr {1e9 * [flip::worst $writes]}]]
}

if {[catch {main $argv} message]} {
    puts stderr "slice_write post: $message"
    exit 1
}
