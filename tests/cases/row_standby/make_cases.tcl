# ----------------------------------------------------------------------------
# make_cases.tcl   writes the level logs of the row standby tests
# ----------------------------------------------------------------------------
#
#   tclsh tests/cases/row_standby/make_cases.tcl

set folder [file dirname [file normalize [info script]]]

# Name, then the lines of the log
set cases {
    low_larger    {{level standby_low_pa 72.5} {level standby_high_pa 71.25}}
    high_larger   {{level standby_low_pa 71.25} {level standby_high_pa 72.5}}
    zero          {{level standby_low_pa 0.0} {level standby_high_pa 0.0}}
    negative      {{level standby_low_pa 72.5} {level standby_high_pa -0.001}}
    missing       {{level standby_low_pa 72.5}}
    garbled       {{level standby_low_pa 7z.5} {level standby_high_pa 71.25}}
    twice         {{level standby_low_pa 72.5} {level standby_high_pa 71.25} {level standby_low_pa 70.0}}
    unsettled     {{Warning: source stepping failed} {Note: Transient op started}
                   {level standby_low_pa 72.5} {level standby_high_pa 71.25}}
}

foreach {name lines} $cases {
    set channel [open [file join $folder $name.txt] w]
    puts $channel "* written by tests/cases/row_standby/make_cases.tcl"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}
