# ----------------------------------------------------------------------------
# sense_amp.tcl   StrongARM sense amplifier with interdigitated lvt pair
# ----------------------------------------------------------------------------
# Bands from the bottom: the tail, the input pair in two rows, the latch and
# output nfets, the bridges of the cross-coupling, then inside a well ring
# the latch, precharge and output pfets. Each band is a mirror image about
# x = 0 but for the names of the two sides. Each row of the pair is one
# strip, A A B B B B A A over B B A A A A B B, with a dummy finger on VSS at
# each end, so that both devices see the same neighbours and the same
# centroid. The sense_amplifier cell adds a substrate ring, which is the
# only body tie of the nfets.

namespace eval sense_amp {
    variable band_gap 0.6
    variable gap 0.5
    variable devices {XA XB XD XT XN XP XR XON XOP}

    # Spine slots about the axis, in spine pitches. The nets of the two
    # sides sit at mirrored slots between mirrored neighbours, so that they
    # load the latch alike. SE, which swings at the moment of sensing, runs
    # on the axis, and the other unpaired nets sit outside.
    variable spines {
        SE    0
        X    -1    Y     1    ON   -2    OP    2
        OP~L -3    ON~R  3    OUT  -4    OUTB  4
        DL   -5    DLB   5    VSS  -6    T     6    VDD  -7
    }
    variable mirror {
        X Y  Y X  ON OP  OP ON  OP~L ON~R  ON~R OP~L  OUT OUTB  OUTB OUT
    }

    # Rows of the bridges that join ON~R to ON and OP~L to OP, each between
    # two shields
    variable bridges {VSS ON VSS OP VSS}
}

# ----------------------------------------------------------------------------
# Size check
# ----------------------------------------------------------------------------

