# ----------------------------------------------------------------------------
# crosscheck.test   bench figures against second simulations
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib butterfly.tcl]
source [file join $root bench lib trip.tcl]
source [file join $root bench lib search.tcl]

set vdd     1.0
set corner  tt
set step    0.015

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc models {} {
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

proc built {path} {
    set full [file join $::root $path]
    if {![file isfile $full]} {
        error "$path is missing, build it with make netlist bench"
    }
    return $full
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Fresh run folder under build/tests with the project's .spiceinit
proc runFolder {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root .spiceinit] $folder
    return $folder
}

proc ngspice {folder deck} {
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel $deck
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b -o run.log deck.spice >& console.log} message]
    cd $here

    set log [slurp [file join $folder run.log]]
    if {$failed || [regexp -line {^Error} $log]} {
        error "ngspice failed in $folder: $message\n[join [lrange [split $log \n] end-15 end] \n]"
    }
    return $log
}

# Bench deck at the test corner, model line replaced or added, and named
# parameters given new values
proc benchRun {bench {values {}} {name {}}} {
    set deck [slurp [built build/bench/$bench.spice]]
    dict for {parameter value} $values {
        if {![regsub -line "^(\\.param .*\\m$parameter=)\\S+" $deck "\\1$value" deck]} {
            error "the $bench deck has no parameter $parameter"
        }
    }
    set library ".lib [models] $::corner"
    set count [regsub -all -line {^\.lib\s+\S*sky130\.lib\.spice\s+\S+\s*$} \
        $deck $library deck]
    if {$count == 0} {
        regsub {\n} $deck "\n$library\n" deck
    }
    if {$name eq ""} {
        set name ${bench}_$::corner
    }
    set folder [runFolder $name]
    ngspice $folder $deck
    return $folder
}

# Names the transient decks probe inside the netlists
proc checkNames {} {
    set frame [slurp [built build/netlist/bitcell_frame.spice]]
    if {![regexp -line -nocase {^x1\s.*\sbitcell\s*$} $frame]} {
        error "bitcell_frame has no instance x1 of bitcell"
    }
    set cell $frame
    if {![regexp -line -nocase {^\.subckt\s+bitcell\s} $frame]} {
        set cell [slurp [built build/netlist/bitcell.spice]]
    }
    foreach net {Q QB} {
        if {![regexp -line -nocase "^X\\S*\\s.*\\s$net\\s" $cell]} {
            error "bitcell has no net $net"
        }
    }
}

# ----------------------------------------------------------------------------
# Static noise margin
# ----------------------------------------------------------------------------

# Differences over 3 mV between the two methods, as readable text
proc disagreements {first second} {
    set found {}
    foreach key {lobes snm} {
        foreach a [dict get $first $key] b [dict get $second $key] {
            if {abs($a - $b) > 0.003} {
                lappend found [format "%s %.1f mV against %.1f mV" \
                    $key [expr {1000 * $a}] [expr {1000 * $b}]]
            }
        }
    }
    return $found
}

proc snmCurves {mode} {
    if {![info exists ::snmFolder]} {
        set ::snmFolder [benchRun snm]
    }
    list [curves::read [file join $::snmFolder ${mode}_q.txt]] \
         [curves::read [file join $::snmFolder ${mode}_qb.txt]]
}

test crosscheck-snm-read {read SNM, rotated frame against square search} -body {
    lassign [snmCurves read] forward backward
    disagreements [butterfly::snm $forward $backward $vdd] \
        [butterfly::snm_bruteforce $forward $backward 0.002 $vdd]
} -result {}

test crosscheck-snm-hold {hold SNM, rotated frame against square search} -body {
    lassign [snmCurves hold] forward backward
    disagreements [butterfly::snm $forward $backward $vdd] \
        [butterfly::snm_bruteforce $forward $backward 0.002 $vdd]
} -result {}

# ----------------------------------------------------------------------------
# Write trip
# ----------------------------------------------------------------------------

