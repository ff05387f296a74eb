# ----------------------------------------------------------------------------
# slice_write.test   flip time and held data of the slice write bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases slice_write]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib flip.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc writes {name {vdd 1.0}} {
    flip::writes [flip::read [file join $::cases $name]] $vdd
}

# Worst flip time in ns and written, as a flat list
proc measured {name} {
    set writes [writes $name]
    list [format %.3f [expr {1e9 * [flip::worst $writes]}]] [flip::written $writes]
}

# Post script run as the sign-off runs it, from a folder holding the case as
# slice_write.txt
proc post {name args} {
    set folder [file join $::root build tests slice_write_post_[file rootname $name]]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [file join $::cases $name]]} {
        file copy [file join $::cases $name] [file join $folder slice_write.txt]
    }
    exec [info nameofexecutable] [file join $::root bench slice_write post.tcl] $folder {*}$args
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

# ----------------------------------------------------------------------------
# Worst of two writes
# ----------------------------------------------------------------------------

# Every case writes 0 from 3.55 ns and 1 from 23.55 ns, the later of WEN and
# the wordline at 0.5 V. Q and QB ramp over 2 ns in opposite directions, so
# they cross at the centre of the ramps.

test slice-second-slower {write of 1 slower: 2.0 then 2.5 ns} -body {
    measured second_slower.txt
} -result {2.500 1}

test slice-first-slower {write of 0 slower: 3.0 then 1.5 ns} -body {
    measured first_slower.txt
} -result {3.000 1}

test slice-each-write {both writes reported with their data} -body {
    lmap write [writes second_slower.txt] {
        list [dict get $write data] [format %.3f [expr {1e9 * [dict get $write flip]}]]
    }
} -result {{0 2.000} {1 2.500}}

# ----------------------------------------------------------------------------
# Writes that fail
# ----------------------------------------------------------------------------

test slice-no-flip-written {a write that never flips is not written} -body {
    flip::written [writes no_flip.txt]
} -result 0

test slice-no-flip-worst {a write that never flips has no flip time} -body {
    flip::worst [writes no_flip.txt]
} -returnCodes error -result {the write of 1 at 23.550 ns did not flip the cell before the wordline fell}

# The wordline falls through 0.5 V at 34.05 ns
test slice-flip-before-wordline {crossing 0.1 ns before the wordline falls} -body {
    measured flip_before_wl.txt
} -result {10.400 1}

test slice-flip-after-wordline {crossing 0.1 ns after the wordline falls} -body {
    flip::worst [writes flip_after_wl.txt]
} -returnCodes error -match glob -result {the write of 1 * did not flip*}

test slice-flipped-back {flipped, then lost once the wordline is down} -body {
    measured flipped_back.txt
} -result {2.500 0}

# Held levels are read at the end of the run, against 0.8 and 0.2 VDD
test slice-high-0v79 {written-high node at 0.79 V} -body {
    flip::written [writes high_0v79.txt]
} -result 0

test slice-high-0v81 {written-high node at 0.81 V} -body {
    flip::written [writes high_0v81.txt]
} -result 1

test slice-low-0v21 {written-low node at 0.21 V} -body {
    flip::written [writes low_0v21.txt]
} -result 0

test slice-low-0v19 {written-low node at 0.19 V} -body {
    flip::written [writes low_0v19.txt]
} -result 1

# ----------------------------------------------------------------------------
# Sequences that cannot be measured
# ----------------------------------------------------------------------------

test slice-wen-stuck {WEN never rises} -body {
    writes wen_stuck.txt
} -returnCodes error -result {WEN never rises through 0.500 V}

test slice-wen-open {second WEN pulse never ends} -body {
    writes wen_open.txt
} -returnCodes error -result {WEN rises at 23.550 ns and never falls}

test slice-wordline-stuck {wordline never rises} -body {
    writes wordline_stuck.txt
} -returnCodes error -result {the wordline never rises before the WEN pulse at 3.550 ns ends}

test slice-no-precharge {precharge never returns after the second write} -body {
    writes no_precharge.txt
} -returnCodes error -result {the precharge does not return after the wordline falls at 34.050 ns}

