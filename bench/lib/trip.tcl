# ----------------------------------------------------------------------------
# trip.tcl   write trip point of a bitline sweep
# ----------------------------------------------------------------------------

namespace eval trip {}

# Sweep value where y first falls below level, scanning in file order
proc trip::falling {curve level} {
    if {[llength $curve] < 2} {
        error "curve has [llength $curve] points, too few to cross $level"
    }
    lassign [lindex $curve 0] x0 y0
    if {$y0 <= $level} {
        error "curve starts at $y0, not above $level"
    }

    foreach point [lrange $curve 1 end] {
        lassign $point x1 y1
        if {$y1 < $level} {
            return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    error "curve never falls through $level"
}

# Bitline levels that flip each side, and the lower of the two
proc trip::write_trip {curveQ curveQB vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply must be a positive voltage, not $vdd"
    }
    set level [expr {0.5 * $vdd}]
    if {[catch {falling $curveQ $level} q]} {
        error "Q side: $q"
    }
    if {[catch {falling $curveQB $level} qb]} {
        error "QB side: $qb"
    }
    return [dict create q $q qb $qb worst [expr {min($q, $qb)}]]
}
