# ----------------------------------------------------------------------------
# geometry.tcl   painting and placing helpers for Magic generators
# ----------------------------------------------------------------------------

namespace eval geometry {
    namespace export rect label place snap
}

# Round to the 5 nm manufacturing grid
proc geometry::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc geometry::box {x1 y1 x2 y2} {
    set coordinates {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coordinates [geometry::snap $value]um
    }
    magic::box {*}$coordinates
}

# Paint one rectangle given in um, in any corner order
proc geometry::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    if {$x2 - $x1 < 0.004 || $y2 - $y1 < 0.004} {
        error "empty $layer rectangle ($x1 $y1 $x2 $y2)"
    }
    geometry::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Square contact of the given drawn size centred on a point
proc geometry::contact {layer x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    geometry::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Port label on a small box of the given layer
proc geometry::label {text layer x y {port 0}} {
    geometry::box [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]
    magic::label $text c $layer
    if {$port} {
        magic::select area label
        magic::port make
        magic::select clear
    }
}

# Place an instance so that its cell's fixed box (width by height) has its
# lower-left corner at (x, y)
#   orientation: 0, h (mirrored left-right), v (mirrored top-bottom), 180
proc geometry::place {cell instance x y width height {orientation 0}} {
    set origin_x $x
    set origin_y $y
    if {$orientation in {h 180}} {set origin_x [expr {$x + $width}]}
    if {$orientation in {v 180}} {set origin_y [expr {$y + $height}]}
    magic::getcell $cell $orientation child 0 0 parent [geometry::snap $origin_x]um [geometry::snap $origin_y]um
    magic::identify $instance
    magic::select clear
}

# Fix the cell's bounding box, so that placement and abutment use the
# pitch rather than the extent of the paint
proc geometry::boundary {width height} {
    set scale [lindex [magic::cif scale out] 0]
    set box [list 0 0 [expr {round($width / $scale)}] [expr {round($height / $scale)}]]
    magic::property FIXED_BBOX $box
}

# Open a new, empty cell in the edit window. The kit's libraries are on
# Magic's search path, and a name found there would load the kit's cell,
# whose GDS Magic then copies out in place of the drawn one.
proc geometry::fresh {name} {
    foreach folder [magic::path search] {
        if {$folder ne "." && [file exists [file join $folder $name.mag]]} {
            error "cell name $name is taken by [file join $folder $name.mag] on Magic's search path"
        }
    }
    magic::load $name -silent
    magic::select top cell
    magic::erase
}
