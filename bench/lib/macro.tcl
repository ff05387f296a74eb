# ----------------------------------------------------------------------------
# macro.tcl   decks of the sram16x16 command benches
# ----------------------------------------------------------------------------

namespace eval macro {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable t0   1e-9
    variable edge 50e-12
}
source [file join $macro::root layout lib params.tcl]

proc macro::parameters {file variable} {
    variable root
    params::read [file join $root layout params $file] $variable
}

proc macro::shape {} {
    set shape [parameters macro.tcl macro_shape]
    dict set shape bits [expr {[dict get $shape columns] / [dict get $shape mux]}]
    return $shape
}

proc macro::replica {} {
    parameters control.tcl replica
}

# CLK high and low phases (ns) of a corner, from the read-path study
proc macro::cycle {corner} {
    variable root
    set path [file join $root bench lib cycle_time.tcl]
    set table [params::read $path cycle_time]
    if {![dict exists $table $corner high] || ![dict exists $table $corner low]} {
        error "no cycle time of corner '$corner' in $path"
    }
    return [list [dict get $table $corner high] [dict get $table $corner low]]
}

# Row, column group position and bit positions of an address (A[5:2] row,
# A[1:0] column of each group)
proc macro::decode {address} {
    if {![string is integer -strict $address] || $address < 0 || $address > 63} {
        error "address '$address' is not 0 to 63"
    }
    list [expr {$address >> 2}] [expr {$address & 3}]
}

# Array column of bit b at column position k
proc macro::column {bit position} {
    expr {4 * $bit + $position}
}

# Piecewise-linear source from {time value ...} with edges of `edge`
proc macro::pwl {name net points} {
    variable edge
    set text "0 [lindex $points 1]"
    set level [lindex $points 1]
    foreach {time value} [lrange $points 2 end] {
        if {$value != $level} {
            append text [format " %.7gn %g %.7gn %g" [expr {$time * 1e9}] $level \
                [expr {($time + $edge) * 1e9}] $value]
            set level $value
        }
    }
    return "$name $net 0 pwl($text)"
}

# Sources for `accesses`, each {read ADDRESS}, {write ADDRESS WORD} or
# {standby}; access k starts at t0 + k * period with CLK rising, CLK falls
# `high` later, and the inputs of access k + 1 change `change` after CLK
# fell (R2-3). `highs` may give each access its own high phase.
proc macro::sources {vdd accesses high period {change 0.1e-9} {highs {}}} {
    variable t0
    set clk {0 0}
    set ce {}
    set we {}
    set address {}
    set data {}
    set k 0
    foreach access $accesses {
        lassign $access kind word value
        if {$kind eq "standby"} {
            set word 0
        } elseif {$kind ni {read write}} {
            error "access '$access' is not {read ADDRESS}, {write ADDRESS WORD} or {standby}"
        }
        decode $word
        if {$kind eq "write" && (![string is integer -strict $value] || $value < 0 || $value > 15)} {
            error "access '$access' has no word of 0 to 15"
        }
        set phase [expr {[llength $highs] > $k ? [lindex $highs $k] : $high}]
        set start [expr {$t0 + $k * $period}]
        set at [expr {$k == 0 ? 0 : $start - $period + $previous + $change}]
        lappend ce $at [expr {$kind eq "standby" ? 0 : $vdd}]
        lappend we $at [expr {$kind eq "write" ? $vdd : 0}]
        lappend address $at $word
        if {$kind eq "write"} {
            lappend data $at $value
        } elseif {$k == 0} {
            lappend data 0 0
        }
        lappend clk $start $vdd [expr {$start + $phase}] 0
        set previous $phase
        incr k
    }
    set lines [list "VVDD vdd 0 $vdd" [pwl VCLK clk $clk] [pwl VCE ce $ce] [pwl VWE we $we]]
    for {set a 0} {$a < 6} {incr a} {
        set points {}
        foreach {time word} $address {
            lappend points $time [expr {(($word >> $a) & 1) ? $vdd : 0}]
        }
        lappend lines [pwl VA$a a$a $points]
    }
    for {set b 0} {$b < 4} {incr b} {
        set points {}
        foreach {time word} $data {
            lappend points $time [expr {(($word >> $b) & 1) ? $vdd : 0}]
        }
        lappend lines [pwl VD$b d$b $points]
    }
    lappend lines "xmacro clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 sram16x16"
    return $lines
}

