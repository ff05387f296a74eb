# ----------------------------------------------------------------------------
# run.tcl   write and read pattern bench of the macro
# ----------------------------------------------------------------------------

set library [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $library macro.tcl]
source [file join $library curves.tcl]
source [file join $library levels.tcl]

namespace eval pattern {
    # Accesses, each starting with a rising CLK at t0 + k * period
    variable accesses {
        {write 63 4}
        {read 3}
        {write 60 10}
        {read 61}
        {write 0 5}
        {write 61 5}
        {read 0}
        {read 60}
        {read 61}
        {write 2 10}
        {read 2}
        {write 62 5}
        {read 62}
        {write 1 10}
        {standby}
        {read 1}
        {read 63}
    }

    # Preload of the first and last rows by address. Rows 1 to 14 hold the
    # complement of row 0, so that a read of row 0 sees the opposite data on
    # the access devices of every other row.
    variable preload {
        0  10    1   5    2   5    3   5
        60  5   61  10   62  10   63  11
    }

    # Word held by Q at the start
    variable held 10

    # Access 8 has a high phase of this fraction of the corner's, and
    # access 9 changes A, WE and D 0.1 ns after that early fall
    variable short       8
    variable shortFactor 0.2

    # Levels are read this long before the next rising edge of CLK
    variable lead   0.2e-9

    # No edge is timed here, only levels, but the step is held to 0.25 ns,
    # because at 1 ns a read at sf_cold came out wrong that is right at
    # 50 ps and at 0.25 ns.
    variable step   250e-12
}

# ----------------------------------------------------------------------------
# Expected data
# ----------------------------------------------------------------------------

# Stored rows of the preload
proc pattern::stored {preload} {
    set shape [macro::shape]
    set rows [dict get $shape rows]
    set columns [dict get $shape columns]
    set bits [dict get $shape bits]
    set mux [dict get $shape mux]
    set words [dict create]
    dict for {address word} $preload {
        lassign [macro::decode $address] row position
        if {$row != 0 && $row != $rows - 1} {
            error "preload of address $address is outside the first and last rows"
        }
        if {![string is integer -strict $word] || $word < 0 || $word > 15} {
            error "preload of address $address is '$word', not 0 to 15"
        }
        dict set words $row $position $word
    }
    set stored {}
    for {set r 0} {$r < $rows} {incr r} {
        set source [expr {$r == $rows - 1 ? $r : 0}]
        set cells {}
        for {set c 0} {$c < $columns} {incr c} {
            set position [expr {$c % $mux}]
            if {![dict exists $words $source $position]} {
                error "no preload of row $source position $position"
            }
            set bit [expr {([dict get $words $source $position] >> ($c / $mux)) & 1}]
            lappend cells [expr {$r == 0 || $r == $rows - 1 ? $bit : 1 - $bit}]
        }
        lappend stored $cells
    }
    return $stored
}

# Word that Q holds at the end of each access, and the words of the first
# and last rows at the end
proc pattern::expected {accesses preload held} {
    set memory [dict create {*}$preload]
    set q $held
    set words {}
    foreach access $accesses {
        lassign $access kind address word
        switch -- $kind {
            write {
                dict set memory $address $word
            }
            read {
                if {![dict exists $memory $address]} {
                    error "read of address $address, which holds no known word"
                }
                set q [dict get $memory $address]
            }
            standby {}
            default {
                error "access '$access' is not a read, a write or standby"
            }
        }
        lappend words $q
    }
    dict create q $words memory $memory
}

# Names of the levels that the deck echoes, with the logic value of each
proc pattern::checks {accesses preload held} {
    set bits [dict get [macro::shape] bits]
    set expected [expected $accesses $preload $held]
    set checks {}
    set k 0
    foreach word [dict get $expected q] {
        for {set b 0} {$b < $bits} {incr b} {
            dict set checks q${b}_access$k [expr {($word >> $b) & 1}]
        }
        incr k
    }
    dict for {address word} [dict get $expected memory] {
        lassign [macro::decode $address] row position
        for {set b 0} {$b < $bits} {incr b} {
            set cell r${row}c[macro::column $b $position]
            set bit [expr {($word >> $b) & 1}]
            dict set checks ${cell}_q $bit
            dict set checks ${cell}_qb [expr {1 - $bit}]
        }
    }
    return $checks
}

