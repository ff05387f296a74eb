# ----------------------------------------------------------------------------
# butterfly.tcl   static noise margin of a butterfly plot
# ----------------------------------------------------------------------------

# Both procedures take the forward curve {Q QB} with Q forced and the backward
# curve {QB Q} with QB forced. The lobes come out as {low-Q lobe, high-Q lobe},
# that is the lobe of the state Q = 0 first and that of Q = 1 second.

# Tolerances are fractions of vdd. Separations within signTolerance count as
# zero, so that solver noise where the curves meet makes no extra crossing.
namespace eval butterfly {
    variable minPoints      10
    variable spanTolerance  0.05
    variable signTolerance  1e-3
    variable touchTolerance 0.01
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

# Returns {xs ys} with the sweep column ascending
proc butterfly::Columns {curve label} {
    variable minPoints

    if {[llength $curve] < $minPoints} {
        error "$label curve has [llength $curve] points, fewer than $minPoints"
    }
    set xs {}
    set ys {}
    foreach point $curve {
        if {[llength $point] != 2} {
            error "$label curve has a point that is not {x y}: $point"
        }
        lassign $point x y
        lappend xs $x
        lappend ys $y
    }

    # Sweep direction
    set rising [expr {[lindex $xs 1] > [lindex $xs 0]}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set step [expr {[lindex $xs $i] - [lindex $xs $i-1]}]
        if {($rising && $step <= 0) || (!$rising && $step >= 0)} {
            error "$label curve: sweep column is not monotone at point\
                [expr {$i + 1}]"
        }
    }
    if {!$rising} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
    }
    return [list $xs $ys]
}

# Returns {fx fy gx gy vdd}, forward sorted by Q and backward by QB
proc butterfly::Prepare {forward backward vdd} {
    variable spanTolerance

    lassign [Columns $forward forward] fx fy
    lassign [Columns $backward backward] gx gy

    # Supply, from the curves when not given
    if {$vdd eq ""} {
        set vdd [tcl::mathfunc::max {*}$fx {*}$fy {*}$gx {*}$gy]
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply must be a positive voltage, not $vdd"
    }

    # Span of both sweeps
    foreach label {forward backward} xs [list $fx $gx] {
        set low  [lindex $xs 0]
        set high [lindex $xs end]
        if {$low > $spanTolerance * $vdd
                || $high < (1.0 - $spanTolerance) * $vdd} {
            error [format "%s curve sweeps %.4g..%.4g V, short of 0..%.4g V" \
                $label $low $high $vdd]
        }
    }
    return [list $fx $fy $gx $gy $vdd]
}

# ----------------------------------------------------------------------------
# Rotated-frame method
# ----------------------------------------------------------------------------

