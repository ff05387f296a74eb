# ----------------------------------------------------------------------------
# slice_read.test   wrong bits and split of the slice read bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases slice_read]

# The post script on a case, copied to run.log in a folder of its own
proc post {name {vdd 1.0}} {
    set folder [file join $::root build tests slice_read $name]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [file join $::cases $name.txt]]} {
        file copy [file join $::cases $name.txt] [file join $folder run.log]
    }
    exec [info nameofexecutable] [file join $::root bench slice_read post.tcl] $folder $vdd
}

proc figure {text name} {
    foreach line [split $text \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name in: $text"
}

proc failure {name {vdd 1.0}} {
    if {[catch {post $name $vdd} message]} {
        return [lindex [split $message \n] 0]
    }
    return "passed: $message"
}

# ----------------------------------------------------------------------------
# Bits and split
# ----------------------------------------------------------------------------

test slice-read-good {every level right gives no error and the least split} -body {
    set text [post good]
    list [figure $text errors] [figure $text split_mv] [figure $text reset_ns]
} -result {0 180.0 2.500}

test slice-read-least-other-order {the least split is picked with the reads in the other order} -body {
    set text [post good_swapped]
    list [figure $text errors] [figure $text split_mv]
} -result {0 180.0}

test slice-read-high-just-under {a 1 just under 0.8 VDD is a wrong bit} -body {
    figure [post q_one_0v799] errors
} -result 1

test slice-read-high-just-over {a 1 just over 0.8 VDD is right} -body {
    figure [post q_one_0v801] errors
} -result 0

test slice-read-low-just-over {a 0 just over 0.2 VDD is a wrong bit} -body {
    figure [post cell_0v201] errors
} -result 1

test slice-read-low-just-under {a 0 just under 0.2 VDD is right} -body {
    figure [post cell_0v199] errors
} -result 0

test slice-read-scaled {the thresholds follow the supply at 0.8 V} -body {
    list [figure [post q_one_0v639 0.8] errors] [figure [post q_one_0v641 0.8] errors]
} -result {1 0}

test slice-read-undecided {a level at half the supply counts as a wrong bit} -body {
    figure [post undecided] errors
} -result 1

test slice-read-all-wrong {every level wrong counts four bits} -body {
    figure [post all_wrong] errors
} -result 4

test slice-read-wrong-sign {a split of the wrong sense is printed negative} -body {
    figure [post wrong_sign] split_mv
} -result -20.0

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test slice-read-missing-level {a level left out fails} -body {
    failure missing
} -match glob -result {slice_read post: no level reset_ns in *}

test slice-read-garbled {a level that is not a number fails} -body {
    failure garbled
} -match glob -result {slice_read post: *: not a number: 0.9x}

test slice-read-twice {a level given twice fails} -body {
    failure twice
} -match glob -result {slice_read post: *: level q_one given twice}

test slice-read-unknown {an unknown level fails} -body {
    failure unknown
} -match glob -result {slice_read post: *: unknown level q_other}

test slice-read-short-line {a level line without its value fails} -body {
    failure short_line
} -match glob -result {slice_read post: *: a level needs a name and a value: level dl_one}

test slice-read-no-log {a run without its log fails} -body {
    failure no_such_case
} -match glob -result {slice_read post: log * does not exist}

test slice-read-no-supply {a run without a supply fails} -body {
    set folder [file join $::root build tests slice_read good]
    catch {exec env -u SIGNOFF_VDD [info nameofexecutable] [file join $::root bench slice_read post.tcl] $folder} message
    lindex [split $message \n] 0
} -match glob -result {slice_read post: *}

cleanupTests
