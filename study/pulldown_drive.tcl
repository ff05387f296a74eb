# ----------------------------------------------------------------------------
# pulldown_drive.tcl   pull-down drive against read SNM
# ----------------------------------------------------------------------------
#
#   tclsh study/pulldown_drive.tcl
#
# Needs build/bench/snm.spice (make bench). Runs in build/study/pulldown_drive.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root schematic resize.tcl]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib butterfly.tcl]
source [file join $root study runs.tcl]

set vdd      1.0
set models   [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder   [file join $root build study pulldown_drive]
set parallel 8

# Realisations of half drive, and the lengths of XPD1 swept past them
set realisations {
    by_length        {XPD1 {w 0.96 l 0.50}}
    other_side       {XPD2 {w 0.96 l 0.50}}
    width_and_length {XPD1 {w 0.63 l 0.30}}
}
set lengths {0.15 0.25 0.35 0.50 0.75 1.00 1.50 2.00 3.00 4.00 6.00}
set corners {sf_hot sf 125 sf_cold sf -40}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One folder a deck, with the project's .spiceinit
proc prepare {name deck} {
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    file copy [file join $::root .spiceinit] $run
    spit [file join $run deck.spice] $deck
    return $run
}

# Value of a name = number line in a run's log
proc measured {run name} {
    set log [slurp [file join $run run.log]]
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![curves::number $value]} {
        error "no $name in [file join $run run.log]"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Drive of one device, static and transient
# ----------------------------------------------------------------------------

# Current at Vgs = VDD, Vds = VDD and 0.1 V, and the time a 100 fF load
# takes to fall from VDD to 0.9 VDD through the device, for each size
proc driveDeck {sizes} {
    set lines [list "drive of nfet_01v8 pull-downs" ".lib $::models tt" ".temp 27" \
        "VG g 0 $::vdd"]
    set index 0
    foreach size $sizes {
        lassign $size w l
        incr index
        lappend lines \
            "VS$index s$index 0 $::vdd" \
            "VL$index l$index 0 0.1" \
            "XS$index s$index g 0 0 sky130_fd_pr__nfet_01v8 W=$w L=$l" \
            "XL$index l$index g 0 0 sky130_fd_pr__nfet_01v8 W=$w L=$l" \
            "XT$index t$index gt 0 0 sky130_fd_pr__nfet_01v8 W=$w L=$l" \
            "CT$index t$index 0 100f"
    }
    lappend lines "VGT gt 0 pwl(0 0 10p $::vdd)" ".control" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "print -i(VS$i)" "print -i(VL$i)"
    }
    lappend lines "tran 1p 40n"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "meas tran fall$i when v(t$i)=[expr {0.9 * $::vdd}] fall=1"
    }
    lappend lines ".endc"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines ".ic v(t$i)=$::vdd"
    }
    lappend lines ".end" ""
    join $lines \n
}

proc drives {sizes} {
    set run [prepare drive [driveDeck $sizes]]
    simulate [list $run] $::parallel
    set log [slurp [file join $run run.log]]
    set results {}
    for {set i 1} {$i <= [llength $sizes]} {incr i} {
        if {![regexp -line "^-i\\(vs$i\\)\\s*=\\s*(\\S+)" $log -> saturated]
            || ![regexp -line "^-i\\(vl$i\\)\\s*=\\s*(\\S+)" $log -> linear]} {
            error "no currents of device $i in the drive run"
        }
        lappend results [list $saturated $linear [measured $run fall$i]]
    }
    return $results
}

# ----------------------------------------------------------------------------
# Read SNM of a cell with one pull-down changed
# ----------------------------------------------------------------------------

proc snmDeck {sizes suffix corner process temperature} {
    set deck [resize::rewrite [slurp [file join $::root build bench snm.spice]] $sizes $suffix]
    set library ".lib $::models $process"
    if {![regsub -line {^\.lib\s+\S+\s+\S+\s*$} $deck $library deck]} {
        error "the snm deck has no .lib line"
    }
    regsub {\n} $deck "\n.temp $temperature\n" deck
    return $deck
}

proc readSnm {run} {
    set forward  [curves::read [file join $run read_q.txt]]
    set backward [curves::read [file join $run read_qb.txt]]
    dict get [butterfly::snm $forward $backward $::vdd] snm
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {} {
    set nominal [resize::params [file join $::root layout params bitcell.tcl]]
    file mkdir $::folder

    # Drives: nominal first, then each realisation, then the swept lengths
    set sizes [list [list [dict get $nominal XPD1 w] [dict get $nominal XPD1 l]]]
    foreach {name change} $::realisations {
        lassign $change device size
        lappend sizes [list [dict get $size w] [dict get $size l]]
    }
    foreach length $::lengths {
        lappend sizes [list [dict get $nominal XPD1 w] $length]
    }
    set results [drives $sizes]
    lassign [lindex $results 0] saturated0 linear0 fall0

    puts "Drive at tt, 27 C, Vgs = $::vdd V, against XPD1 as drawn"
    puts [format "%-18s %-12s %9s %9s %9s" case "W/L (um)" "Vds 1.0" "Vds 0.1" "transient"]
    set index 0
    set cases [concat {nominal {XPD1 {}}} $::realisations]
    foreach {name change} $cases {
        lassign [lindex $sizes $index] w l
        lassign [lindex $results $index] saturated linear fall
        puts [format "%-18s %-12s %9.3f %9.3f %9.3f" $name $w/$l \
            [expr {$saturated / $saturated0}] [expr {$linear / $linear0}] [expr {$fall0 / $fall}]]
        incr index
    }

    # Read SNM of each swept length at the corners where the fault shows most
    set runs {}
    foreach length $::lengths {
        set sizes [dict replace $nominal XPD1 [list w [dict get $nominal XPD1 w] l $length]]
        foreach {corner process temperature} $::corners {
            set suffix [string map {. p} l$length]
            lappend runs [prepare snm_${suffix}_$corner \
                [snmDeck $sizes $suffix $corner $process $temperature]]
        }
    }
    foreach {name change} $::realisations {
        lassign $change device size
        set sizes [dict replace $nominal $device $size]
        foreach {corner process temperature} $::corners {
            lappend runs [prepare snm_${name}_$corner \
                [snmDeck $sizes $name $corner $process $temperature]]
        }
    }
    simulate $runs $::parallel

    puts ""
    puts "Read SNM with XPD1 lengthened (plain netlist), mV"
    puts [format "%-8s %9s %9s %9s %9s" "L (um)" "drive" "linear" sf_hot sf_cold]
    set index [expr {1 + [llength $::realisations] / 2}]
    foreach length $::lengths {
        lassign [lindex $results $index] saturated linear
        set suffix [string map {. p} l$length]
        set row [format "%-8s %9.3f %9.3f" $length [expr {$saturated / $saturated0}] [expr {$linear / $linear0}]]
        foreach {corner process temperature} $::corners {
            append row [format " %9.1f" [expr {1000.0 * [readSnm [file join $::folder snm_${suffix}_$corner]]}]]
        }
        puts $row
        incr index
    }

    puts ""
    puts "Read SNM of the realisations (plain netlist), mV"
    foreach {name change} $::realisations {
        set row [format "%-18s" $name]
        foreach {corner process temperature} $::corners {
            append row [format " %s %.1f" $corner [expr {1000.0 * [readSnm [file join $::folder snm_${name}_$corner]]}]]
        }
        puts $row
    }
}

if {[catch {main} message]} {
    puts stderr "pulldown_drive: $message"
    exit 1
}
