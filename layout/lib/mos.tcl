# ----------------------------------------------------------------------------
# mos.tcl   transistor bands, tracks and spines for Magic generators
# ----------------------------------------------------------------------------
# A band is a row of diffusion strips side by side. Each strip is a string of
# gates sharing diffusion, so that fingers of one device, or of two devices
# that share a net, need no wiring between them. Diffusion regions are
# strapped in local interconnect down to metal 1 tracks below the band, and
# gates up to tracks above it. Each net's tracks are joined by a vertical
# metal 2 spine in a channel to the right of the bands.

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
        mcon_space      0.19
        m1_enclosure    0.03
        track_width     0.26
        track_pitch     0.40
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

# Plans a band of strips at (x, y), the lower-left corner of its lowest
# track. Strips are placed left to right with the given gap. Returns a dict
# with the band's tracks ({net y} below and above), the x of each strip, the
# diffusion bottom, and the band's width and height.
proc mos::bandPlan {strips x y {gap 0.5}} {
    variable rule
    set below {}
    set above {}
    set left $x
    set placed {}
    set padTop 0
    foreach strip $strips {
        set plan [mos::stripPlan $strip]
        lappend placed [dict create strip $strip plan $plan x [mos::ongrid $left]]
        set left [expr {$left + [dict get $plan width] + $gap}]
        foreach net [dict get $strip regions] {
            if {$net ni $below} {lappend below $net}
        }
        foreach gate [dict get $strip gates] {
            set net [lindex $gate 0]
            if {$net ni $above} {lappend above $net}
        }
        set padTop [expr {max($padTop, [mos::padCentre $strip] + $rule(contact) / 2.0 + $rule(pad_y))}]
    }
    set width [expr {$left - $gap - $x}]

    # Tracks below, the last one nearest the diffusion, then the strips, then
    # the gate tracks above the highest pad
    set tracks {}
    set level [expr {$y + $rule(track_width) / 2.0}]
    foreach net [lreverse $below] {
        lappend tracks below $net [mos::ongrid $level]
        set level [expr {$level + $rule(track_pitch)}]
    }
    set bottom [mos::ongrid [expr {$level - $rule(track_pitch) + $rule(track_width) / 2.0 + $rule(poly_end) + 0.2}]]
    set level [expr {$bottom + $padTop + $rule(li_space) + $rule(track_width) / 2.0}]
    foreach net $above {
        lappend tracks above $net [mos::ongrid $level]
        set level [expr {$level + $rule(track_pitch)}]
    }
    set height [expr {$level - $rule(track_pitch) + $rule(track_width) / 2.0 - $y}]
    dict create tracks $tracks placed $placed bottom $bottom x $x y $y \
        width $width height $height
}

# Track level of a net on one side of a band
proc mos::trackY {band side net} {
    foreach {where name level} [dict get $band tracks] {
        if {$where eq $side && $name eq $net} {
            return $level
        }
    }
    error "mos: no $side track for $net"
}

# Draws a planned band. Tracks run from the band's left edge to `right`.
proc mos::drawBand {band right} {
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
            set right_edge [expr {$gx + $length / 2.0}]
            geometry::rect poly $left [expr {$bottom - $rule(poly_end)}] $right_edge $padY
            geometry::rect [dict get $kind gate] $left $bottom $right_edge $top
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

    # Tracks
    set left [expr {[dict get $band x] - $rule(m1_enclosure) - $half}]
    foreach {side net level} [dict get $band tracks] {
        geometry::rect metal1 $left [expr {$level - $rule(track_width) / 2.0}] \
            $right [expr {$level + $rule(track_width) / 2.0}]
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
            foreach {side name level} [dict get $band tracks] {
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