test slice-one-write {a write of 0 alone} -body {
    writes one_write.txt
} -returnCodes error -result {the run writes only 0 and needs a write of 0 and a write of 1}

test slice-already-held {second write of 0 into a cell holding 0} -body {
    writes already_held.txt
} -returnCodes error -result {the cell already holds 0 when the write of 0 starts at 23.550 ns}

test slice-supply-above {a 2.2 V supply puts WEN below half of it} -body {
    writes second_slower.txt 2.2
} -returnCodes error -result {WEN never rises through 1.100 V}

test slice-supply-text {supply that is not a number} -body {
    writes second_slower.txt one
} -returnCodes error -result {supply must be a positive voltage, not one}

# ----------------------------------------------------------------------------
# Garbled and missing tables
# ----------------------------------------------------------------------------

test slice-missing {missing file} -body {
    writes absent.txt
} -returnCodes error -match glob -result {waveform file * does not exist}

test slice-empty {empty file} -body {
    writes empty.txt
} -returnCodes error -match glob -result {waveform file * is empty}

test slice-missing-column {header without cell_qb} -body {
    writes missing_column.txt
} -returnCodes error -match glob -result {*no column cell_qb in the header*}

test slice-no-header {numbers from the first line} -body {
    writes no_header.txt
} -returnCodes error -match glob -result {*no column time in the header*}

test slice-text-line {text line in the middle} -body {
    writes text_line.txt
} -returnCodes error -match glob -result {*:11: expected 7 columns, found 2*}

test slice-short-row {row of six columns} -body {
    writes short_row.txt
} -returnCodes error -match glob -result {*:11: expected 7 columns, found 6*}

test slice-nan {nan} -body {
    writes nan.txt
} -returnCodes error -match glob -result {*:11: not a number: nan}

test slice-backwards {time steps back} -body {
    writes backwards.txt
} -returnCodes error -match glob -result {*:11: time 1e-10 does not follow 6.55e-9}

test slice-points-9 {9 points are refused} -body {
    flip::read [file join $cases points9.txt]
} -returnCodes error -match glob -result {*9 points, fewer than 10}

test slice-points-10 {10 points are read} -body {
    llength [dict get [flip::read [file join $cases points10.txt]] time]
} -result 10

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

test post-slice-figures {figures of the second_slower case} -body {
    figures [post second_slower.txt 1.0]
} -result {{written = 1} {flip_ns = 2.500}}

test post-slice-writes {each write on an unjudged line} -body {
    lsearch -inline -all [split [post second_slower.txt 1.0] \n] write*
} -result {{write of 0 at 3.550 ns: flip 2.000 ns, Q 0.000 V and QB 1.000 V at 21.050 ns} {write of 1 at 23.550 ns: flip 2.500 ns, Q 1.000 V and QB 0.000 V at 40.000 ns}}

test post-slice-env {folder and supply from the environment} -setup {
    set folder [file join $root build tests slice_write_post_env]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases first_slower.txt] [file join $folder slice_write.txt]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.0
} -body {
    figures [exec [info nameofexecutable] [file join $root bench slice_write post.tcl]]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result {{written = 1} {flip_ns = 3.000}}

test post-slice-no-flip {written = 0 is printed, then the run fails} -body {
    post no_flip.txt 1.0
} -returnCodes error -match glob -result {*written = 0*did not flip the cell*}

test post-slice-no-flip-time {no flip time is printed for a write that never flipped} -body {
    catch {post no_flip.txt 1.0} output
    regexp {flip_ns} $output
} -result 0

test post-slice-flipped-back {written = 0 with the flip time} -body {
    figures [post flipped_back.txt 1.0]
} -result {{written = 0} {flip_ns = 2.500}}

test post-slice-missing {missing waveform file} -body {
    post absent.txt 1.0
} -returnCodes error -match glob -result {*slice_write.txt does not exist}

test post-slice-garbled {garbled waveform file} -body {
    post nan.txt 1.0
} -returnCodes error -match glob -result {*not a number: nan}

test post-slice-no-supply {no supply given} -setup {
    unset -nocomplain env(SIGNOFF_VDD)
} -body {
    post second_slower.txt
} -returnCodes error -match glob -result {*no supply*}

cleanupTests