# Worst side of the DC sweep, as {side trip}
proc writeTrip {} {
    if {![info exists ::writeTrip]} {
        set folder [benchRun write]
        set trip [trip::write_trip \
            [curves::read [file join $folder write_q.txt]] \
            [curves::read [file join $folder write_qb.txt]] $::vdd]
        set side [expr {[dict get $trip q] <= [dict get $trip qb] ? "q" : "qb"}]
        set ::writeTrip [list $side [dict get $trip worst]]
    }
    return $::writeTrip
}

# Stored node and its partner at 100 ns after the bitline steps to level
proc writeStep {name level} {
    checkNames
    lassign [writeTrip] side

    # The written side's node starts high and its bitline is stepped
    if {$side eq "q"} {
        set stored q
        set other qb
        set pins "drive held"
    } else {
        set stored qb
        set other q
        set pins "held drive"
    }
    set frame [built build/netlist/bitcell_frame.spice]
    set includes [list ".include $frame"]
    if {![regexp -line -nocase {^\.subckt\s+bitcell\s} [slurp $frame]]} {
        lappend includes ".include [built build/netlist/bitcell.spice]"
    }

    set deck [join [list \
        "write step of the bitcell, [string toupper $side] side to $level V" \
        ".lib [models] $::corner" \
        {*}$includes \
        ".temp 27" \
        "" \
        "VVDD   vdd   0  $::vdd" \
        "VWL    wl    0  $::vdd" \
        "VHELD  held  0  $::vdd" \
        "VDRIVE drive 0  pwl(0 $::vdd 1n $::vdd 1.01n $level)" \
        "x1 $pins wl vdd 0 bitcell_frame" \
        "" \
        ".ic v(x1.x1.$stored)=$::vdd v(x1.x1.$other)=0" \
        ".tran 10p 100n" \
        "" \
        ".control" \
        "run" \
        "meas tran stored_end find v(x1.x1.$stored) at=100n" \
        "meas tran other_end find v(x1.x1.$other) at=100n" \
        ".endc" \
        ".end"] \n]
    set log [ngspice [runFolder $name] $deck\n]

    foreach key {stored_end other_end} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)" $log -> value($key)]} {
            error "no $key in the log of $name"
        }
    }
    list $value(stored_end) $value(other_end)
}

# State at the end: 1 when the stored node still holds
proc holds {ends} {
    lassign $ends stored other
    set half [expr {0.5 * $::vdd}]
    if {$stored > $half && $other < $half} {
        return 1
    } elseif {$stored < $half && $other > $half} {
        return 0
    }
    error "cell between states at the end: stored $stored V, other $other V"
}

test crosscheck-write-above {bitline 15 mV above the trip keeps the cell} -body {
    lassign [writeTrip] side trip
    holds [writeStep write_above [format %.4f [expr {$trip + $step}]]]
} -result 1

test crosscheck-write-below {bitline 15 mV below the trip writes the cell} -body {
    lassign [writeTrip] side trip
    holds [writeStep write_below [format %.4f [expr {$trip - $step}]]]
} -result 0

# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

# The schematic without mismatch, with a planted offset source in series
# with DLB, must return the planted value
proc plantedOffset {planted} {
    set folder [benchRun offset [list vos $planted] offset_planted_$planted]
    lindex [search::threshold [search::trials [file join $folder run.log]] $::vdd] 0
}

test crosscheck-offset-planted {a planted 20 mV offset is returned within 2 mV} -body {
    set found [plantedOffset 0.02]
    expr {abs($found - 0.02) < 0.002 ? "within" : "off: [expr {1000 * $found}] mV"}
} -result within

test crosscheck-offset-past-range {a planted offset just past the 250 mV range fails} -body {
    plantedOffset 0.251
} -returnCodes error -result {the threshold lies above the search range (-0.2500 to 0.2500 V): OUT never won}

cleanupTests