# Linear interpolation of ascending {us vs} at every ascending grid value
proc butterfly::Resample {us vs grid} {
    set values {}
    set i 0
    set last [expr {[llength $us] - 2}]
    foreach u $grid {
        while {$i < $last && [lindex $us $i+1] < $u} {
            incr i
        }
        set u0 [lindex $us $i]
        set u1 [lindex $us $i+1]
        set v0 [lindex $vs $i]
        set v1 [lindex $vs $i+1]
        lappend values [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $values
}

proc butterfly::Rising {us label} {
    for {set i 1} {$i < [llength $us]} {incr i} {
        if {[lindex $us $i] <= [lindex $us $i-1]} {
            error "$label curve folds back on itself when turned by 45 degrees"
        }
    }
}

proc butterfly::snm {forward backward {vdd ""}} {
    variable signTolerance
    variable touchTolerance

    lassign [Prepare $forward $backward $vdd] fx fy gx gy vdd
    set root2 [expr {sqrt(2.0)}]

    # Turn both curves by 45 degrees, u = (Q - QB)/sqrt2, v = (Q + QB)/sqrt2
    set uA {}
    set vA {}
    foreach q $fx qb $fy {
        lappend uA [expr {($q - $qb) / $root2}]
        lappend vA [expr {($q + $qb) / $root2}]
    }
    set uB {}
    set vB {}
    foreach qb [lreverse $gx] q [lreverse $gy] {
        lappend uB [expr {($q - $qb) / $root2}]
        lappend vB [expr {($q + $qb) / $root2}]
    }
    Rising $uA forward
    Rising $uB backward

    # Common grid, the union of both abscissae over their overlap
    set low  [expr {max([lindex $uA 0], [lindex $uB 0])}]
    set high [expr {min([lindex $uA end], [lindex $uB end])}]
    if {$low >= $high} {
        error "curves do not overlap when turned by 45 degrees"
    }
    set grid [list $low $high]
    foreach u [concat $uA $uB] {
        if {$u > $low && $u < $high} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]

    # Separation, positive where the forward curve lies outside
    set separation {}
    foreach a [Resample $uA $vA $grid] b [Resample $uB $vB $grid] {
        lappend separation [expr {$a - $b}]
    }

    # Runs of one sign, ignoring separations within the tolerance
    set tolerance [expr {$signTolerance * $vdd}]
    set runs {}
    set index 0
    foreach d $separation {
        if {abs($d) > $tolerance} {
            set sign [expr {$d > 0 ? 1 : -1}]
            if {[llength $runs] && [lindex $runs end 0] == $sign} {
                lset runs end 2 $index
            } else {
                lappend runs [list $sign $index $index]
            }
        }
        incr index
    }
    if {[llength $runs] == 0} {
        error "curves coincide, no lobe to measure"
    }

    # Crossings between runs
    set middle {}
    set stable {}
    for {set r 1} {$r < [llength $runs]} {incr r} {
        set i [lindex $runs $r-1 2]
        set j [lindex $runs $r 1]
        set di [lindex $separation $i]
        set dj [lindex $separation $j]
        set ui [lindex $grid $i]
        set uj [lindex $grid $j]
        set crossing [expr {$ui + ($uj - $ui) * $di / ($di - $dj)}]
        if {[lindex $runs $r-1 0] > 0} {
            lappend middle $crossing
        } else {
            lappend stable $crossing
        }
    }

    # A bistable cell has one middle crossing, and the lobes lie on either
    # side of it. A cell with a third stable state in the middle has three,
    # and its lobes lie outside the first and the last. A destroyed cell has
    # a single stable crossing, which sits at an end of the overlap when it is
    # not seen, and both splits are moved past that end so that only one lobe
    # remains. A single crossing on the diagonal leaves neither state.
    set touch [expr {$touchTolerance * $vdd}]
    set onlyHigh [list [expr {$low - 1.0}] [expr {$low - 1.0}]]
    set onlyLow  [list [expr {$high + 1.0}] [expr {$high + 1.0}]]
    if {[llength $middle] > 0} {
        set splits [list [lindex $middle 0] [lindex $middle end]]
    } elseif {[llength $stable] == 1} {
        set crossing [lindex $stable 0]
        if {$crossing > $tolerance} {
            set splits $onlyHigh
        } elseif {$crossing < -$tolerance} {
            set splits $onlyLow
        } else {
            return [dict create lobes {0.0 0.0} snm 0.0]
        }
    } elseif {[lindex $runs 0 0] < 0 && abs([lindex $separation end]) <= $touch} {
        set splits $onlyHigh
    } elseif {[lindex $runs 0 0] > 0 && abs([lindex $separation 0]) <= $touch} {
        set splits $onlyLow
    } else {
        error "curves do not cross, not a butterfly"
    }
    lassign $splits lowSplit highSplit

    # Largest diagonal in each lobe
    set widest {0.0 0.0}
    foreach u $grid d $separation {
        if {$u < $lowSplit && $d > [lindex $widest 0]} {
            lset widest 0 $d
        } elseif {$u > $highSplit && -$d > [lindex $widest 1]} {
            lset widest 1 [expr {-$d}]
        }
    }
    set lobes [list [expr {[lindex $widest 0] / $root2}] \
                   [expr {[lindex $widest 1] / $root2}]]
    return [dict create lobes $lobes snm [tcl::mathfunc::min {*}$lobes]]
}

# ----------------------------------------------------------------------------
# Direct square search
# ----------------------------------------------------------------------------

# Sparse table of running minima or maxima, level k spans 2^k samples
proc butterfly::Table {values function} {
    set levels [list $values]
    set width 1
    while {2 * $width <= [llength $values]} {
        set below [lindex $levels end]
        set level {}
        for {set i 0} {$i + 2 * $width <= [llength $values]} {incr i} {
            lappend level [tcl::mathfunc::$function \
                [lindex $below $i] [lindex $below $i+$width]]
        }
        lappend levels $level
        set width [expr {2 * $width}]
    }
    return $levels
}

proc butterfly::Interpolate {xs ys x} {
    set i [lsearch -sorted -real -bisect $xs $x]
    set i [expr {min(max($i, 0), [llength $xs] - 2)}]
    set x0 [lindex $xs $i]
    set y0 [lindex $ys $i]
    set x1 [lindex $xs $i+1]
    set y1 [lindex $ys $i+1]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Minimum or maximum of a piecewise-linear curve over [a, b]
proc butterfly::Extreme {xs ys table function a b} {
    set value [tcl::mathfunc::$function \
        [Interpolate $xs $ys $a] [Interpolate $xs $ys $b]]
    set first [expr {[lsearch -sorted -real -bisect $xs $a] + 1}]
    set last [lsearch -sorted -real -bisect $xs $b]
    if {$first <= $last} {
        set level 0
        while {(2 << $level) <= $last - $first + 1} {
            incr level
        }
        set row [lindex $table $level]
        set value [tcl::mathfunc::$function $value [lindex $row $first] \
            [lindex $row [expr {$last - (1 << $level) + 1}]]]
    }
    return $value
}

# Square [x0, x0+side] x [y0, y0+side] between the curves of one lobe
proc butterfly::Fits {curves lobe x0 y0 side} {
    dict with curves {}
    set x1 [expr {$x0 + $side}]
    set y1 [expr {$y0 + $side}]
    if {$x0 < [lindex $fx 0] || $x1 > [lindex $fx end]
            || $y0 < [lindex $gx 0] || $y1 > [lindex $gx end]} {
        return 0
    }
    if {$lobe == 0} {
        expr {[Extreme $fx $fy $fMin min $x0 $x1] >= $y1
            && [Extreme $gx $gy $gMax max $y0 $y1] <= $x0}
    } else {
        expr {[Extreme $fx $fy $fMax max $x0 $x1] <= $y0
            && [Extreme $gx $gy $gMin min $y0 $y1] >= $x1}
    }
}

# Largest square over a grid of lower-left corners, as {side x0 y0}
proc butterfly::Search {curves lobe xs ys best} {
    dict with curves {}
    lassign $best side
    set gain 1e-5

    set fAt {}
    foreach x $xs {
        lappend fAt [Interpolate $fx $fy $x]
    }
    set gAt {}
    foreach y $ys {
        lappend gAt [Interpolate $gx $gy $y]
    }

    foreach x0 $xs f $fAt {
        foreach y0 $ys g $gAt {
            set trial [expr {$side + $gain}]

            # Quick rejects on the lower-left corner
            if {$lobe == 0} {
                if {$y0 + $trial > $f || $g > $x0} {
                    continue
                }
            } elseif {$f > $y0 || $x0 + $trial > $g} {
                continue
            }
            if {![Fits $curves $lobe $x0 $y0 $trial]} {
                continue
            }

            # Bisect the side
            set low $trial
            set high [expr {min([lindex $fx end] - $x0, [lindex $gx end] - $y0)}]
            while {$high - $low > 1e-7} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[Fits $curves $lobe $x0 $y0 $middle]} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set side $low
            set best [list $side $x0 $y0]
        }
    }
    return $best
}

proc butterfly::Grid {low high step} {
    set values {}
    set count [expr {int(floor(($high - $low) / $step + 1e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {$low + $i * $step}]
    }
    return $values
}

proc butterfly::snm_bruteforce {forward backward {step 0.002} {vdd ""}} {
    if {![string is double -strict $step] || $step <= 0} {
        error "grid step must be a positive voltage, not $step"
    }
    lassign [Prepare $forward $backward $vdd] fx fy gx gy vdd
    set curves [dict create fx $fx fy $fy gx $gx gy $gy \
        fMin [Table $fy min] fMax [Table $fy max] \
        gMin [Table $gy min] gMax [Table $gy max]]

    set lobes {}
    foreach lobe {0 1} {
        # Coarse grid over the whole plane
        set xs [Grid [lindex $fx 0] [lindex $fx end] $step]
        set ys [Grid [lindex $gx 0] [lindex $gx end] $step]
        set best [Search $curves $lobe $xs $ys {0.0}]

        # Fine grid around the best corner
        if {[llength $best] == 3} {
            lassign $best side x0 y0
            set fine [expr {$step / 10.0}]
            set xs [Grid [expr {max($x0 - $step, [lindex $fx 0])}] \
                [expr {min($x0 + $step, [lindex $fx end])}] $fine]
            set ys [Grid [expr {max($y0 - $step, [lindex $gx 0])}] \
                [expr {min($y0 + $step, [lindex $gx end])}] $fine]
            set best [Search $curves $lobe $xs $ys $best]
        }
        lappend lobes [lindex $best 0]
    }
    return [dict create lobes $lobes snm [tcl::mathfunc::min {*}$lobes]]
}
