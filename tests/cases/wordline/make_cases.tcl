# ----------------------------------------------------------------------------
# make_cases.tcl   types out the waveforms of the wordline tests
# ----------------------------------------------------------------------------
#
#   tclsh tests/cases/wordline/make_cases.tcl

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] waves.tcl]

# Times in ns here, written in s. WLEN crosses half the supply at 1.025 ns
# and 5.025 ns.
set finish 8.0
set wlen   {0 0 1.0 0 1.05 1.0 5.0 1.0 5.05 0 8.0 0}
set low    {0 0 1.0 0 1.05 0.8 5.0 0.8 5.05 0 8.0 0}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------


# A wordline that rises linearly from `start` to `top` over `rise` ns and
# falls linearly from `drop` to 0 over `fall` ns
proc wordline {start rise drop fall {top 1.0}} {
    list 0 0 $start 0 [expr {$start + $rise}] $top $drop $top [expr {$drop + $fall}] 0 $::finish 0
}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Name, then the corners of WLEN, WL_a and WL_b. In good, WL_a crosses half
# the supply at 1.6 ns and 5.45 ns, and WL_b 20 ps and 30 ps later.
set cases [list \
    good          $wlen [wordline 1.1 1.0 5.2 0.5]            [wordline 1.12 1.0 5.23 0.5] \
    good_swapped  $wlen [wordline 1.12 1.0 5.23 0.5]          [wordline 1.1 1.0 5.2 0.5] \
    mixed         $wlen [wordline 1.2 0.8 5.2 0.5]            [wordline 1.05 1.0 5.2 0.5] \
    mixed_swapped $wlen [wordline 1.05 1.0 5.2 0.5]           [wordline 1.2 0.8 5.2 0.5] \
    top_0v899     $wlen [wordline 1.1 1.0 5.2 0.5 0.899]      [wordline 1.1 1.0 5.2 0.5] \
    top_0v901     $wlen [wordline 1.1 1.0 5.2 0.5 0.901]      [wordline 1.1 1.0 5.2 0.5] \
    top_0v719     $low  [wordline 1.1 1.0 5.2 0.5 0.719]      [wordline 1.1 1.0 5.2 0.5 0.8] \
    top_0v721     $low  [wordline 1.1 1.0 5.2 0.5 0.721]      [wordline 1.1 1.0 5.2 0.5 0.8] \
    ninety_before $wlen [wordline 4.11 1.0 5.2 0.5]           [wordline 1.1 1.0 5.2 0.5] \
    ninety_after  $wlen [wordline 4.13 1.0 5.2 0.5]           [wordline 1.1 1.0 5.2 0.5] \
    no_fall       $wlen {0 0 1.1 0 2.1 1.0 8.0 1.0}          [wordline 1.1 1.0 5.2 0.5] \
    wlen_twice    {0 0 1.0 0 1.05 1.0 2.0 1.0 2.05 0 3.0 0 3.05 1.0 5.0 1.0 5.05 0 8.0 0} \
                        [wordline 1.1 1.0 5.2 0.5]            [wordline 1.1 1.0 5.2 0.5] \
]

foreach {name wlenCorners corners(a) corners(b)} $cases {
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    waves::write [file join $folder wlen.txt] [waves::sample $wlenCorners $::finish]
    foreach copy {a b} {
        waves::write [file join $folder wl_$copy.txt] [waves::sample $corners($copy) $::finish]
    }
}

# Inputs that must fail: a copy's waveform missing, and one with a word in
# place of a number
set folder [file join $here missing]
file delete -force $folder
file mkdir $folder
waves::write [file join $folder wlen.txt] [waves::sample $wlen $::finish]
waves::write [file join $folder wl_a.txt] [waves::sample [wordline 1.1 1.0 5.2 0.5] $::finish]

set folder [file join $here garbled]
file delete -force $folder
file mkdir $folder
waves::write [file join $folder wlen.txt] [waves::sample $wlen $::finish]
waves::write [file join $folder wl_b.txt] [waves::sample [wordline 1.1 1.0 5.2 0.5] $::finish]
waves::write [file join $folder wl_a.txt] [waves::sample [wordline 1.1 1.0 5.2 0.5] $::finish]
set channel [open [file join $folder wl_a.txt] a]
puts $channel "8.1e-09 0.5x"
close $channel
