# ----------------------------------------------------------------------------
# row.test   post scripts of the row periphery benches
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# A post script on a copy of a folder of waveforms, as the sign-off runs it.
# The case's run.txt becomes the run's log.
proc post {bench name {vdd 1.0}} {
    set folder [file join $::root build tests $bench $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::cases $bench $name] $folder
    if {[file exists [file join $folder run.txt]]} {
        file rename [file join $folder run.txt] [file join $folder run.log]
    }
    exec [info nameofexecutable] [file join $::root bench $bench post.tcl] $folder $vdd
}

# The standby post script on a log, copied to run.log in a folder of its own
proc standby {name} {
    set folder [file join $::root build tests row_standby $name]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [file join $::cases row_standby $name.txt]]} {
        file copy [file join $::cases row_standby $name.txt] [file join $folder run.log]
    }
    exec [info nameofexecutable] [file join $::root bench row_standby post.tcl] $folder
}

# Values of the lines "name = number", in order
proc figures {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# First line of the error of a script, or what it printed where it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [lindex [split $message \n] 0]
    }
    return "passed: $message"
}

# ----------------------------------------------------------------------------
# Wordline
# ----------------------------------------------------------------------------

test wordline-good {the slower copy gives each delay, and skew is b less a} -body {
    figures [post wordline good]
} -result {0.5950 0.4550 0.8000 20.00}

test wordline-good-swapped {with the copies swapped the delays stay and the skew turns} -body {
    figures [post wordline good_swapped]
} -result {0.5950 0.4550 0.8000 -20.00}

test wordline-mixed {the later rise and the longer rise time may come from different copies} -body {
    figures [post wordline mixed]
} -result {0.5750 0.4250 0.8000 -50.00}

test wordline-mixed-swapped {the same picks with the copies swapped} -body {
    figures [post wordline mixed_swapped]
} -result {0.5750 0.4250 0.8000 50.00}

test wordline-top-under {a wordline topping out just under 0.9 VDD fails} -body {
    failure {post wordline top_0v899}
} -result {wordline post: WL_a does not rise through 0.900 V between 1.0250 and 5.0250 ns}

test wordline-top-over {a wordline just over 0.9 VDD passes} -body {
    llength [figures [post wordline top_0v901]]
} -result 4

test wordline-scaled {the 0.9 VDD level follows the supply at 0.8 V} -body {
    list [failure {post wordline top_0v719 0.8}] [llength [figures [post wordline top_0v721 0.8]]]
} -result {{wordline post: WL_a does not rise through 0.720 V between 1.0250 and 5.0250 ns} 4}

test wordline-ninety-before {a wordline reaching 0.9 VDD just before WLEN falls passes} -body {
    lindex [figures [post wordline ninety_before]] 0
} -result 3.5850

test wordline-ninety-after {a wordline reaching 0.9 VDD just after WLEN falls fails} -body {
    failure {post wordline ninety_after}
} -result {wordline post: WL_a does not rise through 0.900 V between 1.0250 and 5.0250 ns}

test wordline-no-fall {a wordline that stays high fails} -body {
    failure {post wordline no_fall}
} -result {wordline post: WL_a does not fall through 0.500 V between 5.0250 and 8.0000 ns}

test wordline-wlen-twice {a WLEN that pulses twice fails} -body {
    failure {post wordline wlen_twice}
} -result {wordline post: WLEN must rise once and then fall once through half the supply}

test wordline-missing {a copy without its waveform fails} -body {
    failure {post wordline missing}
} -match glob -result {wordline post: curve file */wl_b.txt does not exist}

test wordline-garbled {a waveform with a word for a number fails} -body {
    failure {post wordline garbled}
} -match glob -result {wordline post: */wl_a.txt:14: not a number: 0.5x}

test wordline-no-supply {a run without a supply fails} -body {
    post wordline good
    set folder [file join $::root build tests wordline good]
    failure {exec env -u SIGNOFF_VDD [info nameofexecutable] [file join $::root bench wordline post.tcl] $folder}
} -result {wordline post: no supply: give it as the second argument or in SIGNOFF_VDD}

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

test wakeup-good {wake-up from CEB at half supply to VVDD at 0.95 VDD, and the row fired} -body {
    figures [post wakeup good]
} -result {0.9000 1}

test wakeup-start-under {VVDD starting just under 0.95 VDD is woken at once} -body {
    figures [post wakeup start_0v949]
} -result {0.0275 1}

test wakeup-start-over {VVDD starting just over 0.95 VDD fails} -body {
    failure {post wakeup start_0v951}
} -result {wakeup post: VVDD starts at 0.951 V, not under 0.950 V, so standby has not cut it off}

