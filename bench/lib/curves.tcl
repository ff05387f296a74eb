# ----------------------------------------------------------------------------
# curves.tcl   two-column curves written by ngspice wrdata
# ----------------------------------------------------------------------------

namespace eval curves {
    variable minPoints 10
}

# Decimal numbers only, because [string is double] also takes nan, inf and hex
proc curves::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc curves::read {path} {
    variable minPoints

    if {![file isfile $path]} {
        error "curve file $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Parse lines
    set points {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$lineNumber: expected 2 columns, found\
                [llength $fields]: [string trim $line]"
        }
        foreach field $fields {
            if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $field]} {
                error "$path:$lineNumber: non-finite number $field"
            }
            if {![number $field]} {
                error "$path:$lineNumber: not a number: $field"
            }
        }
        lassign $fields x y
        set x [expr {double($x)}]
        set y [expr {double($y)}]
        if {abs($x) > 1e300 || abs($y) > 1e300} {
            error "$path:$lineNumber: number out of range: [string trim $line]"
        }
        lappend points [list $x $y]
    }

    # Size
    if {[llength $points] == 0} {
        error "curve file $path is empty"
    }
    if {[llength $points] < $minPoints} {
        error "curve file $path has [llength $points] points, fewer than\
            $minPoints"
    }
    return $points
}

# Run folder of a post script: first argument, else SIGNOFF_DIR
proc curves::folder {arguments} {
    if {[llength $arguments] >= 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "no run folder: give it as the first argument or in SIGNOFF_DIR"
}

# Supply of a post script: second argument, else SIGNOFF_VDD, else empty
proc curves::supply {arguments} {
    if {[llength $arguments] >= 2} {
        return [lindex $arguments 1]
    }
    if {[info exists ::env(SIGNOFF_VDD)]} {
        return $::env(SIGNOFF_VDD)
    }
    return ""
}
