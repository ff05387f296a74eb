# ----------------------------------------------------------------------------
# column.tcl   column periphery of one bit, four columns wide
# ----------------------------------------------------------------------------
# Every cell is as wide as four bitcell columns. From the bottom it holds a
# substrate tap bar (VSS), its nfet bands, its pfet bands in a well, and a
# well tap bar (VDD). Nets that pass from cell to cell in the slice keep one
# spine x in every cell: the bitlines at the bitcell's, the data lines and
# amplifier outputs at the sense amplifier's, and the supplies at SUPPLY_X.

namespace eval column {
    variable band_gap 0.6
    variable gap 0.5
    variable edge 0.3

    # Tap bars
    variable bar
    array set bar {
        tap      0.41
        contact  0.17
        pitch    0.51
        li       0.17
        metal    0.26
        space    0.14
        well     0.18
    }

    # Sizes that the cells are drawn with, checked as the schematic writer
    # checks them
    variable entries {XPC XEQ XMN XMP XDC XDE XWD XWP XLN XLP XKP XIP XCP XGN XSN XSP XQN XQD XQP XKI}
}

# ----------------------------------------------------------------------------
# Sizes and geometry of the slice
# ----------------------------------------------------------------------------

proc column::check {sizes} {
    variable entries
    params::devices column $sizes $entries [dict keys $mos::layers]
    return $sizes
}

# Bitline x of each column, four bitcell columns with every second one
# mirrored, and the fixed spines of the slice. The data lines and the
# amplifier outputs sit at the amplifier's spines with its axis in the
# middle of the slice.
proc column::geometry {cellPlan senseSpines} {
    set width [dict get $cellPlan width]
    set inner [dict get $cellPlan nfet_x]
    set pitch [expr {4 * $width}]
    set middle [mos::ongrid [expr {$pitch / 2.0}]]
    set spines [dict create]
    for {set c 0} {$c < 4} {incr c} {
        set left [expr {$c * $width + $inner}]
        set right [expr {($c + 1) * $width - $inner}]
        if {$c % 2 == 0} {
            dict set spines BL$c [geometry::snap $left]
            dict set spines BLB$c [geometry::snap $right]
        } else {
            dict set spines BL$c [geometry::snap $right]
            dict set spines BLB$c [geometry::snap $left]
        }
    }
    foreach net {DL DLB OUT OUTB SE} {
        dict set spines $net [geometry::snap [expr {$middle + [dict get $senseSpines $net]}]]
    }
    dict set spines VDD [geometry::snap [expr {$width / 2.0}]]
    dict set spines VSS [geometry::snap [expr {$pitch - $width / 2.0 + 0.4}]]
    dict create pitch [geometry::snap $pitch] middle $middle spines $spines
}

# ----------------------------------------------------------------------------
# Strips and placing
# ----------------------------------------------------------------------------

# A strip of one size entry: gates as nets, regions as nets
proc column::strip {sizes entry gates regions} {
    set length [dict get $sizes $entry l]
    dict create model [dict get $sizes $entry model] w [dict get $sizes $entry w] \
        gates [lmap net $gates {list $net $length}] regions $regions
}

# The fingers of one device on `gate`, its drain `outer` at both ends
proc column::fingers {sizes entry gate outer inner} {
    set count [dict get $sizes $entry fingers]
    set gates {}
    set regions [list $outer]
    for {set i 0} {$i < $count} {incr i} {
        lappend gates $gate
        lappend regions [expr {$i % 2 == 0 ? $inner : $outer}]
    }
    if {$count % 2 != 0} {
        error "column: $entry is drawn with an even finger count, not $count"
    }
    column::strip $sizes $entry $gates $regions
}

# Strips placed with their centres at given x: {strip centre ...}
proc column::centred {items} {
    set placed {}
    foreach {strip centre} $items {
        set width [dict get [mos::stripPlan $strip] width]
        lappend placed $strip [mos::ongrid [expr {$centre - $width / 2.0}]]
    }
    return $placed
}

# Strips placed left to right from x, `gap` apart
proc column::row {x strips} {
    variable gap
    set placed {}
    foreach strip $strips {
        lappend placed $strip [mos::ongrid $x]
        set x [expr {[mos::ongrid $x] + [dict get [mos::stripPlan $strip] width] + $gap}]
    }
    return $placed
}

