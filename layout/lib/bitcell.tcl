# ----------------------------------------------------------------------------
# bitcell.tcl   6T bitcell, its variants, tap strap and frames
# ----------------------------------------------------------------------------
# The cell is drawn with the wells in the middle and the nfets on both sides.
# Devices are mirror images about the vertical centre line, and only the two
# gate contacts of the cross-coupling sit at different heights, so that the
# Q and QB local-interconnect bands pass each other without crossing.
#
# Edges: BL contacts and the wordline sit at the bottom edge, VDD and VSS
# contacts at the top edge. Rows tile by mirroring in Y (shared BL or supply
# edge) and columns by mirroring in X.

namespace eval bitcell {
    # Rules of the kit used here (um)
    variable rule
    array set rule {
        diff_space      0.27
        poly_end        0.13
        poly_space      0.21
        poly_diff       0.075
        contact         0.17
        contact_gate    0.055
        diff_enclosure  0.06
        pcon_diff       0.19
        pcon_pdiff      0.235
        li_space        0.17
        well_diff       0.34
        well_enclosure  0.18
        m1_space        0.14
        m1_enclosure    0.06
        via1            0.26
        grid            0.005
    }

    # Sizes that the generator draws, least and greatest (um). A size outside
    # these, or off the grid, is refused rather than drawn.
    variable range {
        XPD  {w {0.42 1.30}  l {0.15 1.00}}
        XPG  {w {0.42 0.84}  l {0.15 1.00}}
        XPU  {w {0.42 0.84}  l {0.15 1.00}}
    }

    # Cells drawn from one plan: the bitcell, the replica column's active
    # and load cells, and the dummy row's cell
    variable variants {cell replica load dummy}
}

# ----------------------------------------------------------------------------
# Size check
# ----------------------------------------------------------------------------

# Refuses a size set that the generator cannot draw clean. Every device of
# both halves must be given, each inside its range and on the grid. XPG1 and
# XPG2 share one width, as do XPU1 and XPU2, because the mirrored halves keep
# one horizontal plan, and no access device may be wider than its pull-down.
proc bitcell::check {sizes} {
    variable range
    variable rule
    if {[catch {dict size $sizes}]} {
        error "bitcell: sizes are not a dictionary: '$sizes'"
    }
    foreach device [dict keys $sizes] {
        if {$device ni {XPD1 XPD2 XPG1 XPG2 XPU1 XPU2}} {
            error "bitcell: unknown device $device"
        }
    }
    foreach device {XPD1 XPD2 XPG1 XPG2 XPU1 XPU2} {
        if {![dict exists $sizes $device]} {
            error "bitcell: no size for $device"
        }
        set size [dict get $sizes $device]
        if {[catch {dict size $size}] || [lsort [dict keys $size]] ne {l w}} {
            error "bitcell: $device needs exactly w and l, not '$size'"
        }
        set kind [string range $device 0 2]
        foreach key {w l} {
            set value [dict get $size $key]
            if {![regexp {^[0-9]*\.?[0-9]+$} $value]} {
                error "bitcell: $device $key is '$value', not a size in um"
            }
            lassign [dict get $range $kind $key] least greatest
            if {$value < $least - 1e-9} {
                error "bitcell: $device $key $value is under the least $least of $kind"
            }
            if {$value > $greatest + 1e-9} {
                error "bitcell: $device $key $value is over the greatest $greatest of $kind"
            }
            set steps [expr {$value / $rule(grid)}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "bitcell: $device $key $value is off the $rule(grid) um grid"
            }
        }
    }
    foreach pair {{XPG1 XPG2} {XPU1 XPU2}} {
        lassign $pair left right
        if {[dict get $sizes $left w] != [dict get $sizes $right w]} {
            error "bitcell: $left and $right must have one width"
        }
    }
    foreach side {1 2} {
        if {[dict get $sizes XPG$side w] > [dict get $sizes XPD$side w]} {
            error "bitcell: XPG$side is wider than its pull-down XPD$side"
        }
    }
    return $sizes
}

# Refuses a variant that the generator does not draw
proc bitcell::variant {variant} {
    variable variants
    if {$variant ni $variants} {
        error "bitcell: unknown variant '$variant', not one of [join $variants {, }]"
    }
    return $variant
}

# ----------------------------------------------------------------------------
# Floorplan of one cell
# ----------------------------------------------------------------------------

