# ----------------------------------------------------------------------------
# count.tcl   standby current counted device by device
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bench lib macro.tcl]

namespace eval count {
    variable top   sram16x16
    variable pins  {clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0}
    variable low   {clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3}
    variable agree 1.4
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Subcircuits of a netlist as a dict, name to {ports PORTS elements LIST},
# each element {name nodes cell parameters}. Names are taken in lower case.
# Capacitors are dropped, since they carry no current in standby, and any
# other element that is not a subcircuit call fails.
proc count::parse {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "a continuation line starts the netlist"
            }
            lset lines end end "[lindex $lines end end] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set cells [dict create]
    set current ""
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [Words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "line $number: .subckt inside $current"
            }
            set current [string tolower [lindex $words 1]]
            if {$current eq ""} {
                error "line $number: .subckt without a name"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports [string tolower $word]
                }
            }
            dict set cells $current [dict create ports $ports elements {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "line $number: .ends outside a subcircuit"
            }
            set current ""
        } elseif {[string index $first 0] eq "."} {
            continue
        } elseif {$current eq ""} {
            error "line $number: element $first outside a subcircuit"
        } elseif {[string index $first 0] eq "c"} {
            continue
        } elseif {[string index $first 0] eq "x"} {
            set nodes {}
            set parameters [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set parameters [string tolower $key] $value
                } elseif {[dict size $parameters]} {
                    error "line $number: node $word after the parameters of $first"
                } else {
                    lappend nodes [string tolower $word]
                }
            }
            if {[llength $nodes] < 2} {
                error "line $number: $first has no subcircuit"
            }
            dict with cells $current {
                lappend elements [list $first [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
            }
        } else {
            error "line $number: element $first is not a subcircuit call or a capacitor"
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $cells
}

# Words of a line, with a quoted expression kept whole
proc count::Words {line} {
    regexp -all -inline {(?:[^\s']|'[^']*')+} $line
}

# Devices of `cell` placed as `name` on `nets`, each {name model polarity d g
# s b w l multiplier parameters}, with nets named as ngspice names them
proc count::flatten {cells cell name nets} {
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nets]} {
        error "$name: $cell has [llength $ports] ports, given [llength $nets] nets"
    }
    set map [dict create 0 0]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set devices {}
    foreach element [dict get $cells $cell elements] {
        lassign $element instance nodes child parameters
        set local {}
        foreach node $nodes {
            if {![dict exists $map $node]} {
                dict set map $node $name.$node
            }
            lappend local [dict get $map $node]
        }
        if {[string match sky130_fd_pr__* $child]} {
            lappend devices [Device $name.$instance $child $local $parameters]
        } else {
            lappend devices {*}[flatten $cells $child $name.$instance $local]
        }
    }
    return $devices
}

proc count::Device {name model nets parameters} {
    if {[string match *nfet* $model]} {
        set polarity n
    } elseif {[string match *pfet* $model]} {
        set polarity p
    } else {
        error "$name: model $model is not a nfet or pfet"
    }
    if {[llength $nets] != 4} {
        error "$name: $model needs 4 nets, has [llength $nets]"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$name: no $key"
        }
        if {![string is double -strict [dict get $parameters $key]] || [dict get $parameters $key] <= 0} {
            error "$name: $key is '[dict get $parameters $key]', not a positive number"
        }
    }
    set multiplier 1
    foreach key {m mult} {
        if {[dict exists $parameters $key]} {
            set value [dict get $parameters $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "$name: $key is '$value', not a whole number"
            }
            set multiplier [expr {$multiplier * $value}]
        }
    }
    lassign $nets d g s b
    list $name $model $polarity $d $g $s $b [dict get $parameters w] [dict get $parameters l] \
        $multiplier [dict remove $parameters m mult]
}

# ----------------------------------------------------------------------------
# Standby levels
# ----------------------------------------------------------------------------

