# ----------------------------------------------------------------------------
# row_check.tcl   hand figures beside the row periphery benches
# ----------------------------------------------------------------------------
#
#   tclsh study/row_check.tcl [samples]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study runs.tcl]
source [file join $root bench lib curves.tcl]
source [file join $root bench lib edges.tcl]

if {[info exists env(PDK_ROOT)]} {
    set pdkRoot $env(PDK_ROOT)
} else {
    set pdkRoot /opt/pdk
}
set library [file join $pdkRoot sky130A libs.tech combined sky130.lib.spice]

# Run settings
set vdd       1.0
set config    signoff/sram16x16.toml
set samples   [expr {[llength $argv] ? [lindex $argv 0] : 50}]
set parallel  [exec nproc]
set address   {0 1 0 1}
set awake     0.95
set close     1.5
set limit     2.0

# Spread of the difference of two chains of three lvt FO4 inverters, 50
# pairs, as {least greatest} in ps (Architecture and plan of record,
# Section 2.2)
set chainSigma {
    tt      {19 20}
    sf_cold {24 32}
}

set folder [file join $root build study row_check]

proc fail {message} {
    puts stderr "row_check: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# Lines of a SPICE file in lower case, continuations joined, comments and
# control blocks dropped
proc spiceLines {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set lines {}
    set control 0
    foreach line [split [string tolower [slurp $path]] \n] {
        set line [string trim $line]
        if {$line eq ".control"} {
            set control 1
        } elseif {$line eq ".endc"} {
            set control 0
        } elseif {$control || $line eq "" || [string index $line 0] eq "*"} {
            continue
        } elseif {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path: continuation without a line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Tokens of a line, a quoted expression kept whole
proc tokens {line} {
    regexp -all -inline {[^\s']*'[^']*'[^\s']*|\S+} $line
}

# Subcircuits as {name {ports elements}} and the elements outside them
proc readNetlist {paths} {
    set subckts [dict create]
    set top {}
    foreach path $paths {
        set current ""
        foreach line [spiceLines $path] {
            set fields [tokens $line]
            set first [lindex $fields 0]
            if {$first eq ".subckt"} {
                set current [lindex $fields 1]
                if {![dict exists $subckts $current]} {
                    dict set subckts $current [list [lrange $fields 2 end] {}]
                    set fresh 1
                } else {
                    set fresh 0
                }
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {[string index $first 0] eq "x"} {
                if {$current eq ""} {
                    lappend top $fields
                } elseif {$fresh} {
                    lassign [dict get $subckts $current] ports elements
                    lappend elements $fields
                    dict set subckts $current [list $ports $elements]
                }
            }
        }
    }
    list $subckts $top
}

# Kit devices below a list of elements, as dicts of name, model, w, l (um),
# the instance parameters as written and nodes d g s b, with node names
# from the top
proc flatten {subckts elements prefix map} {
    set devices {}
    foreach fields $elements {
        set name $prefix[lindex $fields 0]
        set index [lsearch -regexp $fields {^sky130_fd_pr__}]
        if {$index >= 0} {
            set nodes {}
            foreach node [lrange $fields 1 4] {
                lappend nodes [localNode $node $prefix $map]
            }
            set parameters [dict create m 1 mult 1]
            foreach field [lrange $fields [expr {$index + 1}] end] {
                if {[regexp {^(w|l|m|mult)=([0-9.e+-]+)$} $field -> key value]} {
                    dict set parameters $key $value
                }
            }
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    fail "device $name has no $key"
                }
            }
            set width [expr {[dict get $parameters w] * [dict get $parameters m] * [dict get $parameters mult]}]
            set device [dict create name $name model [string range [lindex $fields $index] 14 end] \
                w $width l [dict get $parameters l] \
                geometry [regsub -all {\s+} [join [lrange $fields [expr {$index + 1}] end]] { }]]
            lassign $nodes d g s b
            lappend devices [dict merge $device [dict create d $d g $g s $s b $b]]
            continue
        }
        set last [llength $fields]
        while {[string match *=* [lindex $fields $last-1]]} {
            incr last -1
        }
        set subckt [lindex $fields $last-1]
        if {![dict exists $subckts $subckt]} {
            fail "instance $name of $subckt, which no netlist defines"
        }
        lassign [dict get $subckts $subckt] ports inner
        set actual [lrange $fields 1 $last-2]
        if {[llength $actual] != [llength $ports]} {
            fail "instance $name has [llength $actual] nodes, $subckt [llength $ports] ports"
        }
        set innerMap [dict create]
        foreach port $ports node $actual {
            dict set innerMap $port [localNode $node $prefix $map]
        }
        lappend devices {*}[flatten $subckts $inner $name. $innerMap]
    }
    return $devices
}

proc localNode {node prefix map} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node in {0 gnd}} {
        return 0
    }
    return $prefix$node
}

proc isPfet {device} {
    string match pfet* [dict get $device model]
}

# Distinct sizes of a list of devices, as model/w/l keys
proc sizeKey {device} {
    join [list [dict get $device model] [dict get $device w] [dict get $device l]] /
}

# Instance parameters of each size, so that the one-device runs carry the
# diffusion areas and perimeters of the netlists
set geometry [dict create]
proc register {devices} {
    global geometry
    foreach device $devices {
        set key [sizeKey $device]
        set text [dict get $device geometry]
        if {[dict exists $geometry $key] && [dict get $geometry $key] ne $text} {
            fail "devices of size $key carry different parameters"
        }
        dict set geometry $key $text
    }
}

# Chains of nfets in series, joined at nodes that no gate, pfet or third
# device touches, each as {devices top bottom} from the end away from VSS
proc stacks {devices} {
    set slots [dict create]
    set touched [dict create]
    set index 0
    foreach device $devices {
        foreach terminal {d s} {
            if {[isPfet $device]} {
                dict set touched [dict get $device $terminal] 1
            } else {
                dict lappend slots [dict get $device $terminal] $index
            }
        }
        dict set touched [dict get $device g] 1
        incr index
    }
    set inner [dict create]
    dict for {node members} $slots {
        if {[llength $members] == 2 && [lindex $members 0] != [lindex $members 1]
                && ![dict exists $touched $node] && $node ni {0 vdd}} {
            dict set inner $node $members
        }
    }

    # Walk each chain from one of its ends
    set chains {}
    set seen [dict create]
    set index -1
    foreach device $devices {
        incr index
        if {[isPfet $device] || [dict exists $seen $index]} {
            continue
        }
        set ends [lmap terminal {d s} {dict exists $inner [dict get $device $terminal]}]
        if {[tcl::mathop::+ {*}$ends] != 1} {
            continue
        }
        set members {}
        set current $index
        set from ""
        while 1 {
            dict set seen $current 1
            set member [lindex $devices $current]
            lappend members $member
            set next ""
            foreach terminal {d s} {
                set node [dict get $member $terminal]
                if {$node ne $from && [dict exists $inner $node]} {
                    set next $node
                } elseif {$node ne $from} {
                    set outer $node
                }
            }
            if {$next eq ""} {
                break
            }
            if {$from eq ""} {
                set top $outer
            }
            set pair [dict get $inner $next]
            set current [lindex $pair [expr {[lindex $pair 0] == $current}]]
            set from $next
        }
        set bottom $outer
        if {$top eq "0"} {
            set members [lreverse $members]
            lassign [list $bottom $top] top bottom
        }
        lappend chains [dict create devices $members top $top bottom $bottom]
    }
    return $chains
}

# ----------------------------------------------------------------------------
# One-device and one-stack runs
# ----------------------------------------------------------------------------

# Deck of one device at one test. Every test echoes "value NAME NUMBER".
# off: channel and drain junction currents at |Vds| = VDD, Vgs = 0
# sweep: drain current against drain voltage at |Vgs| = VDD, in curve.txt
# diode: drain current against the level of gate and drain tied, the source
# on its rail, in curve.txt
# current: drain current at `bias`, the levels of d g s b
# gate, diffusion: charge that terminal takes against its level as it
# ramps 0 to VDD in 1 ns, in curve.txt, the others at the off level unless
# `bias` gives drain and source
# GMIN is cut from 1 pS as in the standby benches, or it would stand for
# the junction current.
proc deviceDeck {key test bias} {
    global vdd library geometry
    lassign [split $key /] model w l
    set pfet [string match pfet* $model]
    set rail [expr {$pfet ? $vdd : 0}]
    set other [expr {$pfet ? 0 : $vdd}]
    set ramp "pwl(0 0 0.1n 0 1.1n $vdd)"
    set gate g
    switch -- $test {
        off       {set levels [list $other $rail $rail $rail]}
        sweep     {set levels [list $other $other $rail $rail]}
        diode     {set levels [list 0 "" $rail $rail]; set gate d}
        current   {set levels $bias}
        gate      {set levels [list $rail $ramp $rail $rail]}
        diffusion {set levels [list $ramp $rail $rail $rail]}
        default   {fail "no device test $test"}
    }
    if {$test in {gate diffusion} && $bias ne ""} {
        lassign $bias drain source
        lset levels 0 $drain
        lset levels 2 $source
    }
    set lines [list "* row_check: $model $w/$l, $test" ".lib $library tt" ".temp 27" ".option gmin=1e-15"]
    foreach terminal {d g s b} level $levels {
        if {$level ne ""} {
            lappend lines "v$terminal $terminal 0 $level"
        }
    }
    lappend lines "x1 d $gate s b sky130_fd_pr__$model [dict get $geometry $key]" .control
    switch -- $test {
        off {
            lappend lines op "let channel = abs(i(vs))" "let junction = abs(i(vb))" \
                {echo value channel $&channel} {echo value junction $&junction}
        }
        current {
            lappend lines op "let current = abs(i(vd))" {echo value current $&current}
        }
        sweep - diode {
            lappend lines "dc vd 0 $vdd [expr {$vdd / 100.0}]" "let current = abs(i(vd))" \
                "wrdata curve.txt current" "let points = length(current)" {echo value points $&points}
        }
        default {
            set terminal [expr {$test eq "gate" ? "g" : "d"}]
            lappend lines "tran 1p 1.3n 0 1p" "let charge = -integ(i(v$terminal))" \
                "let last = length(charge) - 1" "let capacitance = charge\[last\] / $vdd" \
                {echo value capacitance $&capacitance} "let level = v($terminal)" "setscale level" \
                "wrdata curve.txt charge"
        }
    }
    lappend lines .endc .end
    join $lines \n
}

# Deck of a stack of nfets, given as {key gate body} from the drain end,
# between the levels drain and source, that echoes the stack's current
proc stackDeck {title stack drain source} {
    global library geometry
    set lines [list "* row_check: $title" ".lib $library tt" ".temp 27" ".option gmin=1e-15" "vdrain n0 0 $drain"]
    set index 0
    foreach member $stack {
        lassign $member key gate body
        set next [expr {$index + 1}]
        lappend lines "vg$index g$index 0 $gate" "vb$index b$index 0 $body" \
            "x$index n$index g$index n$next b$index sky130_fd_pr__[lindex [split $key /] 0] [dict get $geometry $key]"
        set index $next
    }
    lappend lines "vsource n$index 0 $source" .control op "let current = abs(i(vdrain))" \
        {echo value current $&current} .endc .end
    join $lines \n
}

proc runName {key test {tag ""}} {
    string trimright "[string map {/ _} $key]_${test}_$tag" _
}

# Runs every deck of a dict of name to deck, each in its own folder, and
# adds their values to `results`
set results [dict create]
proc runDecks {decks} {
    global folder root parallel results
    set paths {}
    dict for {name deck} $decks {
        set path [file join $folder device $name]
        file delete -force $path
        file mkdir $path
        file copy [file join $root .spiceinit] $path
        spit [file join $path deck.spice] $deck\n
        lappend paths $path
    }
    simulate $paths $parallel

    foreach name [dict keys $decks] path $paths {
        set values [dict create]
        foreach {- key value} [regexp -all -line -inline {^value (\S+) (\S+)$} [slurp [file join $path run.log]]] {
            if {![curves::number $value]} {
                fail "$path/run.log: $key is not a number: $value"
            }
            dict set values $key [expr {double($value)}]
        }
        if {[dict size $values] == 0} {
            fail "$path/run.log: no value"
        }
        dict set results $name $values
    }
}

proc measured {name value} {
    if {![dict exists $::results $name $value]} {
        fail "no $value from run $name"
    }
    dict get $::results $name $value
}

# A curve of a run, resampled on a 1 mV grid from 0 to VDD
set grids [dict create]
proc grid {name} {
    global grids folder vdd
    if {![dict exists $grids $name]} {
        set points [curves::read [file join $folder device $name curve.txt]]
        set last [expr {[llength $points] - 2}]
        set index 0
        set values {}
        for {set step 0} {$step <= 1000} {incr step} {
            set x [expr {$vdd * $step / 1000.0}]
            while {$index < $last && [lindex $points $index+1 0] < $x} {
                incr index
            }
            lassign [lindex $points $index] x0 y0
            lassign [lindex $points $index+1] x1 y1
            lappend values [expr {$x1 > $x0 ? $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0) : $y1}]
        }
        dict set grids $name $values
    }
    dict get $grids $name
}

# Value of a run's curve at a level
proc at {name level} {
    global vdd
    set values [grid $name]
    set position [expr {max(0.0, min(1000.0, 1000.0 * $level / $vdd))}]
    set index [expr {min(999, int($position))}]
    set fraction [expr {$position - $index}]
    expr {(1 - $fraction) * [lindex $values $index] + $fraction * [lindex $values $index+1]}
}

# ----------------------------------------------------------------------------
# Operating points of the row periphery
# ----------------------------------------------------------------------------

# Node voltages of row_periphery at an address {A2 A3 A4 A5}, in standby
# and awake, each as a dict of node to volts
proc states {name address} {
    global folder root vdd library
    set path [file join $folder states $name]
    file delete -force $path
    file mkdir $path
    file copy [file join $root .spiceinit] $path
    set levels {}
    foreach bit $address {
        lappend levels [expr {$bit ? "vdd" : "0"}]
    }
    set wordlines {}
    for {set row 0} {$row < 16} {incr row} {
        lappend wordlines wl$row
    }
    spit [file join $path deck.spice] [join [list \
        "* row_check: states of row_periphery at $address" \
        ".lib $library tt" ".temp 27" ".option gmin=1e-15" \
        ".include [file join $root build netlist row_periphery.spice]" \
        "vdd vdd 0 $vdd" "vceb ceb 0 $vdd" \
        "x1 $levels 0 ceb $wordlines vdd 0 row_periphery" \
        .control op "echo state standby" "print all" "alter vceb dc=0" op "echo state awake" "print all" .endc .end] \n]\n
    simulate [list $path] 1

    set state ""
    set voltages [dict create standby [dict create vdd $vdd 0 0.0] awake [dict create vdd $vdd 0 0.0]]
    foreach line [split [slurp [file join $path run.log]] \n] {
        if {[regexp {^state (\S+)$} $line -> state]} {
            continue
        }
        if {$state ne "" && [regexp {^(\S+) = (\S+)$} $line -> node value] && [curves::number $value]} {
            dict set voltages $state $node [expr {double($value)}]
        }
    }
    return $voltages
}

proc voltage {voltages node} {
    if {![dict exists $voltages $node]} {
        fail "no voltage of node $node"
    }
    dict get $voltages $node
}

# 1 when a device conducts, its gate more than half the supply past the
# lower (nfet) or higher (pfet) of drain and source
proc conducts {device voltages} {
    set gate [voltage $voltages [dict get $device g]]
    set drain [voltage $voltages [dict get $device d]]
    set source [voltage $voltages [dict get $device s]]
    if {[isPfet $device]} {
        expr {max($drain, $source) - $gate > 0.5 * $::vdd}
    } else {
        expr {$gate - min($drain, $source) > 0.5 * $::vdd}
    }
}

# Groups of nodes joined by conducting devices, as a dict of node to group
proc groups {devices voltages} {
    set parent [dict create]
    foreach device $devices {
        foreach terminal {d g s b} {
            dict set parent [dict get $device $terminal] [dict get $device $terminal]
        }
    }
    foreach device $devices {
        if {[conducts $device $voltages]} {
            set one [findGroup parent [dict get $device d]]
            set two [findGroup parent [dict get $device s]]
            if {$one ne $two} {
                dict set parent $one $two
            }
        }
    }
    set group [dict create]
    foreach node [dict keys $parent] {
        dict set group $node [findGroup parent $node]
    }
    return $group
}

proc findGroup {parentName node} {
    upvar 1 $parentName parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# ----------------------------------------------------------------------------
# Maximum flow
# ----------------------------------------------------------------------------

# Greatest flow from source to sink through undirected edges {a b capacity},
# by shortest augmenting paths
proc maxFlow {edges source sink} {
    set capacity [dict create]
    set neighbours [dict create]
    foreach edge $edges {
        lassign $edge a b amount
        if {$a eq $b} {
            continue
        }
        foreach {from to} [list $a $b $b $a] {
            if {![dict exists $capacity "$from $to"]} {
                dict set capacity "$from $to" 0.0
                dict lappend neighbours $from $to
            }
            dict set capacity "$from $to" [expr {[dict get $capacity "$from $to"] + $amount}]
        }
    }
    set total 0.0
    while 1 {
        set previous [dict create $source ""]
        set queue [list $source]
        while {[llength $queue] && ![dict exists $previous $sink]} {
            set node [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {![dict exists $neighbours $node]} {
                continue
            }
            foreach next [dict get $neighbours $node] {
                if {![dict exists $previous $next] && [dict get $capacity "$node $next"] > 0} {
                    dict set previous $next $node
                    lappend queue $next
                }
            }
        }
        if {![dict exists $previous $sink]} {
            return $total
        }
        set bottleneck Inf
        for {set node $sink} {$node ne $source} {set node [dict get $previous $node]} {
            set bottleneck [expr {min($bottleneck, [dict get $capacity "[dict get $previous $node] $node"])}]
        }
        for {set node $sink} {$node ne $source} {set node [dict get $previous $node]} {
            set back [dict get $previous $node]
            dict set capacity "$back $node" [expr {[dict get $capacity "$back $node"] - $bottleneck}]
            dict set capacity "$node $back" [expr {[dict get $capacity "$node $back"] + $bottleneck}]
        }
        set total [expr {$total + $bottleneck}]
    }
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# The study's signoff sim runs go to folders of their own, because signoff
# sim empties its output folder and the default one is shared with the
# sign-off benches.
proc benchFolder {name} {
    file join $::folder signoff $name
}

# Figures that signoff sim prints for a bench at tt, as a dict
proc benchFigures {bench} {
    global root config
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim $config $bench --schematic --corner tt --out [benchFolder $bench] 2>@1} output]
    cd $here
    if {$status} {
        fail "signoff sim $bench: $output"
    }
    if {![regexp -line "^$bench tt: (.*)\$" $output -> list]} {
        fail "signoff sim $bench printed no figures: $output"
    }
    set figures [dict create]
    foreach pair [split $list ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![curves::number $value]} {
            fail "signoff sim $bench: unparsed figure: $pair"
        }
        dict set figures $name $value
    }
    return $figures
}

# skew_ps of every mismatch sample at a corner
proc skews {corner} {
    global root config samples
    set out [benchFolder wordline_$corner]
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim $config wordline --schematic --corner $corner --samples $samples --out $out 2>@1} output]
    cd $here
    if {$status} {
        fail "signoff sim wordline at $corner: $output"
    }
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $out spec wordline ${corner}_sample_$sample post.log]
        if {![file isfile $log] || ![regexp -line {^skew_ps = (\S+)$} [slurp $log] -> value] || ![curves::number $value]} {
            fail "no skew_ps in $log"
        }
        lappend values $value
    }
    return $values
}

