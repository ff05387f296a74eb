# ----------------------------------------------------------------------------
# setup_hold.test   unit tests of the latch setup and hold code
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases setup_hold]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib edges.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Post script run as the sign-off runs it, stdout only
proc post {name args} {
    exec [info nameofexecutable] [file join $::root bench setup_hold post.tcl] \
        [file join $::cases $name] {*}$args
}

# Lines of the form name = number, which the sign-off judges
proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_.]*\s*=\s*[-+0-9.eE]+\s*$} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Element-wise match within 1 fs
proc withinFemtosecond {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {abs($a - $b) > 1e-15} {
            return 0
        }
    }
    return 1
}
customMatch femtosecond withinFemtosecond

# Lines for each direction, which the sign-off does not judge
proc directions {text} {
    lsearch -inline -all [split $text \n] {* data: *}
}

# Delays of one direction of a case, in ps rounded to 0.1 ps
proc delays {name direction} {
    set waves [dict create \
        d   [curves::read [file join $::cases $name d_$direction.txt]] \
        clk [curves::read [file join $::cases $name clk.txt]]]
    foreach node {pc n2 n3} {
        dict set waves $node [curves::read [file join $::cases $name ${direction}_$node.txt]]
    }
    set result {}
    dict for {key value} [edges::latch_delays $waves $direction 1.0] {
        lappend result $key [format %.1f [expr {1e12 * $value}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

test crossings-rise {rising crossing between samples} -body {
    edges::crossings {{0 0.0} {1e-9 1.0} {2e-9 1.0}} 0.2 rise
} -match femtosecond -result 2e-10

test crossings-fall {falling crossing between samples} -body {
    edges::crossings {{0 1.0} {1e-9 1.0} {2e-9 0.0}} 0.8 fall
} -match femtosecond -result 1.2e-9

test crossings-sense {a rising wave has no falling crossing} -body {
    edges::crossings {{0 0.0} {1e-9 1.0}} 0.5 fall
} -result {}

test crossings-on-sample {a sample on the level counts once} -body {
    edges::crossings {{0 0.0} {1e-9 0.5} {2e-9 1.0}} 0.5 rise
} -match femtosecond -result 1e-9

test crossings-time {time that steps back} -body {
    edges::crossings {{0 0.0} {2e-9 0.5} {1e-9 1.0}} 0.5 rise
} -returnCodes error -match glob -result {time does not advance at point 3*}

test crossings-direction {unknown direction} -body {
    edges::crossings {{0 0.0} {1e-9 1.0}} 0.5 up
} -returnCodes error -result {direction must be rise or fall, not up}

# ----------------------------------------------------------------------------
# Planted edges
# ----------------------------------------------------------------------------

# planted: D at 0.5 VDD at 1.05 ns and CLK at 11.05 ns. Every node ramps over
# 0.4 ns and the planted delays put 0.2 VDD (rising) or 0.8 VDD (falling) on
# N3 and N2 a fifth into the ramp, and 0.8 VDD on PC four fifths into it.
#   rising data   N3 0.60, N2 0.20, PC 0.45 ns: setup 0.15, hold 0.25 ns
#   falling data  N3 0.50, N2 0.10, PC 0.40 ns: setup 0.10, hold 0.30 ns
# Worst setup 0.15 ns (rising), worst hold 0.30 ns (falling), sum 0.45 ns.
# A level taken from the wrong end of a ramp moves a delay by 0.24 ns, and a
# node taken in the wrong sense has no crossing, so either fails here.

test planted-rise {known delays of rising data} -body {
    delays planted rise
} -result {n3_delay 600.0 n2_delay 200.0 clock_delay 450.0 setup 150.0 hold 250.0}

test planted-fall {known delays of falling data} -body {
    delays planted fall
} -result {n3_delay 500.0 n2_delay 100.0 clock_delay 400.0 setup 100.0 hold 300.0}

test planted-figures {known setup and hold from the post script} -body {
    figures [post planted 1.0]
} -result {{setup_ns = 0.1500} {hold_ns = 0.3000} {sum_ns = 0.4500}}

# ----------------------------------------------------------------------------
# Worst of both directions
# ----------------------------------------------------------------------------

test worst-setup-rise-hold-fall {rising data sets setup, falling data sets hold} -body {
    directions [post planted 1.0]
} -result {{rise data: setup 0.1500 ns, hold 0.2500 ns, D to N3 0.6000 ns, D to N2 0.2000 ns, CLK to PC 0.4500 ns} {fall data: setup 0.1000 ns, hold 0.3000 ns, D to N3 0.5000 ns, D to N2 0.1000 ns, CLK to PC 0.4000 ns}}

test worst-setup-fall-hold-rise {directions exchanged, same figures} -body {
    set text [post swapped 1.0]
    list [figures $text] [directions $text]
} -result {{{setup_ns = 0.1500} {hold_ns = 0.3000} {sum_ns = 0.4500}} {{rise data: setup 0.1000 ns, hold 0.3000 ns, D to N3 0.5000 ns, D to N2 0.1000 ns, CLK to PC 0.4000 ns} {fall data: setup 0.1500 ns, hold 0.2500 ns, D to N3 0.6000 ns, D to N2 0.2000 ns, CLK to PC 0.4500 ns}}}

test worst-sum {sum of worsts from different directions} -body {
    edges::setup_hold {setup 1.0 hold -2.0} {setup 0.5 hold 3.0}
} -result {setup 1.0 hold 3.0 sum 4.0}

test worst-sum-swapped {the same with the directions exchanged} -body {
    edges::setup_hold {setup 0.5 hold 3.0} {setup 1.0 hold -2.0}
} -result {setup 1.0 hold 3.0 sum 4.0}

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

# Each node stops 1 mV short of or past its level until after CLK, with the
# planted slope, so a node just past it gives the planted figures.

test limits-n3-0v199 {N3 stopped at 0.199 VDD before CLK} -body {
    post n3_0v199 1.0
} -returnCodes error -match glob -result {*rise data: N3 does not rise through 0.200 V between 1.0500 and 11.0500 ns}

test limits-n3-0v201 {N3 stopped at 0.201 VDD is measured} -body {
    figures [post n3_0v201 1.0]
} -result {{setup_ns = 0.1500} {hold_ns = 0.3000} {sum_ns = 0.4500}}

test limits-n2-0v801 {N2 stopped at 0.801 VDD before CLK} -body {
    post n2_0v801 1.0
} -returnCodes error -match glob -result {*rise data: N2 does not fall through 0.800 V between 1.0500 and 11.0500 ns}

test limits-n2-0v799 {N2 stopped at 0.799 VDD is measured} -body {
    figures [post n2_0v799 1.0]
} -result {{setup_ns = 0.1500} {hold_ns = 0.3000} {sum_ns = 0.4500}}

test limits-pc-0v799 {PC stopped at 0.799 VDD} -body {
    post pc_0v799 1.0
} -returnCodes error -match glob -result {*rise data: PC does not rise through 0.800 V between 11.0500 and 21.0000 ns}

test limits-pc-0v801 {PC stopped at 0.801 VDD is measured} -body {
    figures [post pc_0v801 1.0]
} -result {{setup_ns = 0.1500} {hold_ns = 0.3000} {sum_ns = 0.4500}}

# planted at 0.8 V: D and CLK pass 0.4 V 0.01 ns early or late, the node
# levels move to 0.16 and 0.64 V along the same ramps.
#   rising data   N3 0.594, N2 0.274, PC 0.396 ns: setup 0.198, hold 0.122 ns
#   falling data  N3 0.554, N2 0.074, PC 0.346 ns: setup 0.208, hold 0.272 ns

test limits-supply {levels follow the supply} -body {
    figures [post planted 0.8]
} -result {{setup_ns = 0.2080} {hold_ns = 0.2720} {sum_ns = 0.4800}}

# ----------------------------------------------------------------------------
# Broken runs and files
# ----------------------------------------------------------------------------

test broken-late {N3 moves only after CLK} -body {
    post n3_late 1.0
} -returnCodes error -match glob -result {*rise data: N3 does not rise through 0.200 V between*}

test broken-lost {latch loses its data after CLK} -body {
    post lost 1.0
} -returnCodes error -match glob -result {*rise data: N3 ends at 0.000 V and no longer holds the data}

test broken-d-twice {D moves more than once} -body {
    post d_twice 1.0
} -returnCodes error -match glob -result {*rise data: D crosses 0.500 V 3 times, not once}

test broken-d-swapped {D files exchanged} -body {
    post d_swapped 1.0
} -returnCodes error -match glob -result {*rise data: D falls where it should rise}

test broken-missing {missing waveform} -body {
    post missing 1.0
} -returnCodes error -match glob -result {*fall data: curve file *fall_pc.txt does not exist}

test broken-garbled {header line in a waveform} -body {
    post garbled 1.0
} -returnCodes error -match glob -result {*rise data: *rise_n2.txt:6: not a number: time}

test broken-no-supply {no supply given} -setup {
    catch {unset env(SIGNOFF_VDD)}
} -body {
    post planted
} -returnCodes error -match glob -result {*no supply*}

test broken-bad-supply {supply that is no voltage} -body {
    post planted -1
} -returnCodes error -match glob -result {*supply must be a positive voltage, not -1}

test broken-no-folder {no folder given} -setup {
    catch {unset env(SIGNOFF_DIR)}
} -body {
    exec [info nameofexecutable] [file join $root bench setup_hold post.tcl]
} -returnCodes error -match glob -result {*no run folder*}

test post-env {folder and supply from the environment} -setup {
    set env(SIGNOFF_DIR) [file join $cases planted]
    set env(SIGNOFF_VDD) 1.0
} -body {
    figures [exec [info nameofexecutable] [file join $root bench setup_hold post.tcl]]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result {{setup_ns = 0.1500} {hold_ns = 0.3000} {sum_ns = 0.4500}}

cleanupTests
