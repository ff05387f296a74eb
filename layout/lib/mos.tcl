# ----------------------------------------------------------------------------
# mos.tcl   transistor bands, tracks and spines for Magic generators
# ----------------------------------------------------------------------------
# A band is a row of diffusion strips side by side. Each strip is a string of
# gates sharing diffusion, so that fingers of one device, or of two devices
# that share a net, need no wiring between them. Diffusion regions are
# strapped in local interconnect down to metal 1 tracks below the band, and
# gates up to tracks above it. Each net's tracks are joined by a vertical
# metal 2 spine at the net's own x, which may pass over the strips.

namespace eval mos {
    variable rule
    array set rule {
        contact         0.17
        contact_space   0.17
        contact_gate    0.055
        diff_enclosure  0.06
        poly_end        0.13
        poly_space      0.21
        pad_x           0.08
        pad_y           0.05
        pcon_ndiff      0.19
        pcon_pdiff      0.235
        li_enclosure    0.08
        li_space        0.17
        m1_end          0.06
        track_width     0.26
        track_pitch     0.40
        track_space     0.14
        track_least     0.34
        spine_width     0.26
        spine_pitch     0.40
        via1            0.26
        via_overhang    0.06
        grid            0.005
    }

    # Magic layer of the gate, diffusion and contact for each device model
    variable layers {
        nfet_01v8      {gate nmos     diff ndiff contact ndc well {}}
        nfet_01v8_lvt  {gate nmoslvt  diff ndiff contact ndc well {}}
        pfet_01v8      {gate pmos     diff pdiff contact pdc well nwell}
        pfet_01v8_lvt  {gate pmoslvt  diff pdiff contact pdc well nwell}
    }
}

proc mos::ongrid {value} {
    variable rule
    geometry::snap [expr {ceil($value / $rule(grid) - 1e-6) * $rule(grid)}]
}

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

# A strip is a dict: model, w, gates {{net l} ...}, regions {net ...}. Its
# plan gives the x of every gate and region centre from the strip's left
# diffusion edge, and the strip's width. Regions widen where two gate pads
# would otherwise come closer than the poly spacing.
proc mos::stripPlan {strip} {
    variable rule
    variable layers
    set model [dict get $strip model]
    if {![dict exists $layers $model]} {
        error "mos: no layers for device model '$model'"
    }
    set gates [dict get $strip gates]
    set regions [dict get $strip regions]
    if {[llength $regions] != [llength $gates] + 1} {
        error "mos: a strip of [llength $gates] gates needs [expr {[llength $gates] + 1}] regions, not [llength $regions]"
    }
    set w [dict get $strip w]
    if {$w < 0.42 - 1e-9} {
        error "mos: strip width $w is under 0.42"
    }

    set pad [expr {$rule(contact) + 2 * $rule(pad_x)}]
    set inner [expr {2 * $rule(contact_gate) + $rule(contact)}]
    set end [expr {$rule(diff_enclosure) + $rule(contact) + $rule(contact_gate)}]
    set x $end
    set gateX {}
    set regionX [list [expr {$rule(diff_enclosure) + $rule(contact) / 2.0}]]
    set previous {}
    foreach gate $gates {
        lassign $gate net length
        if {$length < 0.15 - 1e-9} {
            error "mos: gate length $length is under 0.15"
        }
        if {$previous ne {}} {
            # Region between two gates
            set least [expr {$rule(poly_space) + $pad - ($previous + $length) / 2.0}]
            set width [mos::ongrid [expr {max($inner, $least)}]]
            lappend regionX [expr {$x + $width / 2.0}]
            set x [expr {$x + $width}]
        }
        lappend gateX [expr {$x + $length / 2.0}]
        set x [expr {$x + $length}]
        set previous $length
    }
    lappend regionX [expr {$x + $rule(contact_gate) + $rule(contact) / 2.0}]
    set width [expr {$x + $end}]
    dict create gateX $gateX regionX $regionX width $width
}

# Contact centres of a region, from the strip's lower diffusion edge
proc mos::contactRows {w} {
    variable rule
    set usable [expr {$w - 2 * $rule(diff_enclosure)}]
    set count [expr {max(1, int(($usable + $rule(contact_space)) / ($rule(contact) + $rule(contact_space)) + 1e-6))}]
    set span [expr {$count * $rule(contact) + ($count - 1) * $rule(contact_space)}]
    set first [expr {($w - $span) / 2.0 + $rule(contact) / 2.0}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [mos::ongrid [expr {$first + $i * ($rule(contact) + $rule(contact_space))}]]
    }
    return $rows
}