# Logic levels that the bench sets: the rails, the low inputs, and the
# cells and latches that macro::initial pulls low or sets with .ic
proc count::seeds {vdd} {
    variable low
    set levels [dict create vdd 1 0 0]
    foreach pin $low {
        dict set levels $pin 0
    }
    foreach line [macro::initial $vdd [macro::checkerboard] 0] {
        if {[regexp {^Ipush\d+ (\S+)\.(q|qb) 0 pwl\(0 [0-9.e+-]+ } $line -> cell side]} {
            set cell [string tolower $cell]
            dict set levels $cell.$side 0
            dict set levels $cell.[expr {$side eq "q" ? "qb" : "q"}] 1
        } elseif {[string match .ic* $line]} {
            foreach {- net value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $line] {
                dict set levels [string tolower $net] [expr {$value > $vdd / 2.0}]
            }
        } else {
            error "line of macro::initial not understood: $line"
        }
    }
    return $levels
}

# Switch-level levels of the standby state. A device conducts when its
# gate is known and turns it on; each group of nets joined by conducting
# devices takes the level of the known nets in it. Two levels in one group
# fail, because in a static CMOS state no device fights another. A net of
# a group with no known net, such as the switched rail VVDD or the middle
# of an off stack, stays unknown.
proc count::levels {devices seeds} {
    set known $seeds
    while 1 {
        set links [dict create]
        foreach device $devices {
            lassign $device name - polarity d g s
            if {![dict exists $known $g]} {
                continue
            }
            if {[dict get $known $g] == ($polarity eq "n")} {
                dict lappend links $d $s
                dict lappend links $s $d
            }
        }
        set seen [dict create]
        set added 0
        dict for {start -} $links {
            if {[dict exists $seen $start]} {
                continue
            }
            set group {}
            set stack [list $start]
            dict set seen $start 1
            while {[llength $stack]} {
                set net [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                lappend group $net
                foreach next [dict get $links $net] {
                    if {![dict exists $seen $next]} {
                        dict set seen $next 1
                        lappend stack $next
                    }
                }
            }
            set found {}
            foreach net $group {
                if {[dict exists $known $net]} {
                    dict set found [dict get $known $net] $net
                }
            }
            if {[dict size $found] > 1} {
                error "nets [dict get $found 0] (low) and [dict get $found 1] (high) are joined by conducting devices"
            }
            if {[dict size $found] == 1} {
                set level [lindex [dict keys $found] 0]
                foreach net $group {
                    if {![dict exists $known $net]} {
                        dict set known $net $level
                        incr added
                    }
                }
            }
        }
        if {!$added} {
            return $known
        }
    }
}

# Devices that are off with VDD across them, counted by kind (model and
# parameters), and the devices left out. A device is counted when its gate
# is at the level of one channel terminal and the other terminal is at the
# other rail. Not modelled: devices with a gate or channel terminal of
# unknown level (stacks of two off devices, and the headers and loads of
# the switched rails VVDD, which float between the rails in standby),
# junction leakage of devices that are not counted, gate leakage, and the
# lower leakage of a device whose drain sits a threshold short of a rail.
proc count::classify {devices levels} {
    set counts [dict create]
    set open {}
    foreach device $devices {
        lassign $device name model polarity d g s - w l multiplier parameters
        if {![dict exists $levels $g] || ![dict exists $levels $d] || ![dict exists $levels $s]} {
            if {[dict exists $levels $g] && [dict get $levels $g] == ($polarity eq "n")} {
                continue
            }
            lappend open $name
            continue
        }
        set gate [dict get $levels $g]
        if {$gate == ($polarity eq "n") || [dict get $levels $d] == [dict get $levels $s]} {
            continue
        }
        set kind [list $model $parameters]
        dict incr counts $kind $multiplier
    }
    dict create counts $counts open $open
}

# ----------------------------------------------------------------------------
# Off currents
# ----------------------------------------------------------------------------

# Deck of one device off with VDD across it, gate and bulk at its source
proc count::deck {header vdd kind} {
    lassign $kind model parameters
    set text {}
    dict for {key value} $parameters {
        lappend text $key=$value
    }
    if {[string match *nfet* $model]} {
        set nodes "vdd 0 0 0"
    } else {
        set nodes "0 vdd vdd vdd"
    }
    join [list "* off current of $model [Size $kind]" ".include $header" ".option gmin=1e-15" \
        "VVDD vdd 0 $vdd" "Xdut $nodes $model [join $text]" ".control" op \
        "let ioff = -i(vvdd)" "print ioff" quit ".endc" ".end"] \n
}

proc count::Size {kind} {
    set parameters [lindex $kind 1]
    format "%s/%s" [dict get $parameters w] [dict get $parameters l]
}

# Off current of one device run, which must be a positive number
proc count::current {log} {
    set value [macro::need [macro::values $log] ioff]
    if {$value <= 0} {
        error "off current [format %.4g $value] A is not positive"
    }
    return $value
}

# Terms of the sum, each {kind count current product}, largest first
proc count::terms {counts currents} {
    set terms {}
    dict for {kind number} $counts {
        if {![dict exists $currents $kind]} {
            error "no off current of [lindex $kind 0] [Size $kind]"
        }
        set current [dict get $currents $kind]
        if {![string is double -strict $current] || $current <= 0} {
            error "off current of [lindex $kind 0] [Size $kind] is '$current', not a positive number"
        }
        lappend terms [list $kind $number $current [expr {$number * $current}]]
    }
    if {![llength $terms]} {
        error "no device is off with VDD across it"
    }
    lsort -real -decreasing -index 3 $terms
}

# Share of the count in each block of the macro
proc count::blocks {devices levels currents} {
    set shares [dict create]
    foreach device $devices {
        set found [classify [list $device] $levels]
        dict for {kind number} [dict get $found counts] {
            set block [Block [lindex $device 0]]
            if {![dict exists $shares $block]} {
                dict set shares $block 0.0
            }
            dict set shares $block [expr {[dict get $shares $block] + $number * [dict get $currents $kind]}]
        }
    }
    return $shares
}

proc count::Block {name} {
    set part [lindex [split $name .] 1]
    if {[regexp {^xr\d+c\d+$} $part]} {
        return array
    } elseif {[regexp {^xs\d+$} $part]} {
        return slices
    }
    set blocks {xctl control xrow row}
    if {![dict exists $blocks $part]} {
        error "device $name is in no block of the macro"
    }
    dict get $blocks $part
}

proc count::total {terms} {
    set sum 0.0
    foreach term $terms {
        set sum [expr {$sum + [lindex $term 3]}]
    }
    return $sum
}

# Ratio of the count to the bench's figure, which must lie within a
# factor of `agree` either way
proc count::compare {counted bench} {
    variable agree
    foreach {name value} [list count $counted bench $bench] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the $name's figure '$value' is not a positive number"
        }
    }
    set ratio [expr {double($counted) / $bench}]
    if {$ratio > $agree || $ratio < 1.0 / $agree} {
        error [format "the count, %.4g nA, and the bench, %.4g nA, differ by more than a factor of %g" \
            $counted $bench $agree]
    }
    return $ratio
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc count::main {arguments} {
    variable top
    variable pins
    if {[llength $arguments] > 1} {
        error "usage: count.tcl ?STANDBY_NA?"
    }
    set run [macro::environment]
    set vdd [dict get $run vdd]
    set channel [open [dict get $run netlist] r]
    set text [read $channel]
    close $channel

    set devices [flatten [parse $text] $top xmacro $pins]
    set levels [levels $devices [seeds $vdd]]
    set found [classify $devices $levels]

    # One run of each kind
    set currents [dict create]
    set index 0
    dict for {kind -} [dict get $found counts] {
        set folder [file join [dict get $run folder] device[incr index]]
        file mkdir $folder
        set log [macro::simulate $folder [deck [dict get $run header] $vdd $kind]]
        dict set currents $kind [current $log]
    }

    set terms [terms [dict get $found counts] $currents]
    set counted [expr {1e9 * [total $terms]}]
    foreach term $terms {
        lassign $term kind number current product
        puts [format "%-28s %-12s %4d x %8.4f pA = %8.4f nA" [lindex $kind 0] [Size $kind] $number \
            [expr {1e12 * $current}] [expr {1e9 * $product}]]
    }
    dict for {block share} [blocks $devices $levels $currents] {
        puts [format "%s_na = %.6g" $block [expr {1e9 * $share}]]
    }
    puts [format "devices = %d" [llength $devices]]
    puts [format "not_modelled = %d" [llength [dict get $found open]]]
    puts [format "counted_na = %.6g" $counted]
    if {[llength $arguments]} {
        puts [format "ratio = %.4f" [compare $counted [lindex $arguments 0]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {count::main $argv} message]} {
        puts stderr "count: $message"
        exit 1
    }
}
