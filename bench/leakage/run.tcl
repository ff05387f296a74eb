# ----------------------------------------------------------------------------
# run.tcl   standby current of the macro, checkerboard stored
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bench lib macro.tcl]

namespace eval leakage {
    variable step   50e-12
    variable stop   10e-9
    variable window 1e-9
    variable drift  0.01
}

# Deck of the standby run. CE, CLK, WE, A and D are held low from the
# start. After the pull-down currents of macro::initial end, the supply
# current comes within 0.1% of its level by 8 ns at tt, so it is averaged
# over the last nanosecond of 10 ns and compared with the nanosecond
# before. The step stays at 50 ps, because at 200 ps the two windows
# differed by 1.6% and at 100 ps the figure came out 0.25% high. The
# run's times go to the log through rusage.
proc leakage::deck {run} {
    variable step
    variable stop
    variable window
    set vdd [dict get $run vdd]
    set late  [expr {$stop - $window}]
    set early [expr {$stop - 2 * $window}]

    set lines [list "* standby current of the macro at [dict get $run corner]" \
        ".include [dict get $run header]" ".include [dict get $run netlist]" "VVDD vdd 0 $vdd"]
    set pins {clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3}
    foreach pin $pins {
        lappend lines "V[string toupper $pin] $pin 0 0"
    }
    lappend lines "xmacro [join $pins] q0 q1 q2 q3 vdd 0 sram16x16"
    lappend lines {*}[macro::initial $vdd [macro::checkerboard] 0]

    # Solver, operating point and GMIN
    # KLU took 31 s of CPU time against 51 s for Sparse 1.3 in a 12 ns run
    # at tt with the earlier 2 uA push currents. The operating point goes
    # straight to gmin stepping, because the plain Newton start failed
    # there and cost 101 of its 226 iterations. GMIN is cut from 1 pS,
    # which would put about 1 pA across every junction.
    lappend lines ".option klu noopiter" ".option gmin=1e-15"

    lappend lines ".save i(vvdd)" [format ".tran %g %g" $step $stop] ".control" run \
        [format "meas tran early avg i(vvdd) from=%.4gn to=%.4gn" [expr {$early * 1e9}] [expr {$late * 1e9}]] \
        [format "meas tran late avg i(vvdd) from=%.4gn to=%.4gn" [expr {$late * 1e9}] [expr {$stop * 1e9}]] \
        "rusage all" quit ".endc" ".end"
    join $lines \n
}

# standby_na from the log's values. The supply must deliver current in
# both windows, and the two must agree within `drift` of the later one.
proc leakage::figures {values} {
    variable drift
    set early [macro::need $values early]
    set late  [macro::need $values late]
    foreach {name value} [list early $early late $late] {
        if {$value >= 0} {
            error "the supply takes no current in the $name window: [format %.4g $value] A"
        }
    }
    set change [expr {abs($late - $early) / abs($late)}]
    if {$change > $drift} {
        error [format "the supply current has not settled: %.4g A, then %.4g A (%.2f%%, more than %.2f%%)" \
            $early $late [expr {100 * $change}] [expr {100 * $drift}]]
    }
    dict create standby_na [expr {-1e9 * $late}]
}

# Fails where ngspice fell back to a transient operating point, since that
# point need not hold the stored data
proc leakage::settled {log} {
    if {[regexp -line {^.*(stepping failed|Transient op started).*$} $log line]} {
        error "the operating point did not converge: [string trim $line]"
    }
}

proc leakage::standby {log} {
    settled $log
    figures [macro::values $log]
}

proc leakage::main {} {
    set run [macro::environment]
    set log [macro::simulate [dict get $run folder] [deck $run]]
    macro::checkStates $log [macro::checkerboard] [dict get $run vdd]
    dict for {name value} [standby $log] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch leakage::main message]} {
        puts stderr "leakage: $message"
        exit 1
    }
}
