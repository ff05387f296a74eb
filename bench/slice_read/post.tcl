# ----------------------------------------------------------------------------
# post.tcl   wrong bits and data-line split of the slice read bench
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library levels.tcl]

# Levels read and the logic value each must hold
set expected {
    q_one         1
    q_held        1
    cell_written  0
    q_zero        0
}

proc main {arguments} {
    set folder [curves::folder $arguments]
    set vdd [curves::supply $arguments]
    if {$vdd eq ""} {
        error "no supply: give it as the second argument or in SIGNOFF_VDD"
    }
    set names [concat [dict keys $::expected] {dl_one dlb_one dl_zero dlb_zero reset_ns}]
    set levels [levels::read [file join $folder run.log] $names]

    set errors 0
    dict for {name value} $::expected {
        incr errors [levels::wrong [dict get $levels $name] $value $vdd]
    }

    # Split at SE in the sense that each read should give: a stored 1
    # discharges BLB and a stored 0 discharges BL
    set one [expr {[dict get $levels dl_one] - [dict get $levels dlb_one]}]
    set zero [expr {[dict get $levels dlb_zero] - [dict get $levels dl_zero]}]
    puts "errors = $errors"
    puts [format "split_mv = %.1f" [expr {1000.0 * min($one, $zero)}]]
    puts [format "reset_ns = %.3f" [dict get $levels reset_ns]]
    puts [format "splits: reading 1 %.1f mV, reading 0 %.1f mV" [expr {1000.0 * $one}] [expr {1000.0 * $zero}]]
}

if {[catch {main $argv} message]} {
    puts stderr "slice_read post: $message"
    exit 1
}