# skew_ps of the same samples rerun with each header replaced by a short
# from VDD to VVDD, which leaves the NAND and driver alone
proc heldSkews {corner} {
    global root folder samples parallel vdd
    set paths {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set source [file join [benchFolder wordline_$corner] spec wordline ${corner}_sample_$sample]
        set path [file join $folder held ${corner}_$sample]
        file delete -force $path
        file mkdir $path
        file copy [file join $root .spiceinit] [file join $source cells.spice] $path
        set deck [slurp [file join $source run.sp]]
        foreach copy {a b} {
            if {![regsub -line "^xheader_$copy 0 vvdd_$copy vdd wordline_header\$" $deck "vheld_$copy vvdd_$copy vdd 0" deck]} {
                fail "the wordline deck no longer holds xheader_$copy as this study expects"
            }
        }
        spit [file join $path deck.spice] $deck
        lappend paths $path
    }
    simulate $paths $parallel
    set values {}
    foreach path $paths {
        set output [exec [info nameofexecutable] [file join $root bench wordline post.tcl] $path $vdd]
        if {![regexp -line {^skew_ps = (\S+)$} $output -> value]} {
            fail "no skew_ps in $path"
        }
        lappend values $value
    }
    return $values
}

# WLEN, WLB_a, WL_a and VVDD_a of the tt run of the wordline bench, rerun
# with WLB_a and VVDD_a saved, as a dict of waves
proc wordlineWaves {} {
    global root folder
    set source [file join [benchFolder wordline] spec wordline tt]
    set path [file join $folder driver_stage]
    file delete -force $path
    file mkdir $path
    file copy [file join $root .spiceinit] $path
    file copy [file join $source cells.spice] $path
    set deck [slurp [file join $source run.sp]]
    if {![regsub -line {^\.save v\(wlen\) v\(wl_a\) v\(wl_b\)$} $deck {.save v(wlen) v(wl_a) v(wl_b) v(wlb_a) v(vvdd_a)} deck]
            || ![regsub -line {^wrdata wl_a.txt v\(wl_a\)$} $deck \
                "wrdata wl_a.txt v(wl_a)\nwrdata wlb_a.txt v(wlb_a)\nwrdata vvdd_a.txt v(vvdd_a)" deck]} {
        fail "the wordline deck no longer saves WL_a as this study expects"
    }
    spit [file join $path deck.spice] $deck
    simulate [list $path] 1
    set waves [dict create]
    foreach node {wlen wlb_a wl_a vvdd_a} {
        dict set waves $node [curves::read [file join $path $node.txt]]
    }
    return $waves
}

