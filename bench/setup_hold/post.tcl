# ----------------------------------------------------------------------------
# post.tcl   setup and hold of the write driver latch
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library curves.tcl]
source [file join $library edges.tcl]

# Waveforms of one data direction, D from the bench's d_rise or d_fall
proc waves {folder direction} {
    set waves [dict create \
        d   [curves::read [file join $folder d_$direction.txt]] \
        clk [curves::read [file join $folder clk.txt]]]
    foreach node {pc n2 n3} {
        dict set waves $node [curves::read [file join $folder ${direction}_$node.txt]]
    }
    return $waves
}

proc main {arguments} {
    set folder [curves::folder $arguments]
    set vdd [curves::supply $arguments]
    if {$vdd eq ""} {
        error "no supply: give it as the second argument or in SIGNOFF_VDD"
    }

    # Both data directions
    foreach direction {rise fall} {
        if {[catch {edges::latch_delays [waves $folder $direction] $direction $vdd} result]} {
            error "$direction data: $result"
        }
        set delays($direction) $result
    }
    set worst [edges::setup_hold $delays(rise) $delays(fall)]

    # Figures. sum_ns adds the worst setup and the worst hold, which may
    # come from different data directions.
    foreach name {setup hold sum} {
        puts [format "%s_ns = %.4f" $name [expr {1e9 * [dict get $worst $name]}]]
    }

    # Each direction on a line the sign-off does not judge
    foreach direction {rise fall} {
        set values {}
        foreach key {setup hold n3_delay n2_delay clock_delay} {
            lappend values [expr {1e9 * [dict get $delays($direction) $key]}]
        }
        puts [format "%s data: setup %.4f ns, hold %.4f ns, D to N3 %.4f ns, D to N2 %.4f ns, CLK to PC %.4f ns" \
            $direction {*}$values]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "setup_hold post: $message"
    exit 1
}
