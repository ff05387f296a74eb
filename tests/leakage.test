# ----------------------------------------------------------------------------
# leakage.test   standby figure of the macro bench and its count
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases leakage]
set argv0 [file join $root tests leakage.test]
source [file join $root bench leakage run.tcl]
source [file join $root bench leakage count.tcl]

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc standby {name} {
    format %.4f [dict get [leakage::standby [case $name.txt]] standby_na]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed: $message"
}

proc devices {name cell nets} {
    count::flatten [count::parse [case $name.spice]] $cell xdut $nets
}

# Kinds and counts of a classification, as model, size and count
proc summary {found} {
    set rows {}
    dict for {kind number} [dict get $found counts] {
        lappend rows [list [lindex $kind 0] [count::Size $kind] $number]
    }
    lsort $rows
}

# ----------------------------------------------------------------------------
# Bench figure
# ----------------------------------------------------------------------------

test leakage-settled {the later window gives standby_na} -body {
    standby settled
} -result 44.0731

test leakage-drift-inside {a drift of 0.99% passes} -body {
    standby drift_inside
} -result 44.0731

test leakage-drift-above {an earlier window 1.01% above the later one fails} -body {
    failure {standby drift_above}
} -match glob -result {the supply current has not settled: * (1.01%, more than 1.00%)}

test leakage-drift-below {an earlier window 1.01% below the later one fails} -body {
    failure {standby drift_below}
} -match glob -result {the supply current has not settled: * (1.01%, more than 1.00%)}

test leakage-late-positive {a supply that takes in current fails} -body {
    failure {standby late_positive}
} -result {the supply takes no current in the early window: 1e-15 A}

test leakage-early-zero {no current in the earlier window fails} -body {
    failure {standby early_zero}
} -result {the supply takes no current in the early window: 0 A}

test leakage-late-zero {no current in the later window fails} -body {
    failure {standby late_zero}
} -result {the supply takes no current in the late window: 0 A}

test leakage-fallback {an operating point reached by a transient fails} -body {
    failure {standby fallback}
} -result {the operating point did not converge: Warning: Transient op started}

test leakage-missing {a log without the later window fails} -body {
    failure {standby missing}
} -result {no figure late in the log}

test leakage-garbled {a window that is not a number fails} -body {
    failure {standby garbled}
} -result {figure late is '-4.4o7305e-08', not a number}

test leakage-empty {an empty log fails} -body {
    failure {standby empty}
} -result {no figure early in the log}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

test leakage-flatten {continuations, quotes, capacitors and multipliers} -body {
    set result {}
    foreach device [devices pair pair {in out vdd 0}] {
        lassign $device name model polarity d g s b w l multiplier
        lappend result [list $name $polarity $d $g $s $b $w $l $multiplier]
    }
    join $result \n
} -result [join {
    {xdut.x1.xn n xdut.mid in 0 0 0.42 0.15 1}
    {xdut.x1.xp p xdut.mid in vdd vdd 1.00 0.50 2}
    {xdut.x2.xpa p out xdut.mid vdd vdd 1.00 0.50 1}
    {xdut.x2.xpb p out in vdd vdd 1.00 0.50 1}
    {xdut.x2.xna n out xdut.mid xdut.x2.mid 0 0.42 0.15 1}
    {xdut.x2.xnb n xdut.x2.mid in 0 0 0.42 0.15 1}
} \n]

test leakage-garbled-width {a width that is not a number fails} -body {
    failure {devices garbled_width inv {a y vdd 0}}
} -result {xdut.xn: w is '0.4o', not a positive number}

test leakage-no-width {a device without a width fails} -body {
    failure {devices no_width inv {a y vdd 0}}
} -result {xdut.xn: no w}

test leakage-resistor {an element that is not a call or a capacitor fails} -body {
    failure {devices resistor inv {a y vdd 0}}
} -result {line 5: element r1 is not a subcircuit call or a capacitor}

