# ----------------------------------------------------------------------------
# guard_ring.tcl   tap ring around a block, for Magic generators
# ----------------------------------------------------------------------------

namespace eval guard_ring {
    variable rule
    array set rule {
        least_spacing   0.27
        tap_width       0.41
        contact         0.17
        contact_pitch   0.51
        mcon_pitch      0.51
        li_width        0.17
        metal_width     0.26
        well_enclosure  0.18
    }

    # Tap layer, its contact and the well that goes with each kind
    variable kinds {
        p  {tap psd contact psc well {}}
        n  {tap nsd contact nsc well nwell}
    }
}

# Refuses a kind or spacing that the ring cannot be drawn with
proc guard_ring::check {kind spacing} {
    variable rule
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "guard_ring: kind '$kind' is neither p (substrate tap) nor n (well tap)"
    }
    if {![string is double -strict $spacing]} {
        error "guard_ring: spacing '$spacing' is not a number"
    }
    if {$spacing < $rule(least_spacing) - 1e-9} {
        error "guard_ring: spacing $spacing is under the tap-to-diffusion rule of $rule(least_spacing) um"
    }
}

# Outer box of a ring around the box {x1 y1 x2 y2} at the given spacing,
# well included
proc guard_ring::outline {kind box spacing} {
    variable rule
    guard_ring::check $kind $spacing
    lassign $box x1 y1 x2 y2
    set reach [expr {$spacing + $rule(tap_width)}]
    if {$kind eq "n"} {
        set reach [expr {$reach + $rule(well_enclosure)}]
    }
    list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]
}

# Centre line of a ring around the box {x1 y1 x2 y2}, as {x1 y1 x2 y2}
proc guard_ring::centre {box spacing} {
    variable rule
    lassign $box x1 y1 x2 y2
    set reach [expr {$spacing + $rule(tap_width) / 2.0}]
    list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]
}

# Centres of contacts along a side from a to b, clear of the corner squares
proc guard_ring::positions {from to pitch} {
    set length [expr {$to - $from}]
    set count [expr {int($length / $pitch + 1e-6)}]
    if {$count < 1} {
        return {}
    }
    set first [expr {$from + ($length - ($count - 1) * $pitch) / 2.0}]
    set positions {}
    for {set i 0} {$i < $count} {incr i} {
        lappend positions [geometry::snap [expr {$first + $i * $pitch}]]
    }
    return $positions
}

# Draws a closed ring of tap, contacts, local interconnect and metal 1 in the
# edit cell, at the given spacing outside the box {x1 y1 x2 y2}. For kind n
# the well covers the ring and everything inside it. Returns the centre
# line of the ring as {x1 y1 x2 y2}.
proc guard_ring::draw {kind box spacing} {
    variable rule
    variable kinds
    guard_ring::check $kind $spacing
    set layers [dict get $kinds $kind]
    set half [expr {$rule(tap_width) / 2.0}]
    set centre [guard_ring::centre $box $spacing]
    lassign $centre cx1 cy1 cx2 cy2

    # Well first, so that the tap is painted over it
    if {[dict get $layers well] ne ""} {
        lassign [guard_ring::outline $kind $box $spacing] wx1 wy1 wx2 wy2
        geometry::rect [dict get $layers well] $wx1 $wy1 $wx2 $wy2
    }

    # Four sides of each layer, each side running over the corner squares
    foreach {layer width} [list [dict get $layers tap] $rule(tap_width) \
                                li $rule(li_width) metal1 $rule(metal_width)] {
        set w [expr {$width / 2.0}]
        geometry::rect $layer [expr {$cx1 - $w}] [expr {$cy1 - $w}] [expr {$cx2 + $w}] [expr {$cy1 + $w}]
        geometry::rect $layer [expr {$cx1 - $w}] [expr {$cy2 - $w}] [expr {$cx2 + $w}] [expr {$cy2 + $w}]
        geometry::rect $layer [expr {$cx1 - $w}] [expr {$cy1 - $w}] [expr {$cx1 + $w}] [expr {$cy2 + $w}]
        geometry::rect $layer [expr {$cx2 - $w}] [expr {$cy1 - $w}] [expr {$cx2 + $w}] [expr {$cy2 + $w}]
    }

    # Contacts along each side, the corners left out
    set inset [expr {$half + $rule(contact)}]
    foreach {layer pitch} [list [dict get $layers contact] $rule(contact_pitch) mcon $rule(mcon_pitch)] {
        foreach x [guard_ring::positions [expr {$cx1 + $inset}] [expr {$cx2 - $inset}] $pitch] {
            geometry::contact $layer $x $cy1
            geometry::contact $layer $x $cy2
        }
        foreach y [guard_ring::positions [expr {$cy1 + $inset}] [expr {$cy2 - $inset}] $pitch] {
            geometry::contact $layer $cx1 $y
            geometry::contact $layer $cx2 $y
        }
    }
    return $centre
}

# A new cell holding one instance of `cell` at its origin. Returns the
# instance's bounding box in um.
proc guard_ring::enclose {name cell} {
    magic::load $cell -silent
    magic::select top cell
    set scale [lindex [magic::cif scale out] 0]
    set box {}
    foreach value [magic::box values] {
        lappend box [expr {$value * $scale}]
    }

    geometry::fresh $name
    magic::getcell $cell child 0 0 parent 0 0
    magic::identify core
    magic::select clear
    return $box
}

# A new cell holding one instance of `cell` and a ring of the given kind
# around its bounding box. Returns the instance's bounding box in um.
proc guard_ring::wrap {name cell kind spacing} {
    guard_ring::check $kind $spacing
    set box [guard_ring::enclose $name $cell]
    guard_ring::draw $kind $box $spacing
    return $box
}