# Level of a wave at a time
proc sample {wave time} {
    lassign [lindex $wave 0] t0 y0
    foreach point [lrange $wave 1 end] {
        lassign $point t1 y1
        if {$t1 >= $time} {
            return [expr {$t1 > $t0 ? $y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0) : $y1}]
        }
        lassign $point t0 y0
    }
    return $y0
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {![file isfile $library]} {
    fail "no model library $library"
}
foreach tool {ngspice signoff} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
if {![string is integer -strict $samples] || $samples < 2} {
    fail "samples must be a whole number of at least 2, not $samples"
}
set env(OMP_NUM_THREADS) 1
file mkdir $folder

# Devices of the bench and of the cell
lassign [readNetlist [list [file join $root build bench wordline.spice]]] subckts top
set benchDevices [flatten $subckts $top "" {}]
lassign [readNetlist [list [file join $root build netlist row_periphery.spice]]] cellSubckts -

# The cell as the operating-point deck holds it, at an address {A2 A3 A4 A5}
proc cellDevices {address} {
    set element x1
    foreach bit $address {
        lappend element [expr {$bit ? "vdd" : "0"}]
    }
    lappend element 0 ceb
    for {set row 0} {$row < 16} {incr row} {
        lappend element wl$row
    }
    lappend element vdd 0 row_periphery
    flatten $::cellSubckts [list $element] "" {}
}
set wakeDevices [cellDevices $address]
register $benchDevices
register $wakeDevices