# Initial levels: `stored` is a list of rows, each a list of the columns'
# bits; `word` the word that Q holds. The cells that nobody writes (dummy
# rows, replica loads, the write replica's column) are set as well, because
# a symmetric cell left to the operating point can sit at its metastable
# point. The control block starts idle.
#
# The cells are set by a current drawn out of each cell's low node until
# 0.4 ns, not by .ic: in this deck an .ic on the 650 storage nodes took 60
# to 165 s of matrix loads in the operating point, against under 20 s for
# the whole run with the currents. The current is larger than a pull-up
# can give at any corner, so the operating point has no other solution:
# at 2 uA into both nodes, 154 cells settled the wrong way at ff_hot.
proc macro::initial {vdd stored word {push 50e-6}} {
    set shape [shape]
    if {[llength $stored] != [dict get $shape rows]} {
        error "stored data has [llength $stored] rows, not [dict get $shape rows]"
    }
    set levels {}
    set r 0
    foreach row $stored {
        if {[llength $row] != [dict get $shape columns]} {
            error "row $r of the stored data has [llength $row] columns"
        }
        set c 0
        foreach bit $row {
            if {$bit ni {0 1}} {
                error "row $r column $c holds '$bit', not 0 or 1"
            }
            lappend levels xmacro.xr${r}c$c $bit
            incr c
        }
        incr r
    }
    set replica [replica]
    foreach row {xrwl xwlx} {
        for {set k 0} {$k < [dict get $replica h]} {incr k} {
            lappend levels xmacro.xctl.$row.xd$k 0
        }
    }
    for {set k [dict get $replica n]} {$k < [dict get $replica h]} {incr k} {
        lappend levels xmacro.xctl.xreplica.xr$k 0
    }
    for {set k 1} {$k < [dict get $replica h]} {incr k} {
        lappend levels xmacro.xctl.xwrite.xl$k 0
    }
    lappend levels xmacro.xctl.xwrite.xcell 0

    set lines {}
    set index 0
    set amount [format %g $push]
    foreach {cell bit} $levels {
        set low [expr {$bit ? "qb" : "q"}]
        lappend lines "Ipush[incr index] $cell.$low 0 pwl(0 $amount 0.3n $amount 0.4n 0)"
    }
    set ics {}
    for {set b 0} {$b < [dict get $shape bits]} {incr b} {
        set q [expr {(($word >> $b) & 1) * $vdd}]
        lappend ics "v(q$b)=$q" "v(xmacro.xs$b.xol.qbi)=[expr {$vdd - $q}]"
    }
    lappend ics "v(xmacro.xctl.xlogic.wl_en)=0" "v(xmacro.xctl.xlogic.qr)=$vdd" "v(xmacro.se)=0" \
        "v(xmacro.xctl.xlogic.seib)=$vdd" "v(xmacro.xctl.xlogic.dn)=0"
    lappend lines ".ic [join $ics]"
    return $lines
}

# Stored data of the read bench: the read word at `address`, the other
# cells of the read columns holding the opposite bit, so that their access
# devices leak onto the bitline that must stay high, and a checkerboard
# elsewhere
proc macro::readArray {address word} {
    set shape [shape]
    lassign [decode $address] row position
    set stored {}
    for {set r 0} {$r < [dict get $shape rows]} {incr r} {
        set bits {}
        for {set c 0} {$c < [dict get $shape columns]} {incr c} {
            if {$c % 4 == $position} {
                set bit [expr {($word >> ($c / 4)) & 1}]
                lappend bits [expr {$r == $row ? $bit : 1 - $bit}]
            } else {
                lappend bits [expr {($r + $c) % 2}]
            }
        }
        lappend stored $bits
    }
    return $stored
}

proc macro::checkerboard {} {
    set shape [shape]
    set stored {}
    for {set r 0} {$r < [dict get $shape rows]} {incr r} {
        set bits {}
        for {set c 0} {$c < [dict get $shape columns]} {incr c} {
            lappend bits [expr {($r + $c) % 2}]
        }
        lappend stored $bits
    }
    return $stored
}

# Header and netlist of the run: the files that signoff writes, or for a
# run outside signoff the ones given
proc macro::environment {} {
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $::env($name)]} {
            error "$name names no file: $::env($name)"
        }
    }
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    if {$seed ne "" && ![string is integer -strict $seed]} {
        error "SIGNOFF_SEED '$seed' is not a number"
    }
    if {![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD '$::env(SIGNOFF_VDD)' is not a number"
    }
    dict create corner $::env(SIGNOFF_CORNER) vdd $::env(SIGNOFF_VDD) folder $::env(SIGNOFF_DIR) \
        header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) seed $seed
}

# Runs a deck in the run folder with the project's start-up file, one
# thread, and returns the log
proc macro::simulate {folder deck} {
    variable root
    file copy -force [file join $root .spiceinit] [file join $folder .spiceinit]
    set path [file join $folder deck.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b -o run.log deck.spice >console.log 2>&1"} message]} {
        error "ngspice failed in $folder: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|.*[Ff]atal).*$} $text line]} {
        error "ngspice in $folder: $line"
    }
    return $text
}

# Figures printed as `name = value` in a log
proc macro::values {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc macro::need {values name} {
    if {![dict exists $values $name]} {
        error "no figure $name in the log"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "figure $name is '$value', not a number"
    }
    return $value
}

# Fails unless the operating point that the log prints holds every cell of
# `stored` in its state
proc macro::checkStates {text stored vdd} {
    set start [string first "Initial Transient Solution" $text]
    if {$start < 0} {
        error "the log prints no initial transient solution"
    }
    set levels {}
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^xmacro\.xr(\d+)c(\d+)\.q\s+(\S+)\s*$} $line -> r c level]} {
            dict set levels $r,$c $level
        }
    }
    set wrong {}
    set r 0
    foreach row $stored {
        set c 0
        foreach bit $row {
            if {![dict exists $levels $r,$c]} {
                error "the initial solution has no level of cell r${r}c$c"
            }
            set level [dict get $levels $r,$c]
            if {![string is double -strict $level]} {
                error "cell r${r}c$c starts at '$level', not a number"
            }
            if {($level > $vdd / 2.0) != $bit} {
                lappend wrong r${r}c$c
            }
            incr c
        }
        incr r
    }
    if {[llength $wrong] > 0} {
        error "[llength $wrong] cells start in the wrong state, first [lindex $wrong 0]"
    }
}