# Height of a strip's gate pads above its lower diffusion edge. The pad
# keeps the poly contact's distance from the diffusion, and its strap keeps
# the spacing of local interconnect from the strap over the top contacts.
proc mos::padCentre {strip} {
    variable rule
    set w [dict get $strip w]
    set pcon [expr {[string match pfet* [dict get $strip model]] ? $rule(pcon_pdiff) : $rule(pcon_ndiff)}]
    set topRow [lindex [mos::contactRows $w] end]
    set clear [expr {$topRow + $rule(contact) + 2 * $rule(li_enclosure) + $rule(li_space)}]
    mos::ongrid [expr {max($w + $pcon + $rule(contact) / 2.0, $clear)}]
}

# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

# Left edges of strips placed about a vertical axis at x = centre: an
# optional strip centred on it, then pairs going outwards, the left one of
# each pair ending `gap` short of the one inside it and the right one
# starting `gap` after. Returns {strip x ...} for bandPlan.
proc mos::mirrored {centre middle pairs {gap 0.5}} {
    set placed {}
    set left $centre
    set right $centre
    if {$middle ne ""} {
        set width [dict get [mos::stripPlan $middle] width]
        set left [mos::ongrid [expr {$centre - $width / 2.0}]]
        set right [expr {$left + $width}]
        lappend placed $middle $left
    } else {
        set left [expr {$centre + $gap / 2.0}]
        set right [expr {$centre - $gap / 2.0}]
    }
    foreach {outLeft outRight} $pairs {
        set widthLeft [dict get [mos::stripPlan $outLeft] width]
        set left [mos::ongrid [expr {$left - $gap - $widthLeft}]]
        lappend placed $outLeft $left
        set right [mos::ongrid [expr {$right + $gap}]]
        lappend placed $outRight $right
        set right [expr {$right + [dict get [mos::stripPlan $outRight] width]}]
    }
    return $placed
}

# Rows of a band side. Each net's track spans its contacts and its spine.
# A net and its mirror image (`mirror` maps each to the other) that do not
# overlap are packed as one unit, so that both sit in one row, and a net
# without one is extended to span symmetrically about x = 0. Units that do
# not overlap share a row.
# Options: `extend` ({net {x1 x2}}) stretches a net's tracks over a span,
# for lines that run through a row of cells, and such a net needs no spine;
# `symmetric 0` keeps unpaired nets to their own span, for cells that are not
# drawn about x = 0; `lead` gives nets that take the first rows, one each
# and in order, with "-" for a row kept empty.
# Returns {net row x1 x2 ...}.
proc mos::packTracks {points spineX {mirror {}} {options {}}} {
    variable rule
    set reach [expr {$rule(contact) / 2.0 + $rule(m1_end)}]
    set viaReach [expr {$rule(via1) / 2.0 + $rule(via_overhang)}]
    set extend [expr {[dict exists $options extend] ? [dict get $options extend] : {}}]
    set symmetric [expr {[dict exists $options symmetric] ? [dict get $options symmetric] : 1}]
    set span [dict create]
    dict for {net xs} $points {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        if {[dict exists $spineX $net]} {
            set spine [dict get $spineX $net]
            set x1 [expr {min($x1, $spine - $viaReach)}]
            set x2 [expr {max($x2, $spine + $viaReach)}]
        } elseif {![dict exists $extend $net]} {
            error "mos: net $net has no spine"
        }
        if {[dict exists $extend $net]} {
            lassign [dict get $extend $net] a b
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $b)}]
        }
        if {$symmetric && (![dict exists $mirror $net] || ![dict exists $points [dict get $mirror $net]])} {
            set x1 [expr {min($x1, -$x2)}]
            set x2 [expr {-$x1}]
        }

        # A track over one contact alone is under the metal 1 area rule
        set short [expr {$rule(track_least) - ($x2 - $x1)}]
        if {$short > 0} {
            set x1 [expr {$x1 - $short / 2.0}]
            set x2 [expr {$x2 + $short / 2.0}]
        }
        dict set span $net [list [mos::ongrid $x1] [mos::ongrid $x2]]
    }

    # Units, each a list of nets, ordered by their leftmost edge
    set units {}
    dict for {net edges} $span {
        set paired 0
        if {[dict exists $mirror $net] && [dict exists $span [dict get $mirror $net]]} {
            set other [dict get $mirror $net]
            lassign $edges a b
            lassign [dict get $span $other] c d
            set paired [expr {$c >= $b + $rule(track_space) - 1e-9 || $a >= $d + $rule(track_space) - 1e-9}]
        }
        if {$paired} {
            if {$a > $c} {
                continue
            }
            lappend units [list $a [list $net $other]]
        } else {
            lappend units [list [lindex $edges 0] [list $net]]
        }
    }

    # Leading rows, one net each in the given order, "-" for a row left
    # empty between two of them
    set rows {}
    set occupied {}
    set lead [expr {[dict exists $options lead] ? [dict get $options lead] : {}}]
    foreach net $lead {
        if {$net eq "-"} {
            lappend occupied [list [list -1e9 1e9]]
        } elseif {[dict exists $span $net]} {
            lassign [dict get $span $net] x1 x2
            lappend occupied [list [list $x1 $x2]]
            lappend rows $net [expr {[llength $occupied] - 1}] $x1 $x2
        } else {
            lappend occupied {}
        }
    }
    foreach unit [lsort -real -index 0 $units] {
        if {[lsearch -exact $lead [lindex $unit 1 0]] >= 0} {
            continue
        }
        set nets [lindex $unit 1]
        set row 0
        while 1 {
            set free 1
            if {$row < [llength $occupied]} {
                foreach taken [lindex $occupied $row] {
                    lassign $taken a b
                    foreach net $nets {
                        lassign [dict get $span $net] x1 x2
                        if {$x1 < $b + $rule(track_space) - 1e-9 && $a < $x2 + $rule(track_space) - 1e-9} {
                            set free 0
                        }
                    }
                }
            }
            if {$free} {
                break
            }
            incr row
        }
        while {[llength $occupied] <= $row} {
            lappend occupied {}
        }
        foreach net $nets {
            lassign [dict get $span $net] x1 x2
            lset occupied $row [concat [lindex $occupied $row] [list [list $x1 $x2]]]
            lappend rows $net $row $x1 $x2
        }
    }
    return $rows
}