test leakage-no-ends {a subcircuit without .ends fails} -body {
    failure {devices no_ends inv {a y vdd 0}}
} -result {subcircuit inv has no .ends}

test leakage-unknown-cell {a call of a missing subcircuit fails} -body {
    failure {devices unknown_cell pair {in out vdd 0}}
} -result {no subcircuit inv}

test leakage-short-call {a call with too few nets fails} -body {
    failure {devices short_call pair {in out vdd 0}}
} -result {xdut.x1: inv has 4 ports, given 3 nets}

test leakage-diode {a kit device that is not a transistor fails} -body {
    failure {devices diode clamp {a 0}}
} -result {xdut.xd: model sky130_fd_pr__diode_pw2nd_05v5 is not a nfet or pfet}

test leakage-no-netlist {a missing netlist fails} -body {
    failure {devices no_such_netlist pair {in out vdd 0}}
} -match glob -result {couldn't open *no_such_netlist.spice*}

# ----------------------------------------------------------------------------
# Standby levels and classes
# ----------------------------------------------------------------------------

test leakage-levels-low {levels through the inverter and the NAND2, input low} -body {
    set levels [count::levels [devices pair pair {in out vdd 0}] {vdd 1 0 0 in 0}]
    lmap net {xdut.mid out xdut.x2.mid} {dict get $levels $net}
} -result {1 1 1}

test leakage-classes-low {input low: the inverter's nfet and the NAND2's lower nfet} -body {
    set devices [devices pair pair {in out vdd 0}]
    summary [count::classify $devices [count::levels $devices {vdd 1 0 0 in 0}]]
} -result {{sky130_fd_pr__nfet_01v8 0.42/0.15 2}}

test leakage-classes-high {input high: the inverter's pfet twice over and the NAND2's upper nfet} -body {
    set devices [devices pair pair {in out vdd 0}]
    summary [count::classify $devices [count::levels $devices {vdd 1 0 0 in 1}]]
} -result {{sky130_fd_pr__nfet_01v8 0.42/0.15 1} {sky130_fd_pr__pfet_01v8_lvt 1.00/0.50 2}}

test leakage-open-stack {both nfets of an off stack are left out} -body {
    set devices [devices pair nand2 {a b y vdd 0}]
    set found [count::classify $devices [count::levels $devices {vdd 1 0 0 a 0 b 0}]]
    list [summary $found] [dict get $found open]
} -result {{} {xdut.xna xdut.xnb}}

test leakage-fight {a seed against a conducting device fails} -body {
    failure {count::levels [devices pair pair {in out vdd 0}] {vdd 1 0 0 in 0 xdut.mid 0}}
} -match glob -result {nets xdut.mid (low) and * (high) are joined by conducting devices}

test leakage-seeds {the checkerboard and latch seeds of the bench} -body {
    set seeds [count::seeds 1.0]
    lmap net {xmacro.xr0c0.q xmacro.xr0c0.qb xmacro.xr0c1.q xmacro.xr1c0.q ce vdd 0 q0 xmacro.se} {
        dict get $seeds $net
    }
} -result {0 1 1 1 0 1 0 0 0}

test leakage-seeds-again {a second call gives the same seeds} -body {
    expr {[count::seeds 1.0] eq [count::seeds 1.0]}
} -result 1

test leakage-macro {the macro netlist settles in standby with bitlines high and wordlines low} -body {
    set channel [open [file join $root build netlist sram16x16.spice] r]
    set text [read $channel]
    close $channel
    set devices [count::flatten [count::parse $text] sram16x16 xmacro $count::pins]
    set levels [count::levels $devices [count::seeds 1.0]]
    lmap net {xmacro.bl0 xmacro.blb15 xmacro.wl0 xmacro.wl15} {dict get $levels $net}
} -result {1 1 0 0}

test leakage-blocks {devices are grouped by the block of the macro} -body {
    lmap name {xmacro.xr15c3.xpg1 xmacro.xs2.xwd.xp xmacro.xctl.xlogic.xh_1 xmacro.xrow.xheader.xh_1} {
        count::Block $name
    }
} -result {array slices control row}

test leakage-block-unknown {a device outside the blocks of the macro fails} -body {
    failure {count::Block xmacro.xspare.xn}
} -result {device xmacro.xspare.xn is in no block of the macro}

# ----------------------------------------------------------------------------
# Off currents and the sum
# ----------------------------------------------------------------------------

test leakage-device {the off current of a one-device run} -body {
    count::current [case device.txt]
} -result 3.386416e-10

test leakage-device-zero {a zero off current fails} -body {
    failure {count::current [case device_zero.txt]}
} -result {off current 0 A is not positive}

test leakage-device-negative {a negative off current fails} -body {
    failure {count::current [case device_negative.txt]}
} -result {off current -2.5e-12 A is not positive}

test leakage-device-missing {a run without its figure fails} -body {
    failure {count::current [case device_missing.txt]}
} -result {no figure ioff in the log}

test leakage-device-garbled {an off current that is not a number fails} -body {
    failure {count::current [case device_garbled.txt]}
} -result {figure ioff is '3.38o6416e-10', not a number}

set wide   {sky130_fd_pr__pfet_01v8_lvt {w 2.00 l 0.50}}
set narrow {sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15}}