# A band given as strips to place left to right, or as "at" followed by
# {strip centre ...}
proc column::band {strips} {
    variable edge
    if {[lindex $strips 0] eq "at"} {
        return [column::centred [lrange $strips 1 end]]
    }
    column::row $edge $strips
}

# Region and gate x of every net over the given bands, as {net {group x ...}}
# where a group is a band index and a side
proc column::points {bands} {
    set points [dict create]
    set index 0
    foreach placed $bands {
        foreach {strip x} $placed {
            set plan [mos::stripPlan $strip]
            foreach net [dict get $strip regions] rx [dict get $plan regionX] {
                dict lappend points $net [list $index below [expr {$x + $rx}]]
            }
            foreach gate [dict get $strip gates] gx [dict get $plan gateX] {
                dict lappend points [lindex $gate 0] [list $index above [expr {$x + $gx}]]
            }
        }
        incr index
    }
    return $points
}

# Spines of the nets that must join more than one track, each at the free
# slot nearest the middle of its contacts. Nets of `fixed` keep their x, and
# no slot is taken within a spine pitch of one of them or of `reserved`.
# Nets on one track only go into the returned `extend` with their own span.
proc column::spines {bands fixed reserved width {buses {}}} {
    variable edge
    set pitch $mos::rule(spine_pitch)
    set taken [concat [dict values $fixed] $reserved]
    set spineX $fixed
    set extend [dict create]
    set wanted {}
    dict for {net items} [column::points $bands] {
        set groups [lsort -unique [lmap item $items {lrange $item 0 1}]]
        set xs [lmap item $items {lindex $item 2}]
        if {[dict exists $fixed $net]} {
            continue
        } elseif {[llength $groups] > 1} {
            set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            lappend wanted [list $net $mean [llength $xs]]
        } elseif {![dict exists $buses $net]} {
            dict set extend $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }

    # Busiest nets choose first
    set count [expr {int(($width - 2 * $edge) / $pitch) + 1}]
    foreach item [lsort -integer -decreasing -index 2 $wanted] {
        lassign $item net mean
        set best {}
        for {set k 0} {$k < $count} {incr k} {
            set x [mos::ongrid [expr {$edge + $k * $pitch}]]
            set free 1
            foreach other $taken {
                if {abs($x - $other) < $pitch - 1e-6} {
                    set free 0
                    break
                }
            }
            if {$free && ($best eq {} || abs($x - $mean) < abs($best - $mean))} {
                set best $x
            }
        }
        if {$best eq {}} {
            error "column: no free spine slot for $net"
        }
        dict set spineX $net $best
        lappend taken $best
    }
    dict for {net span} $buses {
        dict set extend $net $span
    }
    list $spineX $extend
}

# Two series devices of one entry, `fingers` of each, from `drain` through
# `middle` to `rail`: drain, top gate, middle, bottom gate, rail, mirrored
proc column::stack {sizes entry top bottom drain middle {rail VSS}} {
    set count [dict get $sizes $entry fingers]
    if {$count == 1} {
        return [column::strip $sizes $entry [list $top $bottom] [list $drain $middle $rail]]
    }
    if {$count % 2 != 0} {
        error "column: $entry is drawn with one finger or an even count, not $count"
    }
    set gates {}
    set regions [list $drain]
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend gates $top $bottom $bottom $top
        lappend regions $middle $rail $middle $drain
    }
    column::strip $sizes $entry $gates $regions
}

# ----------------------------------------------------------------------------
# Tap bars
# ----------------------------------------------------------------------------