# Plans a band of strips, given as {strip x ...}, with its lowest track at
# y. Returns a dict with the tracks ({side net y x1 x2} ...), the placed
# strips, the diffusion bottom, and the band's extent.
proc mos::bandPlan {placedStrips y spineX {mirror {}} {options {}}} {
    variable rule
    set placed {}
    set padTop 0
    set below [dict create]
    set above [dict create]
    set x1 1e9
    set x2 -1e9
    foreach {strip x} $placedStrips {
        set plan [mos::stripPlan $strip]
        lappend placed [dict create strip $strip plan $plan x $x]
        foreach net [dict get $strip regions] rx [dict get $plan regionX] {
            dict lappend below $net [expr {$x + $rx}]
        }
        foreach gate [dict get $strip gates] gx [dict get $plan gateX] {
            dict lappend above [lindex $gate 0] [expr {$x + $gx}]
        }
        set padTop [expr {max($padTop, [mos::padCentre $strip] + $rule(contact) / 2.0 + $rule(pad_y))}]
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x + [dict get $plan width])}]
    }

    # Rows below, row 0 nearest the diffusion, then the strips, then the
    # gate rows above the highest pad
    set belowRows [mos::packTracks $below $spineX $mirror $options]
    set aboveRows [mos::packTracks $above $spineX $mirror $options]
    set count 0
    foreach {net row a b} $belowRows {
        set count [expr {max($count, $row + 1)}]
    }
    set first [expr {$y + $rule(track_width) / 2.0 + ($count - 1) * $rule(track_pitch)}]
    set tracks {}
    foreach {net row a b} $belowRows {
        lappend tracks [list below $net [mos::ongrid [expr {$first - $row * $rule(track_pitch)}]] $a $b]
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $b)}]
    }
    set bottom [mos::ongrid [expr {$first + $rule(track_width) / 2.0 + $rule(poly_end) + 0.2}]]
    set level [expr {$bottom + $padTop + $rule(li_space) + $rule(track_width) / 2.0}]
    set top $level
    foreach {net row a b} $aboveRows {
        set ry [mos::ongrid [expr {$level + $row * $rule(track_pitch)}]]
        lappend tracks [list above $net $ry $a $b]
        set top [expr {max($top, $ry)}]
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $b)}]
    }
    set height [expr {$top + $rule(track_width) / 2.0 - $y}]
    dict create tracks $tracks placed $placed bottom $bottom y $y \
        height $height x1 $x1 x2 $x2
}

# Track level of a net on one side of a band
proc mos::trackY {band side net} {
    foreach track [dict get $band tracks] {
        lassign $track where name level
        if {$where eq $side && $name eq $net} {
            return $level
        }
    }
    error "mos: no $side track for $net"
}