test wakeup-top-under {VVDD settling just under 0.95 VDD fails} -body {
    failure {post wakeup top_0v949}
} -result {wakeup post: VVDD does not rise through 0.950 V between 1.0250 and 20.0000 ns}

test wakeup-top-over {VVDD settling just over 0.95 VDD passes} -body {
    figures [post wakeup top_0v951]
} -result {0.9000 1}

test wakeup-scaled {the 0.95 VDD level follows the supply at 0.8 V} -body {
    list [failure {post wakeup low_top_0v759 0.8}] [figures [post wakeup low_top_0v761 0.8]]
} -result {{wakeup post: VVDD does not rise through 0.760 V between 1.0250 and 20.0000 ns} {0.6750 1}}

test wakeup-not-fired {a wordline that stays low gives fired 0} -body {
    figures [post wakeup not_fired]
} -result {0.9000 0}

test wakeup-half-before-fall {the row crossing half supply just before WLEN falls has fired} -body {
    figures [post wakeup half_before_fall]
} -result {0.9000 1}

test wakeup-half-after-fall {the row crossing half supply just after WLEN falls has not} -body {
    figures [post wakeup half_after_fall]
} -result {0.9000 0}

test wakeup-stray-over {another wordline just over half supply gives fired 0} -body {
    figures [post wakeup stray_0v501]
} -result {0.9000 0}

test wakeup-stray-under {another wordline just under half supply leaves fired 1} -body {
    figures [post wakeup stray_0v499]
} -result {0.9000 1}

test wakeup-ceb-twice {a CEB that falls twice fails} -body {
    failure {post wakeup ceb_twice}
} -result {wakeup post: CEB must fall once through 0.500 V, not 2 times}

test wakeup-wlen-never {a WLEN that never rises fails} -body {
    failure {post wakeup wlen_never}
} -result {wakeup post: WLEN must rise once through 0.500 V, not 0 times}

test wakeup-wlen-before-up {WLEN rising just before VVDD reaches 0.95 VDD fails} -body {
    failure {post wakeup wlen_before_up}
} -result {wakeup post: WLEN rises at 1.9050 ns, before VVDD is up at 1.9250 ns}

test wakeup-wlen-after-up {WLEN rising just after VVDD reaches 0.95 VDD passes} -body {
    figures [post wakeup wlen_after_up]
} -result {0.9000 1}

test wakeup-missing {a wordline without its waveform fails} -body {
    failure {post wakeup missing}
} -match glob -result {wakeup post: curve file */wl7.txt does not exist}

test wakeup-garbled {VVDD with a word for a number fails} -body {
    failure {post wakeup garbled}
} -match glob -result {wakeup post: */vvdd.txt:24: not a number: 0.9x}

test wakeup-unsettled {an operating point that fell back to a transient fails} -body {
    failure {post wakeup unsettled}
} -result {wakeup post: the operating point did not converge: Warning: Dynamic gmin stepping failed}

test wakeup-no-log {a run without its log fails} -body {
    failure {post wakeup no_log}
} -match glob -result {wakeup post: log */run.log does not exist}

# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------

test row-standby-low-larger {the larger current is taken when address 0 draws more} -body {
    lindex [split [standby low_larger] \n] 0
} -result {standby_pa = 72.500}

test row-standby-high-larger {the larger current is taken when address 15 draws more} -body {
    lindex [split [standby high_larger] \n] 0
} -result {standby_pa = 72.500}

test row-standby-zero {no current at all passes} -body {
    lindex [split [standby zero] \n] 0
} -result {standby_pa = 0.000}

test row-standby-negative {a supply just under zero fails} -body {
    failure {standby negative}
} -result {row_standby post: a supply takes a negative current, -0.001 pA}

test row-standby-missing {a current left out fails} -body {
    failure {standby missing}
} -match glob -result {row_standby post: no level standby_high_pa in *}

test row-standby-garbled {a current that is not a number fails} -body {
    failure {standby garbled}
} -match glob -result {row_standby post: *: not a number: 7z.5}

test row-standby-twice {a current given twice fails} -body {
    failure {standby twice}
} -match glob -result {row_standby post: *: level standby_low_pa given twice}

test row-standby-unsettled {an operating point that fell back to a transient fails} -body {
    failure {standby unsettled}
} -result {row_standby post: the operating point did not converge: Warning: source stepping failed}

test row-standby-no-log {a run without its log fails} -body {
    failure {standby no_such_case}
} -match glob -result {row_standby post: log * does not exist}

cleanupTests
