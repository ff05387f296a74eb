# ----------------------------------------------------------------------------
# run.tcl   read bench of the macro, one read of the far word
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bench lib macro.tcl]

namespace eval read {
    # Far row, far column of each group; the word toggles every bit of Q
    variable address 63
    variable word    5
    variable step    50e-12
}

# Deck of one read. A nominal run goes on over the whole cycle, for the
# access time and the energy; a mismatch sample stops once every amplifier
# has decided, because only the split at SE is taken from it.
proc read::deck {run} {
    variable address
    variable word
    variable step
    set vdd [dict get $run vdd]
    set half [expr {$vdd / 2.0}]
    lassign [macro::cycle [dict get $run corner]] high low
    set high [expr {$high * 1e-9}]
    set period [expr {$high + $low * 1e-9}]
    set start $macro::t0
    set sample [expr {[dict get $run seed] ne ""}]
    lassign [macro::decode $address] row position
    set bits [dict get [macro::shape] bits]

    set lines [list "* read of the far word at [dict get $run corner]" \
        ".include [dict get $run header]" ".include [dict get $run netlist]"]
    lappend lines {*}[macro::sources $vdd [list [list read $address]] $high $period]
    lappend lines {*}[macro::initial $vdd [macro::readArray $address $word] [expr {15 - $word}]]

    set saved {v(clk) v(xmacro.se) v(xmacro.pre)}
    set measures [list "let tclk = [expr {$start + $macro::edge / 2}]" "print tclk" \
        "meas tran tse when v(xmacro.se)=$half rise=1"]
    set stops {}
    for {set b 0} {$b < $bits} {incr b} {
        set c [macro::column $b $position]
        set sense [expr {(($word >> $b) & 1) ? 1 : -1}]
        lappend saved v(xmacro.bl$c) v(xmacro.blb$c) v(xmacro.xs$b.dl) v(xmacro.xs$b.dlb)
        lappend measures \
            "meas tran bl$b find v(xmacro.bl$c) at=tse" "meas tran blb$b find v(xmacro.blb$c) at=tse" \
            "meas tran dl$b find v(xmacro.xs$b.dl) at=tse" "meas tran dlb$b find v(xmacro.xs$b.dlb) at=tse" \
            "let split$b = ($sense) * (bl$b - blb$b)" "print split$b" \
            "let dlsplit$b = ($sense) * (dl$b - dlb$b)" "print dlsplit$b"
        set out [expr {$sense > 0 ? "out" : "outb"}]
        lappend saved v(xmacro.xs$b.$out)
        append stops " when v(xmacro.xs$b.$out) > [expr {0.9 * $vdd}]"
        if {!$sample} {
            lappend saved v(q$b)
            lappend measures "meas tran tq$b when v(q$b)=$half cross=1"
        }
    }
    if {$sample} {
        set stop [expr {$start + $high}]
        set control [list "stop$stops" run]
    } else {
        set stop [expr {$start + $period}]
        lappend saved i(vvdd)
        lappend measures [format "meas tran charge integ i(vvdd) from=%.4gn to=%.4gn" \
            [expr {$start * 1e9}] [expr {$stop * 1e9}]]
        set control [list run]
        foreach {name net} [list wlen xmacro.xctl.xlogic.wl_en rwl xmacro.xctl.rwl wl xmacro.wl$row \
                det xmacro.xctl.xlogic.det le xmacro.le] {
            lappend saved v($net)
            lappend measures "meas tran t$name when v($net)=$half rise=1"
        }
        for {set b 0} {$b < $bits} {incr b} {
            set out [expr {(($word >> $b) & 1) ? "out" : "outb"}]
            lappend measures "meas tran tsa$b when v(xmacro.xs$b.$out)=$half rise=1"
        }
    }
    lappend lines ".save [join $saved]" [format ".tran %g %g" $step $stop] ".control" \
        {*}$control {*}$measures quit ".endc" ".end"
    join $lines \n
}

# Figures of the run from the log's values
proc read::figures {values vdd sample} {
    set bits [dict get [macro::shape] bits]
    set splits {}
    set lines {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend splits [macro::need $values split$b]
        lappend lines [macro::need $values dlsplit$b]
    }
    set figures [dict create split_mv [expr {1000 * [tcl::mathfunc::min {*}$splits]}] \
        dl_split_mv [expr {1000 * [tcl::mathfunc::min {*}$lines]}]]
    if {!$sample} {
        set clock [macro::need $values tclk]
        set times {}
        for {set b 0} {$b < $bits} {incr b} {
            lappend times [macro::need $values tq$b]
        }
        set last [tcl::mathfunc::max {*}$times]
        if {[tcl::mathfunc::min {*}$times] <= $clock} {
            error "Q changed before CLK rose"
        }
        set charge [macro::need $values charge]
        if {$charge >= 0} {
            error "the supply took no charge in the cycle ($charge C)"
        }
        dict set figures access_ns [expr {1e9 * ($last - $clock)}]
        dict set figures energy_pj [expr {-1e12 * $vdd * $charge}]

        # Stage times from CLK, for the datasheet
        set amplifiers {}
        for {set b 0} {$b < $bits} {incr b} {
            lappend amplifiers [macro::need $values tsa$b]
        }
        foreach {name time} [list wl_en [macro::need $values twlen] rwl [macro::need $values trwl] \
                wl [macro::need $values twl] det [macro::need $values tdet] se [macro::need $values tse] \
                amplifier [tcl::mathfunc::max {*}$amplifiers] le [macro::need $values tle]] {
            dict set figures t_${name}_ns [expr {1e9 * ($time - $clock)}]
        }
    }
    return $figures
}

proc read::main {} {
    set run [macro::environment]
    set sample [expr {[dict get $run seed] ne ""}]
    set log [macro::simulate [dict get $run folder] [deck $run]]
    macro::checkStates $log [macro::readArray $read::address $read::word] [dict get $run vdd]
    dict for {name value} [figures [macro::values $log] [dict get $run vdd] $sample] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch read::main message]} {
        puts stderr "read: $message"
        exit 1
    }
}