# Draws a planned band
proc mos::drawBand {band} {
    variable rule
    variable layers
    set half [expr {$rule(contact) / 2.0}]
    set bottom [dict get $band bottom]

    foreach item [dict get $band placed] {
        set strip [dict get $item strip]
        set plan [dict get $item plan]
        set x0 [dict get $item x]
        set w [dict get $strip w]
        set kind [dict get $layers [dict get $strip model]]
        set top [expr {$bottom + $w}]

        # Diffusion, then gates over it
        geometry::rect [dict get $kind diff] $x0 $bottom [expr {$x0 + [dict get $plan width]}] $top
        set padY [expr {$bottom + [mos::padCentre $strip]}]
        foreach gate [dict get $strip gates] gx [dict get $plan gateX] {
            lassign $gate net length
            set gx [expr {$x0 + $gx}]
            set left [expr {$gx - $length / 2.0}]
            set right [expr {$gx + $length / 2.0}]
            geometry::rect poly $left [expr {$bottom - $rule(poly_end)}] $right $padY
            geometry::rect [dict get $kind gate] $left $bottom $right $top
            geometry::rect poly [expr {$gx - $half - $rule(pad_x)}] [expr {$padY - $half - $rule(pad_y)}] \
                [expr {$gx + $half + $rule(pad_x)}] [expr {$padY + $half + $rule(pad_y)}]

            # Gate strap up to its track
            set level [mos::trackY $band above $net]
            geometry::rect li [expr {$gx - $half}] [expr {$padY - $half - $rule(li_enclosure)}] \
                [expr {$gx + $half}] [expr {$level + $half}]
            geometry::contact pc $gx $padY
            geometry::contact mcon $gx $level
        }

        # Regions: contacts, local interconnect down to the track
        set rows [mos::contactRows $w]
        foreach net [dict get $strip regions] rx [dict get $plan regionX] {
            set rx [expr {$x0 + $rx}]
            set level [mos::trackY $band below $net]
            set highest [expr {$bottom + [lindex $rows end] + $half + $rule(li_enclosure)}]
            geometry::rect li [expr {$rx - $half}] [expr {$level - $half}] [expr {$rx + $half}] $highest
            foreach row $rows {
                geometry::contact [dict get $kind contact] $rx [expr {$bottom + $row}]
            }
            geometry::contact mcon $rx $level
        }
    }

    # Tracks, each over its own span
    foreach track [dict get $band tracks] {
        lassign $track side net level x1 x2
        geometry::rect metal1 $x1 [expr {$level - $rule(track_width) / 2.0}] \
            $x2 [expr {$level + $rule(track_width) / 2.0}]
    }
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

# Metal 2 spine of each net at its x, through every track of that net in the
# given bands, with a via at each. `reach` gives {net {level ...}} that a
# spine must also span (ports, rings). Returns {net {lowest highest}}.
proc mos::drawSpines {bands spineX {reach {}}} {
    variable rule
    set spans [dict create]
    dict for {net x} $spineX {
        set levels {}
        foreach band $bands {
            foreach track [dict get $band tracks] {
                lassign $track side name level
                if {$name eq $net} {
                    lappend levels $level
                    geometry::contact via1 $x $level $rule(via1)
                }
            }
        }
        if {[dict exists $reach $net]} {
            lappend levels {*}[dict get $reach $net]
        }
        if {[llength $levels] == 0} {
            error "mos: net $net has no track and no reach"
        }
        set levels [lsort -real $levels]
        set half [expr {$rule(spine_width) / 2.0}]
        set overhang [expr {$half + $rule(via_overhang)}]
        geometry::rect metal2 [expr {$x - $half}] [expr {[lindex $levels 0] - $overhang}] \
            [expr {$x + $half}] [expr {[lindex $levels end] + $overhang}]
        dict set spans $net [list [lindex $levels 0] [lindex $levels end]]
    }
    return $spans
}

# ----------------------------------------------------------------------------
# Bridges
# ----------------------------------------------------------------------------

# A band of tracks only, from y up: each entry of `rows` is a list of nets
# whose tracks share that row, each track spanning the spines of its nets.
# A net joins the spines of the names given for it in `joins` ({net {spine
# ...}}), and a net with no entry there spans symmetrically to its spine.
proc mos::bridgePlan {rows y spineX joins} {
    variable rule
    set viaReach [expr {$rule(via1) / 2.0 + $rule(via_overhang)}]
    set tracks {}
    set level [expr {$y + $rule(track_width) / 2.0}]
    set x1 1e9
    set x2 -1e9
    foreach row $rows {
        foreach net $row {
            if {[dict exists $joins $net]} {
                set names [dict get $joins $net]
                set xs {}
                foreach name $names {
                    lappend xs [dict get $spineX $name]
                }
            } else {
                set names [list $net]
                set spine [dict get $spineX $net]
                set xs [list $spine [expr {-$spine}]]
            }
            set a [mos::ongrid [expr {[tcl::mathfunc::min {*}$xs] - $viaReach}]]
            set b [mos::ongrid [expr {[tcl::mathfunc::max {*}$xs] + $viaReach}]]

            # One entry for each spine joined, so that each gets its via
            foreach name $names {
                lappend tracks [list bridge $name [mos::ongrid $level] $a $b]
            }
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $b)}]
        }
        set level [expr {$level + $rule(track_pitch)}]
    }
    set height [expr {$level - $rule(track_pitch) + $rule(track_width) / 2.0 - $y}]
    dict create tracks $tracks placed {} bottom $y y $y height $height x1 $x1 x2 $x2
}
