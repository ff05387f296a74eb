# ----------------------------------------------------------------------------
# make_cases.tcl   writes the logs of the leakage tests
# ----------------------------------------------------------------------------
#
#   tclsh tests/cases/leakage/make_cases.tcl

set folder [file dirname [file normalize [info script]]]

# Bench logs, name then the lines. The drift limit is 1% of the later
# window, so 1.0099 and 1.0101 times it sit either side.
set late -4.407305e-08
set cases [list \
    settled        [list "Note: Dynamic gmin stepping completed" \
                         "early               =  -4.392556e-08 from=  8.000000e-09 to=  9.025000e-09" \
                         "late                =  -4.407305e-08 from=  9.000000e-09 to=  1.000000e-08"] \
    drift_inside   [list [format "early = %.7e" [expr {$late * 1.0099}]] "late = $late"] \
    drift_above    [list [format "early = %.7e" [expr {$late * 1.0101}]] "late = $late"] \
    drift_below    [list [format "early = %.7e" [expr {$late * 0.9899}]] "late = $late"] \
    late_positive  [list "early = 1e-15" "late = 1e-15"] \
    early_zero     [list "early = 0" "late = $late"] \
    late_zero      [list "early = $late" "late = 0"] \
    fallback       [list "Warning: Transient op started" "early = $late" "late = $late"] \
    missing        [list "early = $late"] \
    garbled        [list "early = $late" "late = -4.4o7305e-08"] \
    empty          {} \
    device         [list "ioff = 3.386416e-10"] \
    device_zero    [list "ioff = 0.000000e+00"] \
    device_negative [list "ioff = -2.5e-12"] \
    device_missing [list "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] \
    device_garbled [list "ioff = 3.38o6416e-10"]]

foreach {name lines} $cases {
    set channel [open [file join $folder $name.txt] w]
    puts $channel "* written by tests/cases/leakage/make_cases.tcl"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}