# Both nodes of every cell before the first rising edge of CLK
proc pattern::start {stored} {
    set checks {}
    set r 0
    foreach row $stored {
        set c 0
        foreach bit $row {
            dict set checks start_r${r}c${c}_q $bit
            dict set checks start_r${r}c${c}_qb [expr {1 - $bit}]
            incr c
        }
        incr r
    }
    return $checks
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc pattern::timing {corner} {
    variable accesses
    variable short
    variable shortFactor
    lassign [macro::cycle $corner] high low
    set high [expr {$high * 1e-9}]
    set period [expr {$high + $low * 1e-9}]
    set highs {}
    for {set k 0} {$k < [llength $accesses]} {incr k} {
        lappend highs [expr {$k == $short ? $shortFactor * $high : $high}]
    }
    dict create high $high period $period highs $highs
}

proc pattern::deck {run} {
    variable accesses
    variable preload
    variable held
    variable short
    variable lead
    variable step
    set vdd [dict get $run vdd]
    set half [expr {$vdd / 2.0}]
    set timing [timing [dict get $run corner]]
    set period [dict get $timing period]
    set count [llength $accesses]
    set stop [expr {$macro::t0 + $count * $period}]

    set lines [list "* write and read pattern at [dict get $run corner]" \
        ".include [dict get $run header]" ".include [dict get $run netlist]"]
    lappend lines {*}[macro::sources $vdd $accesses [dict get $timing high] $period 0.1e-9 \
        [dict get $timing highs]]
    lappend lines {*}[macro::initial $vdd [stored $preload] $held]

    # Levels
    set saved {v(xmacro.acc) v(xmacro.se)}
    set measures {}
    set bits [dict get [macro::shape] bits]
    for {set b 0} {$b < $bits} {incr b} {
        lappend saved v(q$b)
    }
    set checks [dict merge [start [stored $preload]] [checks $accesses $preload $held]]
    dict for {name value} $checks {
        if {[regexp {^start_(r\d+c\d+)_(q|qb)$} $name -> cell node]} {
            set at [expr {$macro::t0 - $lead}]
            set net v(xmacro.x$cell.$node)
            lappend saved $net
        } elseif {[regexp {^q(\d+)_access(\d+)$} $name -> b k]} {
            set at [expr {$macro::t0 + ($k + 1) * $period - $lead}]
            set net v(q$b)
        } else {
            regexp {^(r\d+c\d+)_(q|qb)$} $name -> cell node
            set at [expr {$stop - $lead}]
            set net v(xmacro.x$cell.$node)
            if {$net ni $saved} {
                lappend saved $net
            }
        }
        lappend measures [format "meas tran %s find %s at=%.6gn" $name $net [expr {$at * 1e9}]] \
            "echo level $name \$&$name"
    }

    # Overlap of the short access with the next access's inputs
    set start [format %.6gn [expr {($macro::t0 + $short * $period) * 1e9}]]
    lappend measures "meas tran short_acc when v(xmacro.acc)=$half rise=1 td=$start" \
        "echo level short_acc \$&short_acc" \
        "meas tran short_se when v(xmacro.se)=$half rise=1 td=$start" \
        "echo level short_se \$&short_se"

    lappend lines ".save [join $saved]" [format ".tran %g %g" $step $stop] ".control" run \
        "rusage time trantime tranpoints" {*}$measures quit ".endc" ".end"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Errors from the log
# ----------------------------------------------------------------------------

# Wrong bits among the levels, and a line for each
proc pattern::count {levels checks vdd} {
    set errors 0
    set wrong {}
    dict for {name bit} $checks {
        if {![dict exists $levels $name]} {
            error "no level $name"
        }
        set value [dict get $levels $name]
        if {[levels::wrong $value $bit $vdd]} {
            incr errors
            lappend wrong [format "wrong: %s at %.3f V, expected %d" $name $value $bit]
        }
    }
    list $errors $wrong
}

# The short access must still be running when its CLK has fallen and
# the next inputs have changed, or the case has not been made
proc pattern::overlap {levels timing} {
    variable short
    set start [expr {$macro::t0 + $short * [dict get $timing period]}]
    set fall [expr {$start + [lindex [dict get $timing highs] $short]}]
    set acc [expr {[dict get $levels short_acc] - $start}]
    set se [expr {[dict get $levels short_se] - $start}]
    set change [expr {$fall - $start + 0.1e-9}]
    if {$acc >= $fall - $start} {
        error [format "ACC rises %.3f ns after CLK, after CLK has fallen at %.3f ns" \
            [expr {$acc * 1e9}] [expr {($fall - $start) * 1e9}]]
    }
    if {$se <= $change} {
        error [format "SE rises %.3f ns after CLK, before the inputs change at %.3f ns" \
            [expr {$se * 1e9}] [expr {$change * 1e9}]]
    }
    format "short access: ACC at %.3f ns, CLK falls at %.3f ns, inputs change at %.3f ns, SE at %.3f ns" \
        [expr {$acc * 1e9}] [expr {($fall - $start) * 1e9}] [expr {$change * 1e9}] [expr {$se * 1e9}]
}

proc pattern::report {path corner vdd} {
    variable accesses
    variable preload
    variable held
    set preset [start [stored $preload]]
    set checks [checks $accesses $preload $held]
    set levels [levels::read $path [concat [dict keys $preset] [dict keys $checks] short_acc short_se]]

    # A cell left in the wrong state by the operating point voids the run
    lassign [count $levels $preset $vdd] unset nodes
    if {$unset} {
        error "the preload did not take at $unset storage nodes, [lindex $nodes 0]"
    }

    lassign [count $levels $checks $vdd] errors wrong
    set lines [list "errors = $errors" [overlap $levels [timing $corner]]]
    concat $lines $wrong
}

proc pattern::main {} {
    set run [macro::environment]
    macro::simulate [dict get $run folder] [deck $run]
    set path [file join [dict get $run folder] run.log]
    levels::settled $path
    foreach line [report $path [dict get $run corner] [dict get $run vdd]] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch pattern::main message]} {
        puts stderr "pattern: $message"
        exit 1
    }
}
