# ----------------------------------------------------------------------------
# slice_standby.test   standby current of the slice bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases slice_standby]

# The post script on a case, copied to run.log in a folder of its own
proc post {name} {
    set folder [file join $::root build tests slice_standby $name]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [file join $::cases $name.txt]]} {
        file copy [file join $::cases $name.txt] [file join $folder run.log]
    }
    exec [info nameofexecutable] [file join $::root bench slice_standby post.tcl] $folder
}

proc failure {name} {
    if {[catch {post $name} message]} {
        return [lindex [split $message \n] 0]
    }
    return "passed: $message"
}

test slice-standby-low-larger {the larger current is taken when D low draws more} -body {
    lindex [split [post low_larger] \n] 0
} -result {standby_pa = 2500.500}

test slice-standby-high-larger {the larger current is taken when D high draws more} -body {
    lindex [split [post high_larger] \n] 0
} -result {standby_pa = 2500.500}

test slice-standby-negative {a supply that takes a negative current fails} -body {
    failure negative
} -result {slice_standby post: a supply takes a negative current, -3.000 pA}

test slice-standby-missing {a current left out fails} -body {
    failure missing
} -match glob -result {slice_standby post: no level standby_high_pa in *}

test slice-standby-garbled {a current that is not a number fails} -body {
    failure garbled
} -match glob -result {slice_standby post: *: not a number: 12o0}

test slice-standby-no-log {a run without its log fails} -body {
    failure no_such_case
} -match glob -result {slice_standby post: log * does not exist}

cleanupTests
