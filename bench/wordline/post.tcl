# ----------------------------------------------------------------------------
# post.tcl   wordline delays, rise time and skew of two copies
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library edges.tcl]

# Delays of one copy, in seconds. The rise must come while WLEN is high and
# reach 0.9 VDD there, and the fall must come after WLEN falls.
proc delays {wlen wordline node vdd} {
    set half [expr {0.5 * $vdd}]
    set finish [lindex $wordline end 0]
    set rises [edges::crossings $wlen $half rise]
    set falls [edges::crossings $wlen $half fall]
    if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] <= [lindex $rises 0]} {
        error "WLEN must rise once and then fall once through half the supply"
    }
    set on [lindex $rises 0]
    set off [lindex $falls 0]

    set rise [edges::first $wordline $half rise $on $off $node]
    set top [edges::first $wordline [expr {0.9 * $vdd}] rise $on $off $node]
    set bottom [edges::first $wordline [expr {0.1 * $vdd}] rise $on $top $node]
    set fall [edges::first $wordline $half fall $off $finish $node]
    dict create rise [expr {$rise - $on}] fall [expr {$fall - $off}] rise_time [expr {$top - $bottom}]
}

proc main {arguments} {
    set folder [curves::folder $arguments]
    set vdd [curves::supply $arguments]
    if {$vdd eq ""} {
        error "no supply: give it as the second argument or in SIGNOFF_VDD"
    }
    if {![curves::number $vdd] || $vdd <= 0} {
        error "supply must be a positive voltage, not $vdd"
    }

    set wlen [curves::read [file join $folder wlen.txt]]
    foreach copy {a b} {
        set wordline [curves::read [file join $folder wl_$copy.txt]]
        set delay($copy) [delays $wlen $wordline WL_$copy $vdd]
    }

    # Figures: the slower copy, and b against a for the mismatch spread
    foreach key {rise fall rise_time} {
        set worst [expr {max([dict get $delay(a) $key], [dict get $delay(b) $key])}]
        puts [format "%s_ns = %.4f" $key [expr {1e9 * $worst}]]
    }
    set skew [expr {[dict get $delay(b) rise] - [dict get $delay(a) rise]}]
    puts [format "skew_ps = %.2f" [expr {1e12 * $skew}]]

    foreach copy {a b} {
        set values {}
        foreach key {rise fall rise_time} {
            lappend values [expr {1e9 * [dict get $delay($copy) $key]}]
        }
        puts [format "copy %s: rise %.4f ns, fall %.4f ns, 10-90%% %.4f ns" $copy {*}$values]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "wordline post: $message"
    exit 1
}
