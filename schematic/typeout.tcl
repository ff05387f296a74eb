# ----------------------------------------------------------------------------
# typeout.tcl   xschem sheets and symbols typed out from device lists
# ----------------------------------------------------------------------------

namespace eval typeout {}

proc typeout::banner {name what} {
    list "v {xschem version=3.4.7 file_version=1.2" \
        "* ----------------------------------------------------------------------------" \
        "* $name   $what" \
        "* ----------------------------------------------------------------------------" \
        "}" "G {}" "K {}" "V {}" "S {}" "E {}"
}

# Pin symbols of the ports, {net direction ...}
proc typeout::portLines {ports} {
    set lines {}
    set y 0
    set index 0
    foreach {net direction} $ports {
        set kind [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {devices/$kind.sym} 0 $y 0 0 {name=p[incr index] lab=$net}"
        incr y 40
    }
    return $lines
}

# A sheet of kit devices, one a finger. `devices` holds {entry name {drain
# gate source} ...}; a name ending in _ is numbered by finger. Bodies are on
# VDD and VSS.
proc typeout::leaf {cell about written ports devices sizes} {
    set lines [typeout::banner $cell.sch $about]
    lappend lines "T {$written} 0 -120 0 0 0.3 0.3 {}" \
        "T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}"
    lappend lines {*}[typeout::portLines $ports]
    # Rows of eight devices, each row as tall as its most fingers need
    set tops {}
    set top 0
    set index 0
    foreach {entry name terminals} $devices {
        if {$index % 8 == 0} {
            if {$index > 0} {
                set top [expr {$top + max(400, 160 * $most + 80)}]
            }
            set most 0
            lappend tops $top
        }
        set most [expr {max($most, [dict get $sizes $entry fingers])}]
        incr index
    }
    set label 0
    set column 0
    foreach {entry name terminals} $devices {
        set size [dict get $sizes $entry]
        set model [dict get $size model]
        set count [dict get $size fingers]
        set body [expr {[string match pfet* $model] ? "VDD" : "VSS"}]
        lassign $terminals drain gate source
        if {[string match pfet* $model]} {
            set pins [list 20 30 $drain -20 0 $gate 20 -30 $source 20 0 $body]
        } else {
            set pins [list 20 -30 $drain -20 0 $gate 20 30 $source 20 0 $body]
        }
        set x [expr {300 + 200 * ($column % 8)}]
        set y0 [lindex $tops [expr {$column / 8}]]
        for {set finger 1} {$finger <= $count} {incr finger} {
            set y [expr {$y0 + 160 * ($finger - 1)}]
            set device [expr {[string index $name end] eq "_" ? "$name$finger" : $name}]
            lappend lines [format "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=1 mult=1 model=%s spiceprefix=\"\"}" \
                $model $x $y $device [dict get $size w] [dict get $size l] $model]
            foreach {dx dy net} $pins {
                set flip [expr {$dx < 0 ? 0 : 1}]
                lappend lines [format "C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" \
                    [expr {$x + $dx}] [expr {$y + $dy}] $flip [incr label] $net]
            }
        }
        incr column
    }
    join $lines \n
}

# A sheet of instances. `instances` holds {symbol name {net ...} ...} and
# `places` gives the pin places of each symbol.
proc typeout::sheet {cell about written ports instances places} {
    set lines [typeout::banner $cell.sch $about]
    lappend lines "T {$written} 0 -120 0 0 0.3 0.3 {}"
    lappend lines {*}[typeout::portLines $ports]
    set label 0
    set x 400
    foreach {symbol name nets} $instances {
        lappend lines "C {$symbol.sym} $x 0 0 0 {name=$name}"
        foreach {dx dy} [dict get $places $symbol] net $nets {
            set flip [expr {$dx < 0 ? 0 : 1}]
            lappend lines [format "C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" \
                [expr {$x + $dx}] [expr {$dy}] $flip [incr label] $net]
        }
        incr x 400
    }
    join $lines \n
}

# Pin places of a typed symbol: every port on the left at a pitch of 20
proc typeout::places {ports} {
    set places {}
    set count [expr {[llength $ports] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lappend places -90 [expr {20 * $i - 10 * ($count - 1)}]
    }
    return $places
}

proc typeout::symbol {cell about ports} {
    set count [expr {[llength $ports] / 2}]
    set half [expr {10 * ($count - 1) + 20}]
    set lines [typeout::banner $cell.sym $about]
    lset lines 6 "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "L 4 -70 -$half 70 -$half {}" "L 4 70 -$half 70 $half {}" \
        "L 4 70 $half -70 $half {}" "L 4 -70 $half -70 -$half {}"
    foreach {net direction} $ports {dx y} [typeout::places $ports] {
        lappend lines "L 4 -90 $y -70 $y {}" \
            [format "B 5 -92.5 %.1f -87.5 %.1f {name=%s dir=%s}" [expr {$y - 2.5}] [expr {$y + 2.5}] $net $direction] \
            "T {$net} -65 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    }
    lappend lines "T {@symname} 0 -[expr {$half + 16}] 0 0 0.2 0.2 {hcenter=true}" \
        "T {@name} 72 -[expr {$half + 16}] 0 0 0.2 0.2 {}"
    join $lines \n
}

# Writes the texts ({file text ...}) into `folder`, or with "check" fails
# where a committed file differs
proc typeout::main {arguments folder texts writer source} {
    if {$arguments eq "write"} {
        dict for {name text} $texts {
            set channel [open [file join $folder $name] w]
            puts $channel $text
            close $channel
        }
    } elseif {$arguments eq "check"} {
        dict for {name text} $texts {
            params::typed [file join $folder $name] $text $writer $source
        }
    } else {
        error "usage: [file tail $writer] write|check"
    }
}

# Pin places of a drawn symbol, in its pin order: the centre of each pin box
proc typeout::drawn {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set places {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=} $line -> x0 y0 x1 y1]} {
            lappend places [expr {round(($x0 + $x1) / 2.0)}] [expr {round(($y0 + $y1) / 2.0)}]
        }
    }
    if {[llength $places] == 0} {
        error "$path has no pins"
    }
    return $places
}
