# ----------------------------------------------------------------------------
# search.test   decision threshold of the offset bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases offset]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib search.tcl]

proc threshold {name} {
    lassign [search::threshold [search::trials [file join $::cases $name]] 1.0] value low high
    list [format %.4f [expr {1000 * $value}]] [format %.4f [expr {1000 * $low}]] [format %.4f [expr {1000 * $high}]]
}

# Post script run as the sign-off runs it, from a folder holding run.log
proc post {name} {
    set folder [file join $::root build tests offset_post_$name]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [file join $::cases $name]]} {
        file copy [file join $::cases $name] [file join $folder run.log]
    }
    set script [file join $::root bench offset post.tcl]
    if {[catch {exec [info nameofexecutable] $script $folder 1.0 2>@1} output]} {
        return [list failed $output]
    }
    return [list passed $output]
}

# ----------------------------------------------------------------------------
# Threshold found
# ----------------------------------------------------------------------------

# found.txt: OUTB won up to 12.1094 mV and OUT from 12.5 mV
test search-found {threshold between the last OUTB and the first OUT} -body {
    threshold found.txt
} -result {12.3047 12.1094 12.5000}

test search-reordered {the same trials in another order give the same threshold} -body {
    threshold reordered.txt
} -result {12.3047 12.1094 12.5000}

test search-post {the post script prints the figure and the bracket} -body {
    post found.txt
} -result {passed {offset_mv = 12.30
bracket: 12.11 to 12.50 mV}}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test search-above {a threshold past the top of the range fails rather than clips} -body {
    threshold above.txt
} -returnCodes error -result {the threshold lies above the search range (-0.1000 to 0.1000 V): OUT never won}

test search-below {a threshold past the bottom of the range fails rather than clips} -body {
    threshold below.txt
} -returnCodes error -result {the threshold lies below the search range (-0.1000 to 0.1000 V): OUTB never won}

test search-bracket-at-limit {a bracket of exactly 1 mV is found} -body {
    threshold bracket_1000uv.txt
} -result {10.5000 10.0000 11.0000}

test search-bracket-past-limit {a bracket 5 uV wider than 1 mV fails} -body {
    threshold bracket_1005uv.txt
} -returnCodes error -result {the search ended with the threshold between 0.0100 and 0.0110 V, wider than 0.0010 V}

test search-split-decided {outputs 0.501 V apart decide} -body {
    threshold split_0v501.txt
} -result {10.2500 10.0000 10.5000}

test search-split-undecided {outputs exactly half the supply apart do not} -body {
    threshold split_0v500.txt
} -returnCodes error -result {undecided at vd = 0.0100 V: OUT 0.250 V, OUTB 0.750 V}

test search-undecided {an unresolved trial fails} -body {
    threshold undecided.txt
} -returnCodes error -result {undecided at vd = 0.0000 V: OUT 0.310 V, OUTB 0.350 V}

test search-not-monotonic {OUT winning below a level where OUTB won fails} -body {
    threshold monotone_broken.txt
} -returnCodes error -result {decisions are not monotonic: OUTB won at 0.0500 V and OUT at 0.0000 V}

test search-unfinished {a search stopped early fails} -body {
    threshold unfinished.txt
} -returnCodes error -result {the search ended with the threshold between 0.0000 and 0.0500 V, wider than 0.0010 V}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test search-missing {a missing log fails} -body {
    search::trials [file join $cases absent.txt]
} -returnCodes error -match glob -result {log *absent.txt does not exist}

test search-no-trial {a log without trials fails} -body {
    search::trials [file join $cases no_trial.txt]
} -returnCodes error -match glob -result {no trial in *no_trial.txt}

test search-garbled-fields {a trial with a missing output fails} -body {
    search::trials [file join $cases garbled_fields.txt]
} -returnCodes error -match glob -result {*garbled_fields.txt:2: a trial needs vd and both outputs: trial 0.1 1}

test search-garbled-number {a trial with nan fails} -body {
    search::trials [file join $cases garbled_number.txt]
} -returnCodes error -match glob -result {*garbled_number.txt:2: not a number: nan}

test search-post-missing {the post script fails without a log} -body {
    lindex [post absent.txt] 0
} -result failed

test search-post-above {the post script fails on a threshold past the range} -body {
    post above.txt
} -match glob -result {failed {offset post: the threshold lies above the search range*}}

cleanupTests
