# ----------------------------------------------------------------------------
# row.tcl   row decoder and wordline drivers, pitch-matched to the rows
# ----------------------------------------------------------------------------

namespace eval row {
    variable entries {XDN XDP XAN XAP XPN XPP XH XC}
}

# ----------------------------------------------------------------------------
# Size check
# ----------------------------------------------------------------------------

proc row::check {sizes} {
    variable entries
    params::devices row $sizes $entries [dict keys $mos::layers]
    return $sizes
}

# ----------------------------------------------------------------------------
# Geometry of a group of four rows
# ----------------------------------------------------------------------------

# The cells are drawn with the rows running along y: x across the rows
# becomes y once a cell is turned by 90 degrees beside the array. A group
# is a tap strap and four rows, the first and third mirrored, so that the
# wordline rails of rows 0 and 1, and of rows 2 and 3, lie next to each
# other. Returns the pitch, each row's centre and each wordline's x.
proc row::geometry {cellPlan strapHeight} {
    set height [dict get $cellPlan height]
    set rail 0.24
    set centres {}
    set lines {}
    for {set r 0} {$r < 4} {incr r} {
        set bottom [expr {$strapHeight + $r * $height}]
        lappend centres [geometry::snap [expr {$bottom + $height / 2.0}]]
        if {$r % 2 == 0} {
            lappend lines [geometry::snap [expr {$bottom + $height - $rail}]]
        } else {
            lappend lines [geometry::snap [expr {$bottom + $rail}]]
        }
    }
    dict create pitch [geometry::snap [expr {$strapHeight + 4 * $height}]] \
        centres $centres wordlines $lines vss 0.850 vdd 0.450
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Strips centred at the given x, moved in where they would cross the edge of
# the cell
proc row::centred {items pitch} {
    set moved {}
    foreach {strip centre} $items {
        set half [expr {[dict get [mos::stripPlan $strip] width] / 2.0}]
        set least [expr {$column::edge + $half}]
        set most [expr {$pitch - $column::edge - $half}]
        lappend moved $strip [expr {min(max($centre, $least), $most)}]
    }
    column::centred $moved
}

# Spines of a row cell: the fixed ones, every other net at the free slot
# nearest its contacts
proc row::cell {name sizes geometry nBands pBands fixed through ports} {
    set pitch [dict get $geometry pitch]
    set bands [concat $nBands $pBands]
    set lines [dict create VDD [list 0 $pitch] VSS [list 0 $pitch] VVDD [list 0 $pitch]]
    lassign [column::spines $bands $fixed [dict values $fixed] $pitch $lines] spineX extend
    column::draw $name [dict create width $pitch n $nBands p $pBands \
        spineX $spineX extend $extend through $through ports $ports]
}

# Four wordline drivers, each centred on its row, the pull-ups on VVDD, and
# the gate capacitance on VVDD under them
proc row::driver {name sizes geometry} {
    set n {}
    set p {}
    set fixed [dict create VSS [dict get $geometry vss]]
    foreach r {0 1 2 3} centre [dict get $geometry centres] line [dict get $geometry wordlines] {
        lappend n [column::fingers $sizes XDN WLB$r WL$r VSS] $centre
        lappend p [column::strip $sizes XDP [list WLB$r] [list WL$r VVDD]] $centre
        dict set fixed WLB$r $centre
        dict set fixed WL$r $line
    }
    set pitch [dict get $geometry pitch]
    set decap [column::row $column::edge [list [column::fingers $sizes XC VVDD VSS VSS]]]
    row::cell $name $sizes $geometry [list $decap [row::centred $n $pitch]] [list [row::centred $p $pitch]] $fixed \
        {WLB0 WLB1 WLB2 WLB3 WL0 WL1 WL2 WL3} \
        {WLB0 WLB1 WLB2 WLB3 WL0 WL1 WL2 WL3 VVDD VDD VSS}
}

# Four NAND3s, rows 0 and 2 in the first band of each kind and rows 1 and 3
# in the second, so that the strips of neighbouring rows do not collide.
# WLEN is the top device of each nfet stack.
proc row::nand {name sizes geometry} {
    set nBands {}
    set pBands {}
    set fixed [dict create VSS [dict get $geometry vss] VDD [dict get $geometry vdd]]
    set centres [dict get $geometry centres]
    foreach rows {{0 2} {1 3}} {
        set n {}
        set p {}
        foreach r $rows {
            set centre [lindex $centres $r]
            lappend n [column::strip $sizes XAN [list WLEN PB$r PA] [list WLB$r M${r}A M${r}B VSS]] $centre
            lappend p [column::strip $sizes XAP [list WLEN PB$r PA] [list WLB$r VDD WLB$r VDD]] $centre
            dict set fixed WLB$r $centre
        }
        lappend nBands [row::centred $n [dict get $geometry pitch]]
        lappend pBands [row::centred $p [dict get $geometry pitch]]
    }
    row::cell $name $sizes $geometry $nBands $pBands $fixed \
        {WLB0 WLB1 WLB2 WLB3 PA PB0 PB1 PB2 PB3 WLEN} \
        {PA PB0 PB1 PB2 PB3 WLEN WLB0 WLB1 WLB2 WLB3 VDD VSS}
}

# Header of VVDD, its fingers side by side on one strip
proc row::header {name sizes geometry} {
    set pitch [dict get $geometry pitch]
    set strip [column::fingers $sizes XH CEB VVDD VDD]
    set band [column::centred [list $strip [expr {$pitch / 2.0}]]]
    row::cell $name $sizes $geometry {} [list $band] [dict create VDD [dict get $geometry vdd]] {} \
        {CEB VVDD VDD}
}

# 2-to-4 predecoder: both inputs inverted, then a NAND2 and an inverter for
# each line
proc row::predecoder {name sizes geometry} {
    set nBands [list \
        [column::row $column::edge [list \
            [column::strip $sizes XPN {A0 A1} {A0B VSS A1B}] \
            [column::strip $sizes XPN {A0B A1B} {G0 H0 VSS}] \
            [column::strip $sizes XPN {A1B A0} {VSS H1 G1}] \
            [column::strip $sizes XPN {G0 G1} {P0 VSS P1}]]] \
        [column::row $column::edge [list \
            [column::strip $sizes XPN {A0B A1} {G2 H2 VSS}] \
            [column::strip $sizes XPN {A1 A0} {VSS H3 G3}] \
            [column::strip $sizes XPN {G2 G3} {P2 VSS P3}]]]]
    set pBands [list \
        [column::row $column::edge [list \
            [column::strip $sizes XPP {A0 A1} {A0B VVDD A1B}] \
            [column::strip $sizes XPP {A0B A1B} {G0 VVDD G0}] \
            [column::strip $sizes XPP {A0 A1B} {G1 VVDD G1}] \
            [column::strip $sizes XPP {G0 G1} {P0 VVDD P1}]]] \
        [column::row $column::edge [list \
            [column::strip $sizes XPP {A0B A1} {G2 VVDD G2}] \
            [column::strip $sizes XPP {A0 A1} {G3 VVDD G3}] \
            [column::strip $sizes XPP {G2 G3} {P2 VVDD P3}]]]]
    row::cell $name $sizes $geometry $nBands $pBands \
        [dict create VSS [dict get $geometry vss] VDD [dict get $geometry vdd]] {A0 A1 P0 P1 P2 P3 VVDD} \
        {A0 A1 P0 P1 P2 P3 VVDD VDD VSS}
}

# ----------------------------------------------------------------------------
# Sixteen rows
# ----------------------------------------------------------------------------

# The four groups side by side, drivers below their NANDs, the header and
# both predecoders beyond the last group, and a channel of the predecoded
# lines and WLEN over the NANDs and predecoders. `cells` gives the dict
# that drew each of row_driver, row_nand, wordline_header and predecoder.
proc row::periphery {name geometry cells} {
    set gap 0.6
    set pitch [dict get $geometry pitch]
    set half [expr {$mos::rule(spine_width) / 2.0}]
    set via $mos::rule(via1)
    set reach [expr {$via / 2.0 + $mos::rule(via_overhang)}]
    foreach part {row_driver row_nand wordline_header predecoder} {
        set info($part) [dict get $cells $part]
    }
    set nandY [expr {[dict get $info(row_driver) height] + $gap}]
    set end [expr {4 * $pitch}]
    set top [expr {$nandY + max([dict get $info(row_nand) height], [dict get $info(predecoder) height])}]
    set channel [expr {$top + $gap + $mos::rule(track_width) / 2.0}]
    set lines {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN}

    # The cells beyond the groups keep 1.3 um from their neighbours, the
    # spacing of two wells
    set side [expr {$end + 1.3}]
    set far [expr {$side + $pitch + 1.3}]
    set right [expr {$far + $pitch}]

    geometry::fresh $name
    for {set group 0} {$group < 4} {incr group} {
        set x [expr {$group * $pitch}]
        geometry::place row_driver xdriver$group $x 0 $pitch [dict get $info(row_driver) height]
        geometry::place row_nand xnand$group $x $nandY $pitch [dict get $info(row_nand) height]
    }
    geometry::place wordline_header xheader $side 0 $pitch [dict get $info(wordline_header) height]
    geometry::place predecoder xpa $side $nandY $pitch [dict get $info(predecoder) height]
    geometry::place predecoder xpb $far $nandY $pitch [dict get $info(predecoder) height]

    # Channel lines over the whole width
    foreach net $lines {
        set level($net) [geometry::snap [expr {$channel + [lsearch $lines $net] * $mos::rule(track_pitch)}]]
        geometry::rect metal1 0 [expr {$level($net) - $half}] $right [expr {$level($net) + $half}]
        geometry::label $net metal1 0.1 $level($net) [expr {$net eq "WLEN"}]
    }

    # A spine of a cell placed at x0, y0, carried up to a channel line
    proc up {info net x0 y0 line} {
        upvar level level half half reach reach via via
        set x [expr {$x0 + [dict get $info spineX $net]}]
        set low [expr {$y0 + [lindex [dict get $info spans $net] 1]}]
        geometry::rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$level($line) + $reach}]
        geometry::contact via1 $x $level($line) $via
    }

    # Groups: drivers joined to their NANDs, NANDs to the channel
    for {set group 0} {$group < 4} {incr group} {
        set x0 [expr {$group * $pitch}]
        foreach r {0 1 2 3} {
            set x [expr {$x0 + [dict get $info(row_driver) spineX WLB$r]}]
            set low [expr {[lindex [dict get $info(row_driver) spans WLB$r] 1]}]
            set high [expr {$nandY + [lindex [dict get $info(row_nand) spans WLB$r] 0]}]
            geometry::rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
            up $info(row_nand) PB$r $x0 $nandY PB$r
        }
        up $info(row_nand) PA $x0 $nandY PA$group
        up $info(row_nand) WLEN $x0 $nandY WLEN
    }

    # Predecoders: A[5:4] onto PA, A[3:2] onto PB
    foreach {instance x0 prefix first second} [list xpa $side PA A4 A5 xpb $far PB A2 A3] {
        foreach k {0 1 2 3} {
            up $info(predecoder) P$k $x0 $nandY $prefix$k
        }
        foreach {pin port} [list A0 $first A1 $second] {
            lassign [dict get $info(predecoder) spans $pin] low high
            geometry::label $port metal2 [expr {$x0 + [dict get $info(predecoder) spineX $pin]}] \
                [geometry::snap [expr {$nandY + ($low + $high) / 2.0}]] 1
        }
    }

    # VVDD: the drivers' line and both predecoders down to the header's
    set headerLevel [lindex [dict get $info(wordline_header) levels VVDD] 0]
    set driverLevel [lindex [dict get $info(row_driver) levels VVDD] 0]
    set joinX [geometry::snap [expr {$side + 2.0}]]
    geometry::rect metal1 [expr {$end - 0.1}] [expr {$driverLevel - $half}] [expr {$joinX + $reach}] [expr {$driverLevel + $half}]
    geometry::rect metal2 [expr {$joinX - $half}] [expr {$headerLevel - $reach}] [expr {$joinX + $half}] [expr {$driverLevel + $reach}]
    geometry::contact via1 $joinX $headerLevel $via
    geometry::contact via1 $joinX $driverLevel $via
    foreach x0 [list $side $far] {
        set x [expr {$x0 + [dict get $info(predecoder) spineX VVDD]}]
        set low [expr {$nandY + [lindex [dict get $info(predecoder) spans VVDD] 0]}]
        geometry::rect metal2 [expr {$x - $half}] [expr {$headerLevel - $reach}] [expr {$x + $half}] $low
        geometry::rect metal1 [expr {$side + $pitch - 0.2}] [expr {$headerLevel - $half}] [expr {$x + $reach}] [expr {$headerLevel + $half}]
        geometry::contact via1 $x $headerLevel $via
    }

    # Supplies: the bars of the two rows of cells joined at each end
    set vddX [dict get $geometry vdd]
    set vssX [dict get $geometry vss]
    set driverVdd [dict get $info(row_driver) vdd]
    set driverVss [dict get $info(row_driver) vss]
    set nandVdd [expr {$nandY + [dict get $info(row_nand) vdd]}]
    set nandVss [expr {$nandY + [dict get $info(row_nand) vss]}]
    geometry::rect metal2 [expr {$vddX - $half}] [expr {$driverVdd - $reach}] [expr {$vddX + $half}] [expr {$nandVdd + $reach}]
    geometry::contact via1 $vddX $driverVdd $via
    geometry::contact via1 $vddX $nandVdd $via
    geometry::rect metal2 [expr {$vssX - $half}] [expr {$driverVss - $reach}] [expr {$vssX + $half}] [expr {$nandVss + $reach}]
    geometry::contact via1 $vssX $driverVss $via
    geometry::contact via1 $vssX $nandVss $via
    set x [expr {$side + $vddX}]
    set predecoderVdd [expr {$nandY + [dict get $info(predecoder) vdd]}]
    geometry::rect metal1 [expr {$end - 0.1}] [expr {$driverVdd - $half}] [expr {$x + $reach}] [expr {$driverVdd + $half}]
    geometry::rect metal2 [expr {$x - $half}] [expr {[dict get $info(wordline_header) vdd] - $reach}] [expr {$x + $half}] [expr {$predecoderVdd + $reach}]
    foreach bar [list [dict get $info(wordline_header) vdd] $driverVdd $predecoderVdd] {
        geometry::contact via1 $x $bar $via
    }

    # Bars carried over the gaps: the substrate bar from the last NANDs to
    # both predecoders, and the well bar between the predecoders
    set bar $column::bar(metal)
    set predecoderVss [expr {$nandY + [dict get $info(predecoder) vss]}]
    foreach {height x1 x2} [list $predecoderVss [expr {$end - 0.1}] [expr {$far + 0.1}] \
                                 $predecoderVdd [expr {$side + $pitch - 0.1}] [expr {$far + 0.1}]] {
        geometry::rect metal1 $x1 [expr {$height - $bar / 2.0}] $x2 [expr {$height + $bar / 2.0}]
    }

    # Ports: wordlines at the drivers' lower edge, the header's CEB
    for {set group 0} {$group < 4} {incr group} {
        foreach r {0 1 2 3} {
            set x [expr {$group * $pitch + [dict get $info(row_driver) spineX WL$r]}]
            geometry::label WL[expr {4 * $group + $r}] metal2 $x 0.3 1
        }
    }
    foreach {net layer x y} [dict get $info(wordline_header) labels] {
        if {$net eq "CEB"} {
            geometry::label CEB $layer [expr {$side + $x}] $y 1
        }
    }
    geometry::label VDD metal2 $vddX [geometry::snap [expr {($driverVdd + $nandVdd) / 2.0}]] 1
    geometry::label VSS metal2 $vssX [geometry::snap [expr {($driverVss + $nandVss) / 2.0}]] 1
    geometry::boundary $right [expr {$channel + 8 * $mos::rule(track_pitch) + $mos::rule(track_width) / 2.0}]
}