proc sense_amp::check {sizes} {
    variable devices
    params::devices sense_amp $sizes $devices
    if {[dict get $sizes XA fingers] != [dict get $sizes XB fingers]} {
        error "sense_amp: XA and XB must have one finger count"
    }
    if {[dict get $sizes XA fingers] % 8 != 0} {
        error "sense_amp: the pair needs a multiple of 8 fingers a device, two rows of groups with sources at both ends"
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

# A row of the pair: dummy, `outer` device, `inner` device, `outer` again,
# dummy. Each is a list {device gate drain}.
proc sense_amp::pairStrip {sizes outer inner} {
    set f [expr {[dict get $sizes XA fingers] / 2}]
    set lengthD [dict get $sizes XD l]
    set gates [list [list VSS $lengthD]]
    set regions {T T}
    foreach {unit count} [list $outer [expr {$f / 2}] $inner $f $outer [expr {$f / 2}]] {
        lassign $unit device net drain
        lassign [sense_amp::fingers $count $net [dict get $sizes $device l] T $drain] more after
        lappend gates {*}$more
        lappend regions {*}$after
    }
    lappend gates [list VSS $lengthD]
    lappend regions T
    sense_amp::strip $sizes XA $gates $regions
}

# Strips of every band, placed about x = 0. The pair fills two bands, the
# second with the devices swapped, so that each device and each of X and Y
# has fingers and regions both at the ends and in the middle. Gates on the
# far side of the axis from their own net's spine take an alias (ON~R,
# OP~L), joined to the net by a bridge.
proc sense_amp::bands {sizes} {
    variable gap
    foreach device {XA XB XD XT XN XP XR XON XOP} {
        set l($device) [dict get $sizes $device l]
        set f($device) [dict get $sizes $device fingers]
    }

    # Tail
    lassign [sense_amp::fingers $f(XT) SE $l(XT) VSS T] gates regions
    set tail [sense_amp::strip $sizes XT $gates [linsert $regions 0 VSS]]

    # Pair in two rows
    set pairA [sense_amp::pairStrip $sizes {XA DL X} {XB DLB Y}]
    set pairB [sense_amp::pairStrip $sizes {XB DLB Y} {XA DL X}]

    # Latch nfets, XN1 from X to ON under OP and XN2 its mirror image, and
    # the output nfets outside them
    lassign [sense_amp::fingers $f(XN) OP~L $l(XN) X ON] gates regions
    set latchN1 [sense_amp::strip $sizes XN $gates [linsert $regions 0 X]]
    lassign [sense_amp::fingers $f(XN) ON~R $l(XN) Y OP] gates regions
    set latchN2 [sense_amp::strip $sizes XN $gates [linsert $regions 0 Y]]
    set outN1 [sense_amp::strip $sizes XON [list [list ON $l(XON)]] {OUT VSS}]
    set outN2 [sense_amp::strip $sizes XON [list [list OP $l(XON)]] {VSS OUTB}]

    # Latch pfets on one strip of VDD sources, then the precharge pfets and
    # the output pfets outside them
    lassign [sense_amp::fingers $f(XP) OP~L $l(XP) VDD ON] gates1 regions1
    lassign [sense_amp::fingers $f(XP) ON~R $l(XP) VDD OP] gates2 regions2
    set latchP [sense_amp::strip $sizes XP [concat $gates1 $gates2] [concat VDD $regions1 $regions2]]
    set pre1 [sense_amp::strip $sizes XR [list [list SE $l(XR)] [list SE $l(XR)]] {X VDD ON}]
    set pre2 [sense_amp::strip $sizes XR [list [list SE $l(XR)] [list SE $l(XR)]] {OP VDD Y}]
    set outP1 [sense_amp::strip $sizes XOP [list [list ON $l(XOP)]] {OUT VDD}]
    set outP2 [sense_amp::strip $sizes XOP [list [list OP $l(XOP)]] {VDD OUTB}]

    list \
        n [list \
            [mos::mirrored 0 $tail {} $gap] \
            [mos::mirrored 0 $pairA {} $gap] \
            [mos::mirrored 0 $pairB {} $gap] \
            [mos::mirrored 0 {} [list $latchN1 $latchN2 $outN1 $outN2] $gap]] \
        p [list \
            [mos::mirrored 0 $latchP [list $pre1 $pre2 $outP1 $outP2] $gap]]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# The amplifier without its substrate ring, drawn about x = 0. Returns a
# dict with the spine x of each net and the span of each spine.
proc sense_amp::core {name sizes spacing} {
    variable band_gap
    variable spines
    variable mirror
    variable bridges
    sense_amp::check $sizes
    set bandStrips [sense_amp::bands $sizes]
    set spineX [dict create]
    foreach {net slot} $spines {
        dict set spineX $net [mos::ongrid [expr {$slot * $mos::rule(spine_pitch)}]]
    }

    # Nfet bands from the bottom, the bridges above them, then the pfet
    # band inside the well ring
    set planned {}
    set y 0
    foreach placed [dict get $bandStrips n] {
        set band [mos::bandPlan $placed $y $spineX $mirror]
        lappend planned $band
        set y [expr {$y + [dict get $band height] + $band_gap}]
    }
    set bridge [mos::bridgePlan $bridges $y $spineX {ON {ON ON~R} OP {OP OP~L}}]
    lappend planned $bridge
    set y [expr {$y + [dict get $bridge height] + $band_gap}]
    set reach [expr {[lindex [guard_ring::outline n {0 0 0 0} $spacing] 2] + $band_gap}]
    set y [mos::ongrid [expr {$y - $band_gap + $reach}]]
    set pBands {}
    foreach placed [dict get $bandStrips p] {
        set band [mos::bandPlan $placed $y $spineX $mirror]
        lappend pBands $band
        set y [expr {$y + [dict get $band height] + $band_gap}]
    }

    geometry::fresh $name
    foreach band [concat $planned $pBands] {
        mos::drawBand $band
    }

    # Well ring around the pfet band, symmetric about the axis, tied to VDD
    # where its spine crosses
    set half 0
    foreach band $pBands {
        set half [expr {max($half, -[dict get $band x1], [dict get $band x2])}]
    }
    set first [lindex $pBands 0]
    set last [lindex $pBands end]
    set ringBox [list -$half [dict get $first y] $half [expr {[dict get $last y] + [dict get $last height]}]]
    lassign [guard_ring::draw n $ringBox $spacing] rx1 ry1 rx2 ry2
    geometry::contact via1 [dict get $spineX VDD] $ry1 $mos::rule(via1)
    set spans [mos::drawSpines [concat $planned $pBands] $spineX [dict create VDD [list $ry1]]]
    dict create spineX $spineX spans $spans
}

# The amplifier inside its substrate ring, with its ports labelled
proc sense_amp::cell {name sizes spacing} {
    set core [sense_amp::core ${name}_core $sizes $spacing]
    set spineX [dict get $core spineX]
    set box [guard_ring::wrap $name ${name}_core p $spacing]
    lassign [guard_ring::centre $box $spacing] rx1 ry1 rx2 ry2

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
    dict set core coreBox $box
    return $core
}