# Every size at the off, gate and diffusion tests. The access gates are
# also charged with both sides high and with one side low.
set decks [dict create]
foreach key [dict keys $geometry] {
    foreach test {off gate diffusion} {
        dict set decks [runName $key $test] [deviceDeck $key $test {}]
    }
}
foreach device $benchDevices {
    set key [sizeKey $device]
    if {[dict get $device g] eq "wl_a"} {
        dict set decks [runName $key gate high] [deviceDeck $key gate [list $vdd $vdd]]
        dict set decks [runName $key gate split] [deviceDeck $key gate [list $vdd 0]]
    }
    if {"wl_a" in [list [dict get $device d] [dict get $device s]]} {
        dict set decks [runName $key diode] [deviceDeck $key diode {}]
    }
    if {[dict get $device g] eq "0" && [dict get $device d] eq "vvdd_a"} {
        dict set decks [runName $key sweep] [deviceDeck $key sweep {}]
    }
}
puts "[dict size $decks] one-device runs of [dict size $geometry] sizes"
runDecks $decks

# ----------------------------------------------------------------------------
# Wordline rise
# ----------------------------------------------------------------------------

# Charge of a terminal between two levels. The access gates see a high
# bitline and a cell high on one side and low on the other, so they take
# the mean of both biases.
proc terminalCharge {device terminal from to} {
    set key [sizeKey $device]
    if {$terminal ne "g"} {
        set names [list [runName $key diffusion]]
    } elseif {[dict get $device g] eq "wl_a"} {
        set names [list [runName $key gate high] [runName $key gate split]]
    } else {
        set names [list [runName $key gate]]
    }
    mean [lmap name $names {expr {[at $name $to] - [at $name $from]}}]
}