test leakage-terms-first {the larger term first, given first} -body {
    set terms [count::terms [dict create $wide 48 $narrow 40] [dict create $wide 3.4e-10 $narrow 1.7e-14]]
    list [lmap term $terms {lindex $term 0 0}] [format %.6g [count::total $terms]]
} -result {{sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8} 1.63207e-08}

test leakage-terms-second {the larger term first, given second} -body {
    set terms [count::terms [dict create $narrow 40 $wide 48] [dict create $narrow 1.7e-14 $wide 3.4e-10]]
    list [lmap term $terms {lindex $term 0 0}] [format %.6g [count::total $terms]]
} -result {{sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8} 1.63207e-08}

test leakage-terms-no-current {a kind without its off current fails} -body {
    failure {count::terms [dict create $wide 48 $narrow 40] [dict create $wide 3.4e-10]}
} -result {no off current of sky130_fd_pr__nfet_01v8 0.42/0.15}

test leakage-terms-garbled {an off current that is not a number fails} -body {
    failure {count::terms [dict create $wide 48] [dict create $wide 3.4o-10]}
} -result {off current of sky130_fd_pr__pfet_01v8_lvt 2.00/0.50 is '3.4o-10', not a positive number}

test leakage-terms-none {a count with no device fails} -body {
    failure {count::terms {} {}}
} -result {no device is off with VDD across it}

test leakage-agree-high-inside {a count 1.39 times the bench passes} -body {
    format %.2f [count::compare 61.26 44.07]
} -result 1.39

test leakage-agree-high-past {a count 1.41 times the bench fails} -body {
    failure {count::compare 62.14 44.07}
} -result {the count, 62.14 nA, and the bench, 44.07 nA, differ by more than a factor of 1.4}

test leakage-agree-low-inside {a count 1/1.39 of the bench passes} -body {
    format %.4f [count::compare 31.71 44.07]
} -result 0.7195

test leakage-agree-low-past {a count 1/1.41 of the bench fails} -body {
    failure {count::compare 31.26 44.07}
} -result {the count, 31.26 nA, and the bench, 44.07 nA, differ by more than a factor of 1.4}

test leakage-agree-garbled {a bench figure that is not a number fails} -body {
    failure {count::compare 43.14 44.o7}
} -result {the bench's figure '44.o7' is not a positive number}

test leakage-agree-zero {a zero bench figure fails} -body {
    failure {count::compare 43.14 0}
} -result {the bench's figure '0' is not a positive number}

cleanupTests
