# ----------------------------------------------------------------------------
# row.tcl   row decoder and wordline drivers, pitch-matched to the rows
# ----------------------------------------------------------------------------

namespace eval row {
    variable entries {XDN XDP XAN XAP XPN XPP XH}
}

# ----------------------------------------------------------------------------
# Size check
# ----------------------------------------------------------------------------

proc row::check {sizes} {
    variable entries
    params::devices row $sizes $entries
    foreach entry $entries {
        set model [dict get $sizes $entry model]
        if {![dict exists $mos::layers $model]} {
            error "row: $entry model $model is not drawn here"
        }
    }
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

# Four wordline drivers, each centred on its row, the pull-ups on VVDD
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
    row::cell $name $sizes $geometry [list [row::centred $n $pitch]] [list [row::centred $p $pitch]] $fixed \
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
        [dict create VSS [dict get $geometry vss] VDD [dict get $geometry vdd]] {} \
        {A0 A1 P0 P1 P2 P3 VVDD VDD VSS}
}