# Loads of WL_a, WLB_a and VVDD_a, and the driver of WL_a
set loads [dict create wl_a {} wlb_a {} vvdd_a {}]
set pullDowns {}
set pullUps {}
foreach device $benchDevices {
    foreach terminal {g d s} {
        set node [dict get $device $terminal]
        if {[dict exists $loads $node]} {
            dict lappend loads $node [list $device $terminal]
        }
    }
    if {[dict get $device g] eq "wlb_a" && "wl_a" in [list [dict get $device d] [dict get $device s]]} {
        if {[isPfet $device]} {
            lappend pullUps $device
        } else {
            lappend pullDowns $device
        }
    }
}
if {[llength $pullUps] == 0 || [llength $pullDowns] == 0} {
    fail "no inverter from WLB_a to WL_a in the wordline bench"
}
set nandStack ""
foreach chain [stacks $benchDevices] {
    if {[dict get $chain top] eq "wlb_a" && [dict get $chain bottom] eq "0"} {
        set nandStack $chain
    }
}
if {$nandStack eq ""} {
    fail "no nfet stack from WLB_a to VSS in the wordline bench"
}

# Switching point of the driver, where its nfets and pfets, each with gate
# and drain tied, carry the same current
set switching ""
set previous ""
for {set step 0} {$step <= 1000} {incr step} {
    set level [expr {$vdd * $step / 1000.0}]
    set difference 0.0
    foreach device $pullDowns {
        set difference [expr {$difference + [at [runName [sizeKey $device] diode] $level]}]
    }
    foreach device $pullUps {
        set difference [expr {$difference - [at [runName [sizeKey $device] diode] $level]}]
    }
    if {$previous ne "" && $previous < 0 && $difference >= 0} {
        set switching [expr {$level - $vdd / 1000.0 * $difference / ($difference - $previous)}]
        break
    }
    set previous $difference
}
if {$switching eq ""} {
    fail "the driver's nfet and pfet currents do not cross"
}

# Charges of WL_a to half the supply, and of WLB_a from VDD to the switching
# point
set wordlineCharge 0.0
foreach load [dict get $loads wl_a] {
    set wordlineCharge [expr {$wordlineCharge + [terminalCharge {*}$load 0 [expr {0.5 * $vdd}]]}]
}
set wlbCharge 0.0
foreach load [dict get $loads wlb_a] {
    set wlbCharge [expr {$wlbCharge + [terminalCharge {*}$load $switching $vdd]}]
}

# Droop of VVDD_a once the wordline is at half the supply, its own
# capacitance alone supplying the charge, because the header carries
# little of it in that time
set droop 0.0
for {set step 1} {$step <= 500} {incr step} {
    set level [expr {$vdd * (1000 - $step) / 1000.0}]
    set shared 0.0
    foreach load [dict get $loads vvdd_a] {
        set shared [expr {$shared + [terminalCharge {*}$load $level $vdd]}]
    }
    if {$shared >= $wordlineCharge} {
        set droop [expr {$vdd - $level}]
        break
    }
}
if {$droop == 0} {
    fail "VVDD_a cannot supply the wordline's charge"
}

# Stack current at VDD and at the switching point, and pull-up current at
# the start of the rise and at half the supply on the drooped VVDD_a
set members [lmap device [dict get $nandStack devices] {list [sizeKey $device] $vdd 0}]
set decks [dict create \
    rise_stack_high [stackDeck "NAND stack on, drain at VDD" $members $vdd 0] \
    rise_stack_switch [stackDeck "NAND stack on, drain at the switching point" $members $switching 0]]
