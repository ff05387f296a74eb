# ----------------------------------------------------------------------------
# all.tcl   runs every tests/*.test and counts the results
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# Listed misses, name then reason
set listed [dict create]
set channel [open [file join $here known_misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    regexp {^(\S+)\s*(.*)$} $line -> name reason
    dict set listed $name $reason
}
close $channel

# Each file in its own interpreter, with every test outcome recorded
set outcomes {}
foreach file [lsort [glob -directory $here *.test]] {
    set child [interp create]
    interp alias $child ::Record {} lappend ::outcomes
    $child eval {
        package require tcltest
        rename ::tcltest::test ::tcltest::Test
        proc ::tcltest::test {name args} {
            variable numTests
            set before [array get numTests]
            uplevel 1 [list ::tcltest::Test $name {*}$args]
            foreach outcome {Passed Failed Skipped} {
                if {$numTests($outcome) > [dict get $before $outcome]} {
                    ::Record [list $name $outcome]
                }
            }
        }
    }
    if {[catch {$child eval [list source $file]} message]} {
        puts "error loading [file tail $file]: $message"
        lappend outcomes [list [file tail $file] Failed]
    }
    interp delete $child
}

# Totals, a file that does not load counting as one failure
array set count {Passed 0 Failed 0 Skipped 0}
foreach entry $outcomes {
    lassign $entry name outcome
    if {[dict exists $listed $name]} {
        if {$outcome eq "Failed"} {
            puts "listed miss: $name  [dict get $listed $name]"
            continue
        } elseif {$outcome eq "Passed"} {
            puts "listed miss now passes: $name"
        }
    }
    incr count($outcome)
}

puts "$count(Passed) passed, $count(Failed) failed, $count(Skipped) skipped"
exit [expr {$count(Failed) > 0}]
