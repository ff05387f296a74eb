# ----------------------------------------------------------------------------
# make_cases.tcl   types out the waveforms of the wake-up tests
# ----------------------------------------------------------------------------
#
#   tclsh tests/cases/wakeup/make_cases.tcl

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] waves.tcl]

# Times in ns here, written in s. CEB crosses half the supply at 1.025 ns,
# WLEN at 11.025 ns and 15.025 ns. In good, VVDD climbs 0.4 V/ns from 0.6 V
# and reaches 0.95 V at 1.925 ns, and WL10 crosses half the supply at
# 11.7 ns.
set finish 20.0

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------



# VVDD from `start` up to `top` at 0.4 V/ns, from the end of the CEB edge
proc vvdd {start top} {
    set end [expr {1.05 + ($top - $start) / 0.4}]
    list 0 $start 1.05 $start $end $top $::finish $top
}

# A pulse from 0 to `top`, rising over 1 ns from `start` and falling over
# 0.5 ns from `drop`
proc pulse {start drop {top 1.0}} {
    list 0 0 $start 0 [expr {$start + 1.0}] $top $drop $top [expr {$drop + 0.5}] 0 $::finish 0
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

set nominal [dict create \
    ceb  {0 1.0 1.0 1.0 1.05 0 20.0 0} \
    vvdd [vvdd 0.6 1.0] \
    wlen {0 0 11.0 0 11.05 1.0 15.0 1.0 15.05 0 20.0 0} \
    wl10 [pulse 11.2 15.2]]
for {set row 0} {$row < 16} {incr row} {
    if {$row != 10} {
        dict set nominal wl$row {0 0 20.0 0}
    }
}

# Name, then the waveforms changed from the nominal ones
set cases [list \
    good              {} \
    start_0v949       [list vvdd [vvdd 0.949 1.0]] \
    start_0v951       [list vvdd [vvdd 0.951 1.0]] \
    top_0v949         [list vvdd [vvdd 0.6 0.949]] \
    top_0v951         [list vvdd [vvdd 0.6 0.951]] \
    low_top_0v759     [list ceb {0 0.8 1.0 0.8 1.05 0 20.0 0} vvdd [vvdd 0.5 0.759] \
                            wlen {0 0 11.0 0 11.05 0.8 15.0 0.8 15.05 0 20.0 0} wl10 [pulse 11.2 15.2 0.8]] \
    low_top_0v761     [list ceb {0 0.8 1.0 0.8 1.05 0 20.0 0} vvdd [vvdd 0.5 0.761] \
                            wlen {0 0 11.0 0 11.05 0.8 15.0 0.8 15.05 0 20.0 0} wl10 [pulse 11.2 15.2 0.8]] \
    not_fired         [list wl10 {0 0 20.0 0}] \
    half_before_fall  [list wl10 [pulse 14.52 16.0]] \
    half_after_fall   [list wl10 [pulse 14.53 16.0]] \
    stray_0v501       [list wl3 [pulse 11.2 15.2 0.501]] \
    stray_0v499       [list wl3 [pulse 11.2 15.2 0.499]] \
    ceb_twice         [list ceb {0 1.0 1.0 1.0 1.05 0 2.0 0 2.05 1.0 3.0 1.0 3.05 0 20.0 0}] \
    wlen_never        [list wlen {0 0 20.0 0}] \
    wlen_before_up    [list vvdd [vvdd 0.6 1.0] wlen {0 0 1.88 0 1.93 1.0 15.0 1.0 15.05 0 20.0 0}] \
    wlen_after_up     [list vvdd [vvdd 0.6 1.0] wlen {0 0 1.91 0 1.96 1.0 15.0 1.0 15.05 0 20.0 0}] \
]

# Lines of the ngspice log, which the tests copy to run.log
set settled {
    "Note: Starting dynamic gmin stepping"
    "Note: Dynamic gmin stepping completed"
}
set unsettled {
    "Note: Starting dynamic gmin stepping"
    "Warning: Dynamic gmin stepping failed"
    "Warning: source stepping failed"
    "Note: Transient op started"
}

proc log {folder lines} {
    set channel [open [file join $folder run.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

foreach {name changed} $cases {
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    dict for {node corners} [dict merge $nominal $changed] {
        waves::write [file join $folder $node.txt] [waves::sample $corners $::finish]
    }
    log $folder $settled
}

# An operating point that fell back to a transient, and a run without its
# log, both of which must fail
foreach {name lines} [list unsettled $unsettled no_log {}] {
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    dict for {node corners} $nominal {
        waves::write [file join $folder $node.txt] [waves::sample $corners $::finish]
    }
    if {$name eq "unsettled"} {
        log $folder $lines
    }
}

# Inputs that must fail: a wordline's waveform missing, and VVDD with a
# word in place of a number
set folder [file join $here missing]
file delete -force $folder
file mkdir $folder
dict for {node corners} $nominal {
    if {$node ne "wl7"} {
        waves::write [file join $folder $node.txt] [waves::sample $corners $::finish]
    }
}
log $folder $settled

set folder [file join $here garbled]
file delete -force $folder
file mkdir $folder
dict for {node corners} $nominal {
    waves::write [file join $folder $node.txt] [waves::sample $corners $::finish]
}
set channel [open [file join $folder vvdd.txt] a]
puts $channel "2.1e-08 0.9x"
close $channel
log $folder $settled