foreach device $pullUps {
    set key [sizeKey $device]
    dict set decks [runName $key current start] [deviceDeck $key current [list 0 0 $vdd $vdd]]
    dict set decks [runName $key current half] \
        [deviceDeck $key current [list [expr {0.5 * $vdd}] 0 [expr {$vdd - $droop}] $vdd]]
}
runDecks $decks
set stackCurrent [expr {0.5 * ([measured rise_stack_high current] + [measured rise_stack_switch current])}]
set startCurrent 0.0
set halfCurrent 0.0
foreach device $pullUps {
    set key [sizeKey $device]
    set startCurrent [expr {$startCurrent + [measured [runName $key current start] current]}]
    set halfCurrent [expr {$halfCurrent + [measured [runName $key current half] current]}]
}
set pullUpCurrent [expr {0.5 * ($startCurrent + $halfCurrent)}]

# Hand figures
set nandHand [expr {$wlbCharge / $stackCurrent}]
set driverHand [expr {$wordlineCharge / $pullUpCurrent}]
set riseHand [expr {$nandHand + $driverHand}]

# The same split in the bench
set wordline [benchFigures wordline]
set waves [wordlineWaves]
set finish [lindex [dict get $waves wl_a] end 0]
set enable [edges::first [dict get $waves wlen] [expr {0.5 * $vdd}] rise 0 $finish WLEN]
set switched [edges::first [dict get $waves wlb_a] $switching fall $enable $finish WLB_a]
set risen [edges::first [dict get $waves wl_a] [expr {0.5 * $vdd}] rise $switched $finish WL_a]
set settled [edges::first [dict get $waves wlb_a] [expr {0.1 * $vdd}] fall $switched $finish WLB_a]
set benchDroop [expr {$vdd - [sample [dict get $waves vvdd_a] $risen]}]
set riseSimulated [expr {1e-9 * [dict get $wordline rise_ns]}]

puts "\nWordline rise at tt"
set counted [dict create]
foreach node {wl_a wlb_a vvdd_a} {
    foreach load [dict get $loads $node] {
        lassign $load device terminal
        set kind [expr {$terminal eq "g" ? "gate" : "diffusion"}]
        dict incr counted [list $node $kind [sizeKey $device]]
    }
}
dict for {what count} $counted {
    lassign $what node kind key
    set name [runName $key $kind]
    if {$node eq "wl_a" && $kind eq "gate"} {
        set name [runName $key gate high]
        set capacitance [mean [list [measured $name capacitance] [measured [runName $key gate split] capacitance]]]
    } else {
        set capacitance [measured $name capacitance]
    }
    puts [format "  %-7s %-9s %-24s %3d x %6.3f fF" $node $kind $key $count [expr {1e15 * $capacitance}]]
}
puts [format "  %-44s %8.1f mV" "driver switching point" [expr {1000 * $switching}]]
puts [format "  %-44s %8.2f fC" "WLB charge, VDD to the switching point" [expr {1e15 * $wlbCharge}]]
puts [format "  %-44s %8.1f uA" "stack current, drain at VDD" [expr {1e6 * [measured rise_stack_high current]}]]
puts [format "  %-44s %8.1f uA" "stack current, drain at the switching point" [expr {1e6 * [measured rise_stack_switch current]}]]
puts [format "  %-44s %8.2f fC" "WL charge, 0 to VDD / 2" [expr {1e15 * $wordlineCharge}]]
puts [format "  %-44s %8.1f mV" "VVDD droop, charge sharing" [expr {1000 * $droop}]]
puts [format "  %-44s %8.1f mV" "VVDD droop in the bench" [expr {1000 * $benchDroop}]]
puts [format "  %-44s %8.1f uA" "pull-up current, WL at 0, VVDD at VDD" [expr {1e6 * $startCurrent}]]
puts [format "  %-44s %8.1f uA" "pull-up current, WL at VDD / 2, VVDD drooped" [expr {1e6 * $halfCurrent}]]
puts [format "  %-44s %8s %8s" "" hand bench]
puts [format "  %-44s %8.4f %8.4f ns" "NAND, WLEN to WLB at the switching point" [expr {1e9 * $nandHand}] \
    [expr {1e9 * ($switched - $enable)}]]
puts [format "  %-44s %8.4f %8.4f ns" "driver, on to WL at VDD / 2" [expr {1e9 * $driverHand}] \
    [expr {1e9 * ($risen - $switched)}]]
puts [format "  %-44s %8.4f %8.4f ns" "rise_ns, WLEN to WL" [expr {1e9 * $riseHand}] [dict get $wordline rise_ns]]
puts [format "  %-44s %8s %8.4f ns" "WLB, switching point to 0.1 VDD" "" [expr {1e9 * ($settled - $switched)}]]

# Where a hand figure misses by more than the close bar, the physics it
# leaves out
set reasons [dict create rise_ns [list \
    "The hand figure takes the driver's pfet at full gate drive from the switching point on." \
    [format "In the bench WLB still needs %.3f ns to fall from there to 0.1 VDD, slowed as the stack" \
        [expr {1e9 * ($settled - $switched)}]] \
    "enters its linear region, and the pfet turns on only as WLB falls, so the driver stage is short."]]

# ----------------------------------------------------------------------------
# Skew
# ----------------------------------------------------------------------------