# Round a coordinate up to the grid
proc bitcell::ongrid {value} {
    variable rule
    geometry::snap [expr {ceil($value / $rule(grid) - 1e-6) * $rule(grid)}]
}

# Returns a dict of every coordinate that the layers below use. Device sizes
# come from a dict {XPD1 {w .. l ..} ...}. Values that differ between the
# halves are kept per side (1 holds Q, 2 holds QB).
proc bitcell::plan {sizes} {
    variable rule
    bitcell::check $sizes
    foreach side {1 2} {
        set pd_w($side) [dict get $sizes XPD$side w]
        set pd_l($side) [dict get $sizes XPD$side l]
        set pg_l($side) [dict get $sizes XPG$side l]
        set pu_l($side) [dict get $sizes XPU$side l]
    }
    set pd_widest [expr {max($pd_w(1), $pd_w(2))}]
    set pg_w [dict get $sizes XPG1 w]
    set pu_w [dict get $sizes XPU1 w]
    set contact $rule(contact)
    set half [expr {$contact / 2.0}]

    # Horizontal: nfet strip, gap with VSS line and wordline pad, pfet strip
    # The inverter gate ends 0.105 short of the edge, since the mirrored
    # neighbour's gate is another net
    # Every centre is rounded up to the grid, so that the edges of a contact
    # and of the shapes around it land on the grid together.
    set edge [expr {max($rule(diff_space) / 2.0, $rule(poly_space) / 2.0 + $rule(poly_end))}]
    set nfet_x [bitcell::ongrid [expr {$edge + $pg_w / 2.0}]]
    set bl_half 0.115
    set vss_x [bitcell::ongrid [expr {$nfet_x + $bl_half + $rule(m1_space) + $rule(via1) / 2.0}]]
    set wl_poly_x [bitcell::ongrid [expr {max($edge + $pg_w + $rule(pcon_diff) + $half, \
                             $nfet_x + $half + 0.08 + $rule(li_space) + $half + 0.08)}]]
    set wl_x [expr {$vss_x + $rule(via1) + $rule(m1_space)}]
    set vdd_x [expr {$wl_x + $rule(via1) + $rule(m1_space)}]

    # The pfet keeps its well enclosure, the well its distance from the
    # widest pull-down, and the diffusion its distance from the wordline
    # contact, which sits beside the pfet's lower end
    set pfet_left [expr {max($vdd_x - $pu_w / 2.0, \
                             $edge + $pd_widest + $rule(well_diff) + $rule(well_enclosure), \
                             $wl_poly_x + $half + $rule(pcon_pdiff))}]
    set pfet_left [bitcell::ongrid $pfet_left]
    set well_left [expr {$pfet_left - $rule(well_enclosure)}]
    set vdd_x [bitcell::ongrid [expr {$pfet_left + $pu_w / 2.0}]]
    set pfet_right [expr {$pfet_left + $pu_w}]

    # The centre holds one gate contact a side, each 0.235 from its pfet and
    # its pad 0.21 from the other's
    set pad_reach [expr {$rule(pcon_pdiff) + $contact + 0.08}]
    set centre [expr {2 * $pad_reach + $rule(poly_space)}]
    set width [expr {2 * $pfet_right + $centre}]

    # Vertical: BL contact, access gate, Q contact, inverter gates, supplies.
    # The BL contact keeps 0.095 from the edge, so that it clears the
    # contact of the mirrored row by the contact spacing.
    set bl_y [expr {0.095 + $half}]
    set wl_y0 [expr {$bl_y + $half + $rule(contact_gate)}]
    set wl_y1 [expr {$wl_y0 + max($pg_l(1), $pg_l(2))}]
    set q_y0 [expr {$wl_y1 + $rule(contact_gate)}]
    set q_y1 [expr {$q_y0 + $contact}]
    set wl_contact_y [expr {$q_y0 - $rule(li_space) - $half}]

    # The pull-down's wider diffusion starts 0.25 below its gate and must
    # clear the wordline poly and its contact
    set jog_y [expr {max($wl_y1 + $rule(poly_diff), $wl_contact_y + $half + $rule(pcon_diff))}]
    set gate_y [expr {max($q_y1 + $rule(contact_gate), $jog_y + 0.25)}]
    set jog_y [expr {$gate_y - 0.25}]
    set qb_target_y [expr {$q_y1 + $rule(li_space)}]

    # The height keeps the 1.50 um floor of the first floorplan. At the
    # least sizes the diffusion above the VDD contact ends lower, and a lower
    # floor has not been tried in DRC.
    set top 1.50
    foreach side {1 2} {
        set vss_y($side) [expr {$gate_y + $pd_l($side) + $rule(contact_gate)}]
        set vdd_y($side) [expr {max($gate_y + $pu_l($side) + $rule(contact_gate), $qb_target_y + $contact + $rule(li_space))}]
        set top [expr {max($top, $vss_y($side) + $contact + $rule(diff_enclosure), $vdd_y($side) + $contact + $rule(diff_enclosure))}]
    }
    set top [bitcell::ongrid $top]

    return [dict create \
        sizes $sizes edge $edge nfet_x $nfet_x bl_half $bl_half vss_x $vss_x \
        wl_poly_x $wl_poly_x wl_x $wl_x vdd_x $vdd_x well_left $well_left \
        pfet_left $pfet_left pfet_right $pfet_right width $width height $top \
        pg_w $pg_w pu_w $pu_w \
        bl_y $bl_y wl_y0 $wl_y0 wl_y1 $wl_y1 q_y0 $q_y0 q_y1 $q_y1 \
        wl_contact_y $wl_contact_y jog_y $jog_y gate_y $gate_y qb_target_y $qb_target_y \
        pd_w [array get pd_w] pd_l [array get pd_l] pg_l [array get pg_l] pu_l [array get pu_l] \
        vss_y [array get vss_y] vdd_y [array get vdd_y]]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Paint a rectangle on one side: side 1 as given, side 2 mirrored in X
proc bitcell::side_rect {plan side layer x1 y1 x2 y2} {
    if {$side == 2} {
        set width [dict get $plan width]
        set x1 [expr {$width - $x1}]
        set x2 [expr {$width - $x2}]
    }
    geometry::rect $layer $x1 $y1 $x2 $y2
}

proc bitcell::side_contact {plan side layer x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    bitcell::side_rect $plan $side $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One inverter with its access device. Side 1 holds Q, side 2 holds QB.
proc bitcell::half {plan side {variant cell}} {
    variable rule
    dict with plan {}
    set pd_width  [dict get $pd_w $side]
    set pd_length [dict get $pd_l $side]
    set pg_length [dict get $pg_l $side]
    set pu_length [dict get $pu_l $side]
    set vss_level [dict get $vss_y $side]
    set vdd_level [dict get $vdd_y $side]
    set half [expr {$rule(contact) / 2.0}]
    set end $rule(poly_end)
    set gate_top [expr {$wl_y0 + $pg_length}]

    # nfet strip: narrow under the access gate, wide under the pull-down
    bitcell::side_rect $plan $side ndiff $edge 0 [expr {$edge + $pg_w}] $height
    bitcell::side_rect $plan $side ndiff $edge $jog_y [expr {$edge + $pd_width}] $height

    # pfet strip
    bitcell::side_rect $plan $side pdiff $pfet_left [expr {$q_y0 - $rule(diff_enclosure)}] $pfet_right $height

    # Wordline poly, from the cell edge to its contact pad in the gap. The
    # pad spans both the gate and the contact, whichever lies higher.
    set pad_left [expr {$wl_poly_x - $half - 0.08}]
    set pad_right [expr {$wl_poly_x + $half + 0.08}]
    bitcell::side_rect $plan $side poly 0 $wl_y0 $pad_right $gate_top
    bitcell::side_rect $plan $side poly $pad_left [expr {min($wl_y0, $wl_contact_y - $half - 0.05)}] \
        $pad_right [expr {max($gate_top, $wl_contact_y + $half + 0.05)}]

    # Inverter gate: pull-down, bridge, pull-up
    set bridge [expr {min($pd_length, $pu_length)}]
    bitcell::side_rect $plan $side poly [expr {$edge - $end}] $gate_y [expr {$edge + $pd_width + $end}] [expr {$gate_y + $pd_length}]
    bitcell::side_rect $plan $side poly [expr {$edge + $pd_width}] $gate_y [expr {$pfet_left - $end}] [expr {$gate_y + $bridge}]
    bitcell::side_rect $plan $side poly [expr {$pfet_left - $end}] $gate_y [expr {$pfet_right + $end}] [expr {$gate_y + $pu_length}]

    # Gate pad in the centre. Side 1 takes QB high, side 2 takes Q low. The
    # stub from the pull-up runs into the pad, and the pad covers the stub's
    # whole height, so that their union has no notch under the poly width.
    if {$side == 1} {
        set target_y [expr {$qb_target_y + $half}]
    } else {
        set target_y [expr {$q_y0 + $half}]
    }
    set target_x [expr {$pfet_right + $rule(pcon_pdiff) + $half}]
    bitcell::side_rect $plan $side poly $pfet_right $gate_y $target_x [expr {$gate_y + $pu_length}]
    bitcell::side_rect $plan $side poly [expr {$target_x - $half - 0.08}] \
        [expr {min($target_y - $half - 0.05, $gate_y)}] \
        [expr {$target_x + $half + 0.08}] \
        [expr {max($target_y + $half + 0.05, $gate_y + $pu_length)}]

    # Local interconnect: BL stub, Q band, supplies, wordline stub
    set reach [expr {$half + 0.08}]
    if {$variant ne "dummy"} {
        bitcell::side_rect $plan $side li [expr {$nfet_x - $reach}] 0 [expr {$nfet_x + $reach}] [expr {$bl_y + $half}]
    }
    bitcell::side_rect $plan $side li [expr {$nfet_x - $reach}] $q_y0 [expr {$vdd_x + $half}] $q_y1
    bitcell::side_rect $plan $side li [expr {$nfet_x - $reach}] $vss_level [expr {$vss_x + $half}] [expr {$vss_level + $rule(contact)}]
    bitcell::side_rect $plan $side li [expr {$vdd_x - $reach}] $vdd_level [expr {$vdd_x + $reach}] $height
    bitcell::side_rect $plan $side li [expr {$wl_poly_x - $half - 0.08}] [expr {$wl_contact_y - $half}] \
        [expr {$wl_x + $half}] [expr {$wl_contact_y + $half}]
    if {$side == 1} {
        # Q reaches across the centre to the far gate pad
        set far_pad [expr {$width - $target_x + $half + 0.08}]
        bitcell::side_rect $plan $side li $vdd_x $q_y0 $far_pad $q_y1
    } else {
        # QB climbs over its pfet and runs back to the near gate pad
        set climb [expr {$qb_target_y + $rule(contact)}]
        bitcell::side_rect $plan $side li [expr {$vdd_x - $half}] [expr {$q_y0 - 0.08}] [expr {$vdd_x + $half}] $climb
        bitcell::side_rect $plan $side li [expr {$vdd_x + $half}] $qb_target_y [expr {$width - $target_x + $half + 0.08}] $climb

        # The replica ties QB to VDD by carrying the climb on up to the VDD
        # contact, over its own pull-up. All six devices stay as drawn, so
        # the replica loads its bitline and RWL as a bitcell does and LVS
        # compares device for device. XPU2 is shorted and XPD2 stays off.
        if {$variant eq "replica"} {
            bitcell::side_rect $plan $side li [expr {$vdd_x - $half}] $climb [expr {$vdd_x + $half}] $vdd_level
        }
    }

    # Metal 1: bitline, VSS and VDD lines through the cell, wordline pad
    # over both its via at the rail and its contact at the poly pad
    set enclosure [expr {$half + $rule(m1_enclosure) + 0.005}]
    set pad_bottom [expr {min(0.08, $wl_contact_y - $enclosure)}]
    set pad_top [expr {max(0.42, $wl_contact_y + $enclosure)}]
    bitcell::side_rect $plan $side metal1 [expr {$nfet_x - $bl_half}] 0 [expr {$nfet_x + $bl_half}] $height
    bitcell::side_rect $plan $side metal1 [expr {$vss_x - 0.13}] 0 [expr {$vss_x + 0.13}] $height
    bitcell::side_rect $plan $side metal1 [expr {$vdd_x - 0.13}] 0 [expr {$vdd_x + 0.13}] $height
    bitcell::side_rect $plan $side metal1 [expr {$wl_x - 0.13}] $pad_bottom [expr {$wl_x + 0.13}] $pad_top

    # The load cell joins the wordline pad to the VSS line and leaves out
    # the via to the rail, so its access gates sit on VSS and the wordline
    # passes over it
    if {$variant eq "load"} {
        bitcell::side_rect $plan $side metal1 $vss_x $pad_bottom $wl_x $pad_top
    }

    # Contacts last, so that they overwrite the layers under them
    if {$variant ne "dummy"} {
        bitcell::side_contact $plan $side ndc $nfet_x $bl_y
        bitcell::side_contact $plan $side mcon $nfet_x $bl_y
    }
    bitcell::side_contact $plan $side ndc $nfet_x [expr {$q_y0 + $half}]
    bitcell::side_contact $plan $side ndc $nfet_x [expr {$vss_level + $half}]
    bitcell::side_contact $plan $side pdc $vdd_x [expr {$q_y0 + $half}]
    bitcell::side_contact $plan $side pdc $vdd_x [expr {$vdd_level + $half}]
    bitcell::side_contact $plan $side pc $wl_poly_x $wl_contact_y
    bitcell::side_contact $plan $side pc $target_x $target_y
    bitcell::side_contact $plan $side mcon $vss_x [expr {$vss_level + $half}]
    bitcell::side_contact $plan $side mcon $vdd_x [expr {$vdd_level + $half}]
    bitcell::side_contact $plan $side mcon $wl_x $wl_contact_y
    if {$variant ne "load"} {
        bitcell::side_contact $plan $side via1 $wl_x 0.24 $rule(via1)
    }
    bitcell::side_contact $plan $side via1 $vdd_x [expr {$height - 0.16}] $rule(via1)
    bitcell::side_contact $plan $side via1 $vss_x [expr {$height - 0.60}] $rule(via1)
}

# The 6T cell or one of its variants, on the bitcell's plan. Labels Q and
# QB mark the storage nodes for the benches.
#   replica: QB tied to VDD, so that Q holds 0
#   load:    access gates on VSS
#   dummy:   no bitline contacts, access gates on the rail named RWL
#
# The dummy's access diffusion still reaches the BL edge. A dummy row
# mirrored onto the BL edge of a bitcell row would share that row's BL
# contacts, so the dummy row must be placed with its BL edge at the edge of
# the array.
proc bitcell::cell {name sizes {variant cell}} {
    bitcell::variant $variant
    set plan [bitcell::plan $sizes]
    dict with plan {}
    geometry::fresh $name

    geometry::rect nwell $well_left 0 [expr {$width - $well_left}] $height
    bitcell::half $plan 1 $variant
    bitcell::half $plan 2 $variant

    # Metal 2 rails: wordline at the BL edge, supplies at the far edge
    geometry::rect metal2 0 0.10 $width 0.38
    geometry::rect metal2 0 [expr {$height - 0.74}] $width [expr {$height - 0.46}]
    geometry::rect metal2 0 [expr {$height - 0.32}] $width $height

    set middle [expr {$width / 2.0}]
    geometry::label BL  metal1 $nfet_x [expr {$height / 2.0}] 1
    geometry::label BLB metal1 [expr {$width - $nfet_x}] [expr {$height / 2.0}] 1
    geometry::label [bitcell::wordline $variant] metal2 $middle 0.24 1
    geometry::label VDD metal2 $middle [expr {$height - 0.16}] 1
    geometry::label VSS metal2 $middle [expr {$height - 0.60}] 1
    set band [expr {($q_y0 + $q_y1) / 2.0}]
    geometry::label Q  li [expr {($nfet_x + $vss_x) / 2.0}] $band
    if {$variant ne "replica"} {
        geometry::label QB li [expr {$width - ($nfet_x + $vss_x) / 2.0}] $band
    }
    geometry::boundary $width $height
    return $plan
}

# Name of the wordline rail's port
proc bitcell::wordline {variant} {
    if {[bitcell::variant $variant] eq "dummy"} {
        return RWL
    }
    return WL
}

# ----------------------------------------------------------------------------
# Tap strap
# ----------------------------------------------------------------------------

# Well and substrate taps for a column of cells. It abuts the supply edge of
# a cell on either side, and carries the bitlines and supply lines through.
proc bitcell::strap {name plan {strap_height 1.7}} {
    variable rule
    dict with plan {}
    set height $strap_height
    geometry::fresh $name
    set half [expr {$rule(contact) / 2.0}]

    # Taps keep 0.65 from either edge, so that their implants and those of
    # the abutting cells do not leave slivers under the implant width
    set low 0.65
    set high [expr {$height - $low}]
    set middle [expr {$height / 2.0}]

    geometry::rect nwell $well_left 0 [expr {$width - $well_left}] $height
    geometry::rect nsd $pfet_left $low [expr {$width - $pfet_left}] $high
    foreach side {1 2} {
        bitcell::side_rect $plan $side psd $edge $low [expr {$edge + [dict get $pd_w $side]}] $high
        bitcell::side_rect $plan $side li [expr {$nfet_x - $half - 0.08}] [expr {$middle - $half}] [expr {$vss_x + $half}] [expr {$middle + $half}]
        bitcell::side_rect $plan $side li [expr {$vdd_x - $half - 0.08}] [expr {$middle - 0.125}] [expr {$vdd_x + $half + 0.08}] [expr {$middle + 0.125}]
        bitcell::side_rect $plan $side metal1 [expr {$nfet_x - $bl_half}] 0 [expr {$nfet_x + $bl_half}] $height
        bitcell::side_rect $plan $side metal1 [expr {$vss_x - 0.13}] 0 [expr {$vss_x + 0.13}] $height
        bitcell::side_rect $plan $side metal1 [expr {$vdd_x - 0.13}] 0 [expr {$vdd_x + 0.13}] $height
        bitcell::side_contact $plan $side psc $nfet_x $middle
        bitcell::side_contact $plan $side nsc $vdd_x $middle
        bitcell::side_contact $plan $side mcon $vss_x $middle
        bitcell::side_contact $plan $side mcon $vdd_x $middle
    }
    geometry::boundary $width $height
    return $height
}

# ----------------------------------------------------------------------------
# Sign-off frames
# ----------------------------------------------------------------------------

# One cell with the strap on its supply edge
proc bitcell::frame {name cell strap plan strap_height {variant cell}} {
    set wordline [bitcell::wordline $variant]
    dict with plan {}
    geometry::fresh $name
    geometry::place $cell x1 0 0 $width $height
    geometry::place $strap strap 0 $height $width $strap_height

    geometry::label BL  metal1 $nfet_x [expr {$height / 2.0}] 1
    geometry::label BLB metal1 [expr {$width - $nfet_x}] [expr {$height / 2.0}] 1
    geometry::label $wordline metal2 [expr {$width / 2.0}] 0.24 1
    geometry::label VDD metal2 [expr {$width / 2.0}] [expr {$height - 0.16}] 1
    geometry::label VSS metal2 [expr {$width / 2.0}] [expr {$height - 0.60}] 1
}

# Two rows by two columns between straps. Row 0 is mirrored in Y so that
# the rows share their BL edge, and column 1 is mirrored in X.
proc bitcell::array2x2 {name cell strap plan strap_height} {
    dict with plan {}
    geometry::fresh $name
    set row0 $strap_height
    set row1 [expr {$strap_height + $height}]
    set top_strap [expr {$strap_height + 2 * $height}]
    geometry::place $strap strap0 0 0 $width $strap_height
    geometry::place $strap strap1 $width 0 $width $strap_height h
    geometry::place $cell xr0c0 0 $row0 $width $height v
    geometry::place $cell xr0c1 $width $row0 $width $height 180
    geometry::place $cell xr1c0 0 $row1 $width $height
    geometry::place $cell xr1c1 $width $row1 $width $height h
    geometry::place $strap strap2 0 $top_strap $width $strap_height
    geometry::place $strap strap3 $width $top_strap $width $strap_height h

    set middle [expr {$row1 + $height / 2.0}]
    geometry::label BL0  metal1 $nfet_x $middle 1
    geometry::label BLB0 metal1 [expr {$width - $nfet_x}] $middle 1
    geometry::label BL1  metal1 [expr {2 * $width - $nfet_x}] $middle 1
    geometry::label BLB1 metal1 [expr {$width + $nfet_x}] $middle 1
    geometry::label WL0  metal2 [expr {$width / 2.0}] [expr {$row1 - 0.24}] 1
    geometry::label WL1  metal2 [expr {$width / 2.0}] [expr {$row1 + 0.24}] 1
    geometry::label VDD  metal2 [expr {$width / 2.0}] [expr {$top_strap - 0.16}] 1
    geometry::label VSS  metal2 [expr {$width / 2.0}] [expr {$top_strap - 0.60}] 1
}
