# ----------------------------------------------------------------------------
# sense_amp.tcl   StrongARM sense amplifier with interdigitated lvt pair
# ----------------------------------------------------------------------------
# Bands from the bottom: tail and output nfets, the input pair, the latch
# nfets, then inside a well ring the latch and output pfets and the
# precharge pfets. The pair is one strip, A A B B B B A A for four fingers a
# side, with a dummy finger on VSS at each end, so that both devices see the
# same neighbours and the same centroid. The sense_amp cell adds a substrate
# ring, which is the only body tie of the nfets.

namespace eval sense_amp {
    variable band_gap 0.6
    variable spine_order {VSS T X Y ON OP OUT OUTB SE DL DLB VDD}
    variable devices {XA XB XD XT XN XP XR XON XOP}
}

# ----------------------------------------------------------------------------
# Size check
# ----------------------------------------------------------------------------

proc sense_amp::check {sizes} {
    variable devices
    if {[catch {dict size $sizes}]} {
        error "sense_amp: sizes are not a dictionary"
    }
    foreach device $devices {
        if {![dict exists $sizes $device]} {
            error "sense_amp: no size for $device"
        }
        foreach key {model w l fingers} {
            if {![dict exists $sizes $device $key]} {
                error "sense_amp: $device has no $key"
            }
        }
        foreach key {w l} {
            set value [dict get $sizes $device $key]
            if {![regexp {^[0-9]*\.?[0-9]+$} $value] || $value <= 0} {
                error "sense_amp: $device $key is '$value', not a size in um"
            }
        }
        set fingers [dict get $sizes $device fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "sense_amp: $device fingers is '$fingers'"
        }
    }
    if {[dict get $sizes XA fingers] != [dict get $sizes XB fingers]} {
        error "sense_amp: XA and XB must have one finger count"
    }
    if {[dict get $sizes XA fingers] % 4 != 0} {
        error "sense_amp: the pair needs a multiple of 4 fingers a side for sources at both ends of each group"
    }
    foreach device {XB XD} {
        if {[dict get $sizes $device w] != [dict get $sizes XA w]} {
            error "sense_amp: $device must have the width of XA, since they share one strip"
        }
    }
    foreach device {XT XN XP} {
        if {[dict get $sizes $device fingers] % 2 != 0} {
            error "sense_amp: $device needs an even finger count"
        }
    }
    foreach device {XD XR XON XOP} {
        if {[dict get $sizes $device fingers] != 1} {
            error "sense_amp: $device is drawn with one finger"
        }
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

proc sense_amp::strip {sizes device gates regions} {
    dict create model [dict get $sizes $device model] w [dict get $sizes $device w] \
        gates $gates regions $regions
}

# Gates of `count` fingers of one device on `net`, and the regions after
# them, alternating from the region before the first finger
proc sense_amp::fingers {count net length first second} {
    set gates {}
    set regions {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gates [list $net $length]
        lappend regions [expr {$i % 2 == 0 ? $second : $first}]
    }
    list $gates $regions
}

proc sense_amp::bands {sizes} {
    foreach device {XA XB XD XT XN XP XR XON XOP} {
        set l($device) [dict get $sizes $device l]
        set f($device) [dict get $sizes $device fingers]
    }

    # Tail, and the output nfets
    lassign [sense_amp::fingers $f(XT) SE $l(XT) VSS T] gates regions
    set tail [sense_amp::strip $sizes XT $gates [linsert $regions 0 VSS]]
    set outN1 [sense_amp::strip $sizes XON [list [list ON $l(XON)]] {OUT VSS}]
    set outN2 [sense_amp::strip $sizes XON [list [list OP $l(XON)]] {VSS OUTB}]

    # Pair: dummy, A, B, A, dummy
    set half [expr {$f(XA) / 2}]
    set gates [list [list VSS $l(XD)]]
    set regions {T T}
    foreach {device net drain count} [list XA DL X $half XB DLB Y $f(XB) XA DL X $half] {
        lassign [sense_amp::fingers $count $net $l($device) T $drain] more after
        lappend gates {*}$more
        lappend regions {*}$after
    }
    lappend gates [list VSS $l(XD)]
    lappend regions T
    set pair [sense_amp::strip $sizes XA $gates $regions]

    # Latch nfets: XN1 from X to ON under OP, XN2 from Y to OP under ON
    lassign [sense_amp::fingers $f(XN) OP $l(XN) X ON] gates regions
    set latchN1 [sense_amp::strip $sizes XN $gates [linsert $regions 0 X]]
    lassign [sense_amp::fingers $f(XN) ON $l(XN) Y OP] gates regions
    set latchN2 [sense_amp::strip $sizes XN $gates [linsert $regions 0 Y]]

    # Latch pfets share one strip of VDD sources
    lassign [sense_amp::fingers $f(XP) OP $l(XP) VDD ON] gates1 regions1
    lassign [sense_amp::fingers $f(XP) ON $l(XP) VDD OP] gates2 regions2
    set latchP [sense_amp::strip $sizes XP [concat $gates1 $gates2] [concat VDD $regions1 $regions2]]
    set outP1 [sense_amp::strip $sizes XOP [list [list ON $l(XOP)]] {OUT VDD}]
    set outP2 [sense_amp::strip $sizes XOP [list [list OP $l(XOP)]] {VDD OUTB}]

    # Precharge of X, ON, OP and Y while SE is low
    set pre1 [sense_amp::strip $sizes XR [list [list SE $l(XR)] [list SE $l(XR)]] {X VDD ON}]
    set pre2 [sense_amp::strip $sizes XR [list [list SE $l(XR)] [list SE $l(XR)]] {OP VDD Y}]

    list \
        n [list [list $tail $outN1 $outN2] [list $pair] [list $latchN1 $latchN2]] \
        p [list [list $latchP $outP1 $outP2] [list $pre1 $pre2]]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# The amplifier without its substrate ring. Returns a dict with the spine x
# of each net and the levels that a port label can sit at.
proc sense_amp::core {name sizes spacing} {
    variable band_gap
    variable spine_order
    sense_amp::check $sizes
    set bandStrips [sense_amp::bands $sizes]

    # Plan the nfet bands from the bottom, then the pfet bands inside the
    # well ring above them
    set planned {}
    set y 0
    set widest 0
    foreach strips [dict get $bandStrips n] {
        set band [mos::bandPlan $strips 0 $y]
        lappend planned $band
        set y [expr {$y + [dict get $band height] + $band_gap}]
        set widest [expr {max($widest, [dict get $band width])}]
    }
    set reach [expr {[lindex [guard_ring::outline n {0 0 0 0} $spacing] 2] + $band_gap}]
    set pBottom [mos::ongrid [expr {$y - $band_gap + $reach}]]
    set y $pBottom
    set pBands {}
    foreach strips [dict get $bandStrips p] {
        set band [mos::bandPlan $strips 0 $y]
        lappend pBands $band
        set y [expr {$y + [dict get $band height] + $band_gap}]
        set widest [expr {max($widest, [dict get $band width])}]
    }
    set pTop [expr {$y - $band_gap}]

    # Spine channel to the right of the widest band
    set channel [mos::ongrid [expr {$widest + $band_gap}]]
    set spineX [dict create]
    set index 0
    foreach net $spine_order {
        dict set spineX $net [mos::ongrid [expr {$channel + $mos::rule(spine_width) / 2.0 + $index * $mos::rule(spine_pitch)}]]
        incr index
    }
    set right [expr {[dict get $spineX [lindex $spine_order end]] + $mos::rule(spine_width) / 2.0 + $mos::rule(via_overhang)}]

    geometry::fresh $name
    foreach band [concat $planned $pBands] {
        mos::drawBand $band $right
    }

    # Well ring around the pfet bands, tied to VDD where the spine crosses
    set ringBox [list -0.2 $pBottom $right $pTop]
    lassign [guard_ring::draw n $ringBox $spacing] rx1 ry1 rx2 ry2
    geometry::contact via1 [dict get $spineX VDD] $ry1 $mos::rule(via1)
    set spans [mos::drawSpines [concat $planned $pBands] $spineX [dict create VDD [list $ry1]]]
    dict create spineX $spineX spans $spans
}

# The amplifier inside its substrate ring, with its ports labelled
proc sense_amp::cell {name sizes spacing} {
    set core [sense_amp::core ${name}_core $sizes $spacing]
    set spineX [dict get $core spineX]
    lassign [guard_ring::wrap $name ${name}_core p $spacing] rx1 ry1 rx2 ry2

    # Tie VSS down to the ring
    set x [dict get $spineX VSS]
    set half [expr {$mos::rule(spine_width) / 2.0}]
    set low [lindex [dict get $core spans VSS] 0]
    geometry::rect metal2 [expr {$x - $half}] [expr {$ry1 - $half - $mos::rule(via_overhang)}] [expr {$x + $half}] [expr {$low + $half}]
    geometry::contact via1 $x $ry1 $mos::rule(via1)

    # Ports on the spines, at the middle of each
    foreach net {DL DLB SE OUT OUTB VDD VSS} {
        set x [dict get $spineX $net]
        lassign [dict get $core spans $net] low high
        set level [geometry::snap [expr {($low + $high) / 2.0}]]
        geometry::rect metal2 [expr {$x - $half}] [expr {$level - $half}] [expr {$x + $half}] [expr {$level + $half}]
        geometry::label $net metal2 $x $level 1
    }
    return $core
}