# Horizontal tap bar centred at y from x1 to x2, with its metal 1 rail
# Horizontal tap bar centred at y from x1 to x2, with its metal 1 rail. The
# tap stops `edge` short of either end, inside the well of a well bar.
proc column::bar {kind x1 x2 y} {
    variable bar
    variable edge
    set layers [dict get $guard_ring::kinds $kind]
    set tap1 [expr {$x1 + $edge}]
    set tap2 [expr {$x2 - $edge}]
    geometry::rect [dict get $layers tap] $tap1 [expr {$y - $bar(tap) / 2.0}] $tap2 [expr {$y + $bar(tap) / 2.0}]
    foreach {layer height} [list li $bar(li) metal1 $bar(metal)] {
        geometry::rect $layer $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
    }
    set inset [expr {$bar(tap) / 2.0 + $bar(contact)}]
    foreach layer [list [dict get $layers contact] mcon] {
        foreach x [guard_ring::positions [expr {$tap1 + $inset}] [expr {$tap2 - $inset}] $bar(pitch)] {
            geometry::contact $layer $x $y
        }
    }
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Draws a cell of nfet bands under pfet bands between tap bars. `cell`
# holds width, n and p (lists of placed bands), spineX, extend, through
# ({net ...} whose spines run the cell's whole height), and ports (nets to
# label). Returns the spine x and spans, the height and the bar levels.
proc column::draw {name cell} {
    variable band_gap
    variable bar
    set width [dict get $cell width]
    set spineX [dict get $cell spineX]
    set options [dict create extend [dict get $cell extend] symmetric 0]
    if {[dict exists $cell lead]} {
        dict set options lead [dict get $cell lead]
    }
    set rail [expr {$bar(metal) / 2.0 + $mos::rule(track_space)}]
    set tapReach [expr {$bar(tap) / 2.0 + 0.3}]

    # Bands from the bottom, with a substrate bar under any nfet band
    set y 0
    set planned {}
    set vssY {}
    if {[llength [dict get $cell n]] > 0} {
        set vssY $tapReach
        set y [expr {$vssY + $rail}]
        foreach placed [dict get $cell n] {
            set band [mos::bandPlan $placed $y $spineX {} $options]
            lappend planned $band
            set y [expr {$y + [dict get $band height] + $band_gap}]
        }
    }
    set pBands {}
    foreach placed [dict get $cell p] {
        set band [mos::bandPlan $placed $y $spineX {} $options]
        lappend pBands $band
        set y [expr {$y + [dict get $band height] + $band_gap}]
    }
    set vddY {}
    if {[llength $pBands] > 0} {
        set vddY [mos::ongrid [expr {$y - $band_gap + $rail}]]
        set height [mos::ongrid [expr {$vddY + $tapReach}]]
    } else {
        set height [mos::ongrid [expr {$y - $band_gap + 0.3}]]
    }

    geometry::fresh $name
    # A cell of pfets alone takes its well down to its lower edge, so that
    # it merges with the well of the cell it abuts
    if {[llength $pBands] > 0} {
        set wellBottom [expr {[dict get [lindex $pBands 0] bottom] - 0.4}]
        if {[llength $planned] == 0} {
            set wellBottom 0
        }
        geometry::rect nwell 0 $wellBottom $width $height
    }
    foreach band [concat $planned $pBands] {
        mos::drawBand $band
    }
    if {$vssY ne {}} {
        column::bar p 0 $width $vssY
    }
    if {$vddY ne {}} {
        column::bar n 0 $width $vddY
    }

    # Spines, the supplies down to their bars and the through nets over
    # the whole height
    set reach [dict create]
    set used [dict create]
    foreach band [concat $planned $pBands] {
        foreach track [dict get $band tracks] {
            set net [lindex $track 1]
            if {[dict exists $spineX $net]} {
                dict set used $net [dict get $spineX $net]
            }
        }
    }
    set top [expr {$height - $mos::rule(spine_width) / 2.0 - $mos::rule(via_overhang)}]
    set bottom [expr {$mos::rule(spine_width) / 2.0 + $mos::rule(via_overhang)}]
    foreach net [dict get $cell through] {
        dict set used $net [dict get $spineX $net]
        dict lappend reach $net $bottom $top
    }
    foreach {net level} [list VSS $vssY VDD $vddY] {
        if {$level ne {} && [dict exists $spineX $net]} {
            dict set used $net [dict get $spineX $net]
            dict lappend reach $net $level
            geometry::contact via1 [dict get $spineX $net] $level $mos::rule(via1)
        }
    }
    set spans [mos::drawSpines [concat $planned $pBands] $used $reach]

    # Ports: on the spine where there is one, else at the left end of the
    # net's track or bar
    set labels {}
    foreach net [dict get $cell ports] {
        if {[dict exists $used $net]} {
            lassign [dict get $spans $net] low high
            set level [geometry::snap [expr {($low + $high) / 2.0}]]
            geometry::label $net metal2 [dict get $used $net] $level 1
            lappend labels $net metal2 [dict get $used $net] $level
            continue
        }
        set level {}
        foreach band [concat $planned $pBands] {
            foreach track [dict get $band tracks] {
                lassign $track side track_net track_y x1
                if {$track_net eq $net && $level eq {}} {
                    set level $track_y
                    set left $x1
                }
            }
        }
        if {$level eq {} && $net eq "VSS" && $vssY ne {}} {
            lassign [list $vssY 0] level left
        }
        if {$level eq {} && $net eq "VDD" && $vddY ne {}} {
            lassign [list $vddY 0] level left
        }
        if {$level eq {}} {
            error "column: port $net of $name has no spine, track or bar"
        }
        geometry::label $net metal1 [expr {$left + 0.1}] $level 1
        lappend labels $net metal1 [expr {$left + 0.1}] $level
    }
    geometry::boundary $width $height
    set levels [dict create]
    foreach band [concat $planned $pBands] {
        foreach track [dict get $band tracks] {
            dict lappend levels [lindex $track 1] [lindex $track 2]
        }
    }
    dict create spineX $used spans $spans height $height vss $vssY vdd $vddY \
        labels $labels levels $levels
}

# ----------------------------------------------------------------------------
# Precharge and column mux
# ----------------------------------------------------------------------------

# Per column, the two precharge devices on one strip of shared VDD and the
# equaliser beside it, on the column's inner side, 0.465 um apart whatever
# their lengths
proc column::precharge {name sizes geometry} {
    set spines [dict get $geometry spines]
    set pitch [dict get $geometry pitch]
    set quarter [expr {$pitch / 4.0}]
    set items {}
    for {set c 0} {$c < 4} {incr c} {
        set middle [expr {($c + 0.5) * $quarter}]
        set sign [expr {$c % 2 == 0 ? 1 : -1}]
        set pre [column::strip $sizes XPC {PRE_N PRE_N} [list BL$c VDD BLB$c]]
        set equal [column::strip $sizes XEQ {PRE_N} [list BL$c BLB$c]]
        set preWidth [dict get [mos::stripPlan $pre] width]
        set equalWidth [dict get [mos::stripPlan $equal] width]
        lappend items $pre [expr {$middle + 0.025 - $preWidth / 2.0}] \
                      $equal [expr {$middle + 0.49 + $equalWidth / 2.0}]
    }
    set band [column::centred $items]
    set fixed [dict filter $spines key BL* VDD]
    lassign [column::spines [list $band] $fixed {} $pitch [dict create PRE_N [list 0 $pitch]]] spineX extend
    column::draw $name [dict create width $pitch n {} p [list $band] spineX $spineX extend $extend \
        through {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3} \
        ports {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N VDD}]
}

# The pass gates of neighbouring columns share their data-line region:
# BL0 | DL | BL1 and BL2 ... run as BL0 DL, BLB0 DLB BLB1, BL1 DL BL2,
# BLB2 DLB BLB3, DL BL3 across the slice, in the nfet and the pfet band
# alike. The data-line precharge sits in the pfet band's gaps. The data
# lines take the first track rows of each band with an empty row between
# them, because side by side they coupled by 4.7 fF.
proc column::mux {name sizes geometry} {
    set spines [dict get $geometry spines]
    set pitch [dict get $geometry pitch]
    set quarter [expr {$pitch / 4.0}]
    set bands {}
    foreach {entry select} {XMN SEL XMP SELB} {
        set first [column::strip $sizes $entry [list ${select}0] {BL0 DL}]
        set last [column::strip $sizes $entry [list ${select}3] {DL BL3}]
        set end [expr {$column::edge + [dict get [mos::stripPlan $first] width] / 2.0}]
        set items [list \
            $first $end \
            [column::strip $sizes $entry [list ${select}0 ${select}1] {BLB0 DLB BLB1}] $quarter \
            [column::strip $sizes $entry [list ${select}1 ${select}2] {BL1 DL BL2}] [expr {2 * $quarter}] \
            [column::strip $sizes $entry [list ${select}2 ${select}3] {BLB2 DLB BLB3}] [expr {3 * $quarter}] \
            $last [expr {$pitch - $end}]]
        if {$entry eq "XMP"} {
            lappend items \
                [column::strip $sizes XDC {PRE_N PRE_N} {DL VDD DLB}] [expr {1.5 * $quarter}] \
                [column::strip $sizes XDE {PRE_N} {DL DLB}] [expr {2.5 * $quarter}]
        }
        lappend bands [column::centred $items]
    }
    set fixed [dict filter $spines key BL* DL DLB VDD VSS]
    set buses [dict create PRE_N [list 0 $pitch]]

    foreach select {SEL SELB} {
        for {set c 0} {$c < 4} {incr c} {
            dict set buses $select$c [list 0 $pitch]
        }
    }
    lassign [column::spines $bands $fixed {} $pitch $buses] spineX extend
    column::draw $name [dict create width $pitch n [lrange $bands 0 0] p [lrange $bands 1 1] \
        spineX $spineX extend $extend lead {DL - DLB} \
        through {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 DL DLB} \
        ports {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
               PRE_N DL DLB VDD VSS}]
}

# ----------------------------------------------------------------------------
# Write driver and output latch
# ----------------------------------------------------------------------------

# Logic cell of nfet bands under pfet bands, strips left to right. The
# supplies run as full-width tracks to their fixed spines; `fixed` nets keep
# the slice's x, and no other spine comes within two pitches of a
# `reserved` net's x, so that the data lines couple to few neighbours.
proc column::logic {name sizes geometry nRows pRows fixed reserved through buses ports} {
    variable edge
    set pitch [dict get $geometry pitch]
    set nBands [lmap strips $nRows {column::band $strips}]
    set pBands [lmap strips $pRows {column::band $strips}]
    set bands [concat $nBands $pBands]
    foreach placed $bands {
        set previous $edge
        foreach {strip x} [lsort -stride 2 -index 1 -real $placed] {
            if {$x < $previous - 1e-6} {
                error "column: the strips of $name overlap or cross the edge at x = $x"
            }
            set previous [expr {$x + [dict get [mos::stripPlan $strip] width] + $column::gap}]
        }
        if {$previous - $column::gap > $pitch - $edge + 1e-6} {
            error "column: the strips of $name reach x = [expr {$previous - $column::gap}], past [expr {$pitch - $edge}]"
        }
    }
    set spines [dict get $geometry spines]
    set fixedX [dict filter $spines key {*}$fixed]
    set reservedX {}
    foreach net $reserved {
        set x [dict get $spines $net]
        lappend reservedX [expr {$x - $mos::rule(spine_pitch)}] $x [expr {$x + $mos::rule(spine_pitch)}]
    }
    set lines [dict create VDD [list 0 $pitch] VSS [list 0 $pitch]]
    foreach net $buses {
        dict set lines $net [list 0 $pitch]
    }
    lassign [column::spines $bands $fixedX $reservedX $pitch $lines] spineX extend
    column::draw $name [dict create width $pitch n $nBands p $pBands \
        spineX $spineX extend $extend through $through ports $ports]
}

# The drive of DL and of DLB are mirror images about the slice's axis, each
# centred on its data line, so that both lines carry one wiring load.
proc column::write_driver {name sizes geometry} {
    set spines [dict get $geometry spines]
    set middle [dict get $geometry middle]
    set left [dict get $spines DL]
    set right [dict get $spines DLB]
    set nand [expr {$middle - 7.92}]
    set inverter [expr {$middle - 5.42}]
    set nDrive [list at \
        [column::strip $sizes XGN {WEN N2} {GLN GM VSS}] $nand \
        [column::fingers $sizes XWD GL DL VSS] $left \
        [column::strip $sizes XLN {GLN GLBN} {GL VSS GLB}] $middle \
        [column::fingers $sizes XWD GLB DLB VSS] $right \
        [column::strip $sizes XGN {N3 WEN} {VSS HM GLBN}] [expr {2 * $middle - $nand}]]
    set pDrive [list at \
        [column::strip $sizes XLP {WEN N2} {GLN VDD GLN}] $nand \
        [column::fingers $sizes XCP GLN GL VDD] $inverter \
        [column::fingers $sizes XWP GLBN DL VDD] $left \
        [column::fingers $sizes XWP GLN DLB VDD] $right \
        [column::fingers $sizes XCP GLBN GLB VDD] [expr {2 * $middle - $inverter}] \
        [column::strip $sizes XLP {N3 WEN} {GLBN VDD GLBN}] [expr {2 * $middle - $nand}]]
    set nLatch [list \
        [column::strip $sizes XLN {CLK ACC} {PCB VSS PCB}] \
        [column::strip $sizes XLN {PCB PC} {PC VSS EN}] \
        [column::stack $sizes XSN D EN N2 S1] \
        [column::strip $sizes XLN {N3 N2} {N2 VSS N3}] \
        [column::stack $sizes XSN DI EN N3 S2] \
        [column::strip $sizes XLN {D} {VSS DI}]]
    set pLatch [list \
        [column::strip $sizes XLP {CLK ACC} {VDD CM PCB}] \
        [column::fingers $sizes XCP PCB PC VDD] \
        [column::strip $sizes XLP {PC} {EN VDD}] \
        [column::stack $sizes XSP D PC N2 T2 VDD] \
        [column::strip $sizes XKP {N3 N2} {N2 VDD N3}] \
        [column::stack $sizes XSP DI PC N3 T1 VDD] \
        [column::fingers $sizes XIP D DI VDD]]
    column::logic $name $sizes $geometry [list $nDrive $nLatch] [list $pLatch $pDrive] {DL DLB VDD VSS} {DL DLB} {DL DLB} \
        {CLK ACC WEN} {D CLK ACC WEN DL DLB VDD VSS}
}

proc column::output_latch {name sizes geometry} {
    set nStrips [list \
        [column::stack $sizes XQN OUT LE SN SM] \
        [column::strip $sizes XLN {Q SN QBI} {QBI VSS KM Q}] \
        [column::stack $sizes XQD OUTB LE Q RM]]
    set pStrips [list \
        [column::strip $sizes XKP {OUT LE} {SN VDD SN}] \
        [column::strip $sizes XKI {Q} {QBI VDD}] \
        [column::strip $sizes XKP {QBI} {VDD Q}] \
        [column::fingers $sizes XQP SN Q VDD]]
    column::logic $name $sizes $geometry [list $nStrips] [list $pStrips] {OUT OUTB VDD VSS} {} {OUT OUTB} \
        {LE} {OUT OUTB LE Q VDD VSS}
}

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------

# Stacks the output latch, the sense amplifier upside down, the write
# driver, the mux and the precharge from the bottom, joins the spines that
# pass between them and labels the slice's ports. The amplifier is turned
# over so that its input pair sits next to the write driver and its outputs
# next to the output latch, which keeps the data lines and outputs short.
# `cells` gives each part's name and the dict that drew it; the amplifier's
# entry holds its spine x about its axis, its spans and its bounding box.
proc column::slice {name geometry cells} {
    set gap 0.6
    set pitch [dict get $geometry pitch]
    set middle [dict get $geometry middle]
    set spines [dict get $geometry spines]
    set half [expr {$mos::rule(spine_width) / 2.0}]
    foreach part {output write sense mux precharge} {
        lassign [dict get $cells $part] cellName($part) info($part)
    }

    # Heights of the parts. The amplifier's level l lands at y(sense) - l.
    lassign [dict get $info(sense) box] bx1 by1 bx2 by2
    set y(output) 0
    set y(sense) [mos::ongrid [expr {[dict get $info(output) height] + $gap + $by2}]]
    set y(write) [mos::ongrid [expr {$y(sense) - $by1 + $gap}]]
    set y(mux) [expr {$y(write) + [dict get $info(write) height] + $gap}]
    set y(precharge) [expr {$y(mux) + [dict get $info(mux) height]}]
    set height [expr {$y(precharge) + [dict get $info(precharge) height]}]

    geometry::fresh $name
    foreach part {output write mux precharge} {
        geometry::place $cellName($part) x$part 0 $y($part) $pitch [dict get $info($part) height]
    }
    magic::getcell $cellName(sense) v child 0 0 parent [geometry::snap $middle]um [geometry::snap $y(sense)]um
    magic::identify xsense
    magic::select clear

    # Spans of a net's spine in the slice, {low high}
    set senseSpans [dict get $info(sense) spans]
    proc span {part net} {
        upvar y y info info senseSpans senseSpans
        if {$part eq "sense"} {
            lassign [dict get $senseSpans $net] low high
            return [list [expr {$y(sense) - $high}] [expr {$y(sense) - $low}]]
        }
        lmap level [dict get $info($part) spans $net] {expr {$y($part) + $level}}
    }

    # Spine joins: data lines from the mux through the write driver to the
    # amplifier's pair, amplifier outputs down to the output latch
    foreach {net upper lower} {DL mux write DL write sense DLB mux write DLB write sense
                               OUT sense output OUTB sense output} {
        set x [dict get $spines $net]
        geometry::rect metal2 [expr {$x - $half}] [lindex [span $lower $net] 1] [expr {$x + $half}] [lindex [span $upper $net] 0]
    }

    # Supplies: one line each over the whole slice, tied to the
    # amplifier's VDD spine and to its substrate ring
    set top [expr {$y(precharge) + [dict get $info(precharge) vdd]}]
    set vddX [dict get $spines VDD]
    set vssX [dict get $spines VSS]
    geometry::rect metal2 [expr {$vddX - $half}] [dict get $info(output) vdd] [expr {$vddX + $half}] $top
    geometry::rect metal2 [expr {$vssX - $half}] [expr {[dict get $info(output) vss]}] \
        [expr {$vssX + $half}] [expr {$y(mux) + [dict get $info(mux) vss]}]
    lassign [span sense VDD] low high
    set level [mos::ongrid [expr {($low + $high) / 2.0}]]
    set senseVdd [expr {$middle + [dict get $info(sense) spineX VDD]}]
    geometry::rect metal2 [expr {$vddX - $half}] [expr {$level - $half}] [expr {$senseVdd + $half}] [expr {$level + $half}]
    set ringX [expr {$middle + [dict get $info(sense) ring]}]
    set level [mos::ongrid [expr {$y(sense) - ($by1 + $by2) / 2.0}]]
    set reach [expr {$mos::rule(via1) / 2.0 + $mos::rule(via_overhang)}]
    geometry::rect metal1 [expr {$ringX - $half}] [expr {$level - $half}] [expr {$vssX + $reach}] [expr {$level + $half}]
    geometry::contact via1 $vssX $level $mos::rule(via1)

    # Precharge enable of the precharge and the mux
    set preX [geometry::snap [expr {$middle + 3.0}]]
    set low [expr {$y(mux) + [lindex [dict get $info(mux) levels PRE_N] 0]}]
    set high [expr {$y(precharge) + [lindex [dict get $info(precharge) levels PRE_N] 0]}]
    geometry::rect metal2 [expr {$preX - $half}] [expr {$low - $half - 0.06}] [expr {$preX + $half}] [expr {$high + $half + 0.06}]
    geometry::contact via1 $preX $low $mos::rule(via1)
    geometry::contact via1 $preX $high $mos::rule(via1)

    # Ports of the parts, and the data lines for the benches
    foreach part {output write mux precharge} {
        foreach {net layer x level} [dict get $info($part) labels] {
            if {$net in {DL DLB OUT OUTB}} {
                continue
            }
            if {$net in {VDD VSS} && $part ne "write"} {
                continue
            }
            geometry::label $net $layer $x [expr {$y($part) + $level}] 1
        }
    }
    geometry::label SE metal2 [dict get $spines SE] [geometry::snap [lindex [span sense SE] 1]] 1
    foreach net {DL DLB} {
        geometry::label $net metal2 [dict get $spines $net] [geometry::snap [expr {$y(mux) + [lindex [dict get $info(mux) spans $net] 0]}]]
    }
    geometry::boundary $pitch $height
    return [dict create height $height]
}
