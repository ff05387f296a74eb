# ----------------------------------------------------------------------------
# make_cases.tcl   writes the level logs of the slice standby tests
# ----------------------------------------------------------------------------
#
#   tclsh tests/cases/slice_standby/make_cases.tcl

set folder [file dirname [file normalize [info script]]]

# Name, then the lines of the log
set cases {
    low_larger   {{level standby_low_pa 2500.5} {level standby_high_pa 1200.25}}
    high_larger  {{level standby_low_pa 1200.25} {level standby_high_pa 2500.5}}
    negative     {{level standby_low_pa -3.0} {level standby_high_pa 1200.25}}
    missing      {{level standby_low_pa 2500.5}}
    garbled      {{level standby_low_pa 2500.5} {level standby_high_pa 12o0}}
}

foreach {name lines} $cases {
    set channel [open [file join $folder $name.txt] w]
    puts $channel "* written by tests/cases/slice_standby/make_cases.tcl"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}