puts "\nSkew of two copies, $samples samples"
foreach corner {tt sf_cold} {
    foreach what {bench held} values [list [skews $corner] [heldSkews $corner]] {
        set average [mean $values]
        set spread [sigma $values]
        puts [format "  %-8s %-6s mean %7.2f ps, sigma %7.2f ps, 3 sigma %8.2f to %8.2f ps" $corner $what \
            $average $spread [expr {$average - 3 * $spread}] [expr {$average + 3 * $spread}]]
    }
    lassign [dict get $chainSigma $corner] least greatest
    set scale [expr {sqrt(2.0 / 3.0)}]
    puts [format "  %-8s chains of three lvt stages %d to %d ps, scaled to two stages %.1f to %.1f ps" $corner \
        $least $greatest [expr {$scale * $least}] [expr {$scale * $greatest}]]
}

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# Loads that the header charges: every terminal on a node that joins VVDD
# once awake, counted by its charge curve and its node's standby level
set voltages [states wake $address]
set standbyLevels [dict get $voltages standby]
set awakeGroups [groups $wakeDevices [dict get $voltages awake]]
set vvdd [dict get $awakeGroups x1.vvdd]
set wakeLoads [dict create]
set headers {}
foreach device $wakeDevices {
    set key [sizeKey $device]
    foreach terminal {g d s} {
        set node [dict get $device $terminal]
        if {[dict get $awakeGroups $node] ne $vvdd} {
            continue
        }
        set kind [expr {$terminal eq "g" ? "gate" : "diffusion"}]
        set level [format %.4f [voltage $standbyLevels $node]]
        set decap [expr {$kind eq "gate" && [dict get $device d] eq "0" && [dict get $device s] eq "0"}]
        dict incr wakeLoads [list [runName $key $kind] $level $decap]
    }
    if {[dict get $device g] eq "ceb" && "x1.vvdd" in [list [dict get $device d] [dict get $device s]]} {
        lappend headers [runName $key sweep]
    }
}
if {[llength $headers] == 0} {
    fail "no header device between VDD and VVDD"
}
foreach name $headers {
    if {![dict exists $results $name]} {
        fail "the wordline bench's header differs from the cell's, no run $name"
    }
}

# VVDD climbs in 5 mV steps, each node following it once VVDD passes the
# node's own standby level, at the header's current at the middle of each
# step. Nodes that stand below VVDD in standby are charged up to it in the
# first step.
set start [voltage $standbyLevels x1.vvdd]
set end [expr {$awake * $vdd}]
set knee [expr {0.85 * $vdd}]
set steps [expr {max(1, int(round(($end - $start) / 0.005)))}]
set wakeCharge 0.0
set decapCharge 0.0
set wakeHand 0.0
set lower 0.0
for {set step 0} {$step < $steps} {incr step} {
    set from [expr {$start + ($end - $start) * $step / $steps}]
    set to [expr {$start + ($end - $start) * ($step + 1) / $steps}]
    set charge 0.0
    dict for {load count} $wakeLoads {
        lassign $load name level decap
        set base [expr {$step == 0 ? $level : max($level, $from)}]
        set part [expr {$count * ([at $name [expr {max($level, $to)}]] - [at $name $base])}]
        set charge [expr {$charge + $part}]
        if {$decap} {
            set decapCharge [expr {$decapCharge + $part}]
        }
    }
    set current 0.0
    foreach name $headers {
        set current [expr {$current + [at $name [expr {0.5 * ($from + $to)}]]}]
    }
    set wakeCharge [expr {$wakeCharge + $charge}]
    set wakeHand [expr {$wakeHand + $charge / $current}]
    if {$to <= $knee + 1e-9} {
        set lower $wakeHand
    }
}

# The bench's VVDD at the knee
set wakeup [benchFigures wakeup]
set wakeRun [file join [benchFolder wakeup] spec wakeup tt]
set ceb [curves::read [file join $wakeRun ceb.txt]]
set rail [curves::read [file join $wakeRun vvdd.txt]]
set fall [edges::first $ceb [expr {0.5 * $vdd}] fall 0 [lindex $ceb end 0] CEB]
set kneeTime [expr {[edges::first $rail $knee rise $fall [lindex $rail end 0] VVDD] - $fall}]
set wakeSimulated [expr {1e-9 * [dict get $wakeup wakeup_ns]}]

puts "\nWake-up at tt, A5 A4 A3 A2 = [join [lreverse $address] {}]"
puts [format "  %-44s %8.1f mV" "VVDD in standby" [expr {1000 * $start}]]
puts [format "  %-44s %8d" "header fingers" [llength $headers]]
puts [format "  %-44s %8.1f uA" "header current, VVDD in standby" \
    [expr {1e6 * [tcl::mathop::+ {*}[lmap name $headers {at $name $start}]]}]]
puts [format "  %-44s %8.1f uA" "header current, VVDD at 0.85 VDD" \
    [expr {1e6 * [tcl::mathop::+ {*}[lmap name $headers {at $name $knee}]]}]]
puts [format "  %-44s %8.1f uA" "header current, VVDD at 0.95 VDD" \
    [expr {1e6 * [tcl::mathop::+ {*}[lmap name $headers {at $name $end}]]}]]
puts [format "  %-44s %8.1f fC" "charge to 0.95 VDD" [expr {1e15 * $wakeCharge}]]
puts [format "  %-44s %8.1f fC" "of which gate capacitance (XC)" [expr {1e15 * $decapCharge}]]
puts [format "  %-44s %8s %8s" "" hand bench]
puts [format "  %-44s %8.4f %8.4f ns" "CEB to VVDD at 0.85 VDD" [expr {1e9 * $lower}] [expr {1e9 * $kneeTime}]]
puts [format "  %-44s %8.4f %8.4f ns" "VVDD 0.85 VDD to 0.95 VDD" [expr {1e9 * ($wakeHand - $lower)}] \
    [expr {1e9 * ($wakeSimulated - $kneeTime)}]]
puts [format "  %-44s %8.4f %8.4f ns" "wakeup_ns" [expr {1e9 * $wakeHand}] [dict get $wakeup wakeup_ns]]

# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------

# Each device that is off is an edge of its channel off current, each NAND3
# stack one edge of the current of its one-stack run, and each diffusion an
# edge of its junction current to the body. The greatest flow from VDD to
# VSS bounds the supply current.
proc leakage {devices voltages stackCurrents junctions} {
    set group [groups $devices $voltages]
    set edges {}
    set stacked [dict create]
    foreach {chain current} $stackCurrents {
        foreach device [dict get $chain devices] {
            dict set stacked [dict get $device name] 1
        }
        lappend edges [list [dict get $group [dict get $chain top]] [dict get $group [dict get $chain bottom]] $current]
    }
    foreach device $devices {
        set key [sizeKey $device]
        if {![dict exists $stacked [dict get $device name]] && ![conducts $device $voltages]} {
            lappend edges [list [dict get $group [dict get $device d]] [dict get $group [dict get $device s]] \
                [measured [runName $key off] channel]]
        }
        if {$junctions} {
            foreach terminal {d s} {
                lappend edges [list [dict get $group [dict get $device b]] [dict get $group [dict get $device $terminal]] \
                    [measured [runName $key off] junction]]
            }
        }
    }
    maxFlow $edges [dict get $group vdd] [dict get $group 0]
}

# Bias of a stack at an operating point, as {members drain source}
proc stackBias {chain voltages} {
    set members {}
    foreach device [dict get $chain devices] {
        lappend members [list [sizeKey $device] [format %.4f [voltage $voltages [dict get $device g]]] \
            [format %.4f [voltage $voltages [dict get $device b]]]]
    }
    list $members [format %.4f [voltage $voltages [dict get $chain top]]] \
        [format %.4f [voltage $voltages [dict get $chain bottom]]]
}

set standby [benchFigures row_standby]
puts "\nStandby at tt, CEB high and WLEN low"
puts [format "  %-14s %6s %6s %6s %10s %10s" device W L count "off pA/um" "junction"]
set counts [dict create]
foreach device $wakeDevices {
    dict incr counts [sizeKey $device]
}
dict for {key count} $counts {
    lassign [split $key /] model w l
    set name [runName $key off]
    puts [format "  %-14s %6.2f %6.2f %6d %10.3f %10.3f" $model $w $l $count \
        [expr {1e12 * [measured $name channel] / $w}] [expr {1e12 * [measured $name junction] / $w}]]
}

# One-stack runs at every distinct bias of the NAND3 stacks
set estimates {}
foreach name {low high} address {{0 0 0 0} {1 1 1 1}} {
    set voltages [dict get [states $name $address] standby]
    set devices [cellDevices $address]
    set chains {}
    foreach chain [stacks $devices] {
        if {[llength [dict get $chain devices]] == 3} {
            lappend chains $chain
        }
    }
    if {[llength $chains] != 16} {
        fail "address [join $address {}]: [llength $chains] NAND3 stacks, not 16"
    }
    set decks [dict create]
    set biases [dict create]
    foreach chain $chains {
        set bias [stackBias $chain $voltages]
        if {![dict exists $biases $bias]} {
            set run "standby_${name}_stack_[dict size $biases]"
            dict set biases $bias $run
            dict set decks $run [stackDeck "NAND3 stack in standby" {*}$bias]
        }
    }
    runDecks $decks
    set stackCurrents {}
    set stackTotal 0.0
    foreach chain $chains {
        set current [measured [dict get $biases [stackBias $chain $voltages]] current]
        lappend stackCurrents $chain $current
        set stackTotal [expr {$stackTotal + $current}]
    }
    set channels [leakage $devices $voltages $stackCurrents 0]
    set total [leakage $devices $voltages $stackCurrents 1]
    lappend estimates $total
    puts [format "  address %s: VVDD %.1f mV, 16 stacks %.3f pA, channels %.3f pA, with junctions %.3f pA" \
        [join $address {}] [expr {1000 * [voltage $voltages x1.vvdd]}] [expr {1e12 * $stackTotal}] \
        [expr {1e12 * $channels}] [expr {1e12 * $total}]]
    dict for {bias run} $biases {
        lassign $bias members drain source
        puts [format "    stack gates %s V, drain %.3f V: %.4f pA" [join [lmap member $members {lindex $member 1}] /] \
            $drain [expr {1e12 * [measured $run current]}]]
    }
}
set standbyHand [expr {max([lindex $estimates 0], [lindex $estimates 1])}]
set standbySimulated [expr {1e-12 * [dict get $standby standby_pa]}]
puts [format "  %-44s %8s %8s" "" hand bench]
puts [format "  %-44s %8.3f %8.3f pA" "standby_pa, the larger address" [expr {1e12 * $standbyHand}] \
    [dict get $standby standby_pa]]

# ----------------------------------------------------------------------------
# Hand against bench
# ----------------------------------------------------------------------------

puts "\nHand figures against the benches at tt"
puts [format "  %-12s %10s %10s %9s" figure hand bench hand/bench]
set failed {}
foreach figure {rise_ns wakeup_ns standby_pa} hand [list $riseHand $wakeHand $standbyHand] \
        simulated [list $riseSimulated $wakeSimulated $standbySimulated] scale {1e9 1e9 1e12} {
    set ratio [expr {$hand / $simulated}]
    set factor [expr {max($ratio, 1.0 / $ratio)}]
    if {$factor > $limit} {
        set verdict "off by more than $limit"
        lappend failed $figure
    } elseif {$factor > $close} {
        set verdict "within $limit"
    } else {
        set verdict "within $close"
    }
    puts [format "  %-12s %10.4f %10.4f %9.2f   %s" $figure [expr {$scale * $hand}] [expr {$scale * $simulated}] \
        $ratio $verdict]
    if {$factor > $close && [dict exists $reasons $figure]} {
        foreach line [dict get $reasons $figure] {
            puts "    $line"
        }
    }
}
if {[llength $failed]} {
    fail "hand figures off by more than a factor of $limit: [join $failed {, }]"
}
