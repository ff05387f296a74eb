# ----------------------------------------------------------------------------
# chain_mismatch.tcl   delay spread of detector and delay copy
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

if {[info exists env(PDK_ROOT)]} {
    set pdkRoot $env(PDK_ROOT)
} else {
    set pdkRoot /opt/pdk
}
set library [file join $pdkRoot sky130A libs.tech combined sky130.lib.spice]

# Run settings
set vdd        1.0
set pairs      50
set seed       1
set stages     3
set fanout     4
set edge       50e-12
set start      100e-12
set step       5e-12
set tRbl       120e-12

# Corner, model section, temperature, time per edge
# The sf window is long because its slowest chains at -40 C take over 7 ns,
# and every output must settle before the opposite edge arrives.
set corners {
    {tt  tt_mm   27   4e-9}
    {sf  sf_mm  -40  20e-9}
}

# Label, nfet W, pfet W, L (um)
set sizes {
    {large  1.0  2.0  0.15}
    {small  0.5  1.0  0.15}
}

set edges {rise fall}
set chains {detector copy}

proc fail {message} {
    puts stderr "chain_mismatch: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The last stage has no next stage, so it drives one extra load to stay at FO4
proc chainSubckt {} {
    global stages fanout
    set lines [list ".subckt chain in out vdd"]
    set input in
    for {set stage 1} {$stage <= $stages} {incr stage} {
        if {$stage == $stages} {
            set output out
            set loads $fanout
        } else {
            set output n$stage
            set loads [expr {$fanout - 1}]
        }
        lappend lines "xstage$stage $input $output vdd inverter"
        for {set load 1} {$load <= $loads} {incr load} {
            lappend lines "xload${stage}_$load $output dummy${stage}_$load vdd inverter"
        }
        set input $output
    }
    lappend lines ".ends"
    return [join $lines \n]
}

proc measureName {edge chain pair} {
    return [format "%s_%s_%02d" $edge $chain $pair]
}

proc writeDeck {path corner size} {
    global library seed vdd pairs edge start step edges chains stages
    lassign $corner cornerName section temperature window
    lassign $size sizeName widthN widthP length

    set fallStart [expr {$start + $window}]
    set stop      [expr {$start + 2 * $window}]
    set half      [expr {$vdd / 2.0}]

    # One seed serves every deck, and each device has its own draw
    set lines {}
    lappend lines "* chain_mismatch $cornerName at $temperature C, $sizeName devices"
    lappend lines ".lib $library $section"
    lappend lines ".option seed=$seed"
    lappend lines ".temp $temperature"
    lappend lines ".param wn=$widthN wp=$widthP lg=$length"
    lappend lines ""
    lappend lines ".subckt inverter in out vdd"
    lappend lines "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lg}"
    lappend lines "xn out in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lg}"
    lappend lines ".ends"
    lappend lines ""
    lappend lines [chainSubckt]
    lappend lines ""

    # Supply and shared edge
    lappend lines "vdd vdd 0 $vdd"
    lappend lines [format "vin in 0 pwl(0 0 %g 0 %g %g %g %g %g 0)" \
        $start [expr {$start + $edge}] $vdd \
        $fallStart $vdd [expr {$fallStart + $edge}]]
    lappend lines ""

    # Pairs
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        foreach chain $chains {
            lappend lines [format "x%s%02d in %s%02d vdd chain" \
                $chain $pair $chain $pair]
        }
    }
    lappend lines ""
    lappend lines [format ".tran %g %g 0 %g" $step $stop $step]

    # An odd chain inverts, so an input rise gives an output fall
    set inverting [expr {$stages % 2}]
    foreach inputEdge $edges {
        set outputEdge $inputEdge
        if {$inverting} {
            set outputEdge [expr {$inputEdge eq "rise" ? "fall" : "rise"}]
        }
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            foreach chain $chains {
                lappend lines [format ".measure tran %s trig v(in) val=%g\
                    %s=1 targ v(%s%02d) val=%g %s=1" \
                    [measureName $inputEdge $chain $pair] $half $inputEdge \
                    $chain $pair $half $outputEdge]
            }
        }
    }
    lappend lines ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

proc readMeasurements {log} {
    global pairs edges chains
    if {![file isfile $log]} {
        fail "no log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    # Run errors
    foreach pattern {
        {Error}
        {failed}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {[Ss]ingular matrix}
    } {
        if {[regexp -line "^.*$pattern.*\$" $text line]} {
            fail "$log: [string trim $line]"
        }
    }

    # Block between the heading and the run time
    if {![regexp {Measurements for Transient Analysis\n(.*?)\nTotal analysis time} \
            $text -> block]} {
        fail "$log: no measurement block"
    }

    # Measurement lines
    set values [dict create]
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    foreach line [split $block \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^(\\w+)\\s*=\\s*($number)\\s+targ=\\s*$number\\s+trig=\\s*$number\\s*\$" \
                $line -> name value]} {
            fail "$log: unparsed line: [string trim $line]"
        }
        if {[dict exists $values $name]} {
            fail "$log: $name measured twice"
        }
        dict set values $name $value
    }

    # Expected names
    set expected 0
    foreach edge $edges {
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            foreach chain $chains {
                set name [measureName $edge $chain $pair]
                if {![dict exists $values $name]} {
                    fail "$log: missing measurement $name"
                }
                incr expected
            }
        }
    }
    if {[dict size $values] != $expected} {
        fail "$log: [dict size $values] measurements, $expected expected"
    }
    return $values
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Tools and kit
if {![file isfile $library]} {
    fail "no model library $library"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on the path"
}
set spiceInit [file join $root .spiceinit]
if {![file isfile $spiceInit]} {
    fail "no $spiceInit"
}

set ::env(OMP_NUM_THREADS) 1
set studyFolder [file join $root build study chain_mismatch]

# Every deck starts at once, each ngspice on one thread
set runs {}
foreach size $sizes {
    foreach corner $corners {
        set name "[lindex $size 0]_[lindex $corner 0]"
        set folder [file join $studyFolder $name]
        file delete -force $folder
        file mkdir $folder
        file copy $spiceInit $folder
        writeDeck [file join $folder chains.spice] $corner $size

        set log [file join $folder chains.log]
        set here [pwd]
        cd $folder
        set channel [open [list | ngspice -b chains.spice >& chains.log] w]
        cd $here
        lappend runs [list $name $size $corner $channel $log]
    }
}

# Wait for every run
set failures {}
foreach run $runs {
    lassign $run name size corner channel log
    if {[catch {close $channel} message]} {
        lappend failures "$name: ngspice failed ($message), see $log"
    }
}
if {[llength $failures] > 0} {
    fail [join $failures \n]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set layout "%-7s %-9s %-7s %-5s %8s %8s %8s %8s %8s %8s %8s %8s"
puts "Delays in ps, d = copy - detector of each pair, late = d > [expr {round(1e12 * $tRbl)}] ps"
puts [format $layout devices "Wn/Wp um" corner input mean sigma d_mean \
    d_sigma d_sig/% d_min d_max late]

foreach run $runs {
    lassign $run name size corner channel log
    lassign $size sizeName widthN widthP length
    lassign $corner cornerName section temperature window
    set values [readMeasurements $log]

    foreach edge $edges {
        set all {}
        set differences {}
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            set detector [dict get $values [measureName $edge detector $pair]]
            set copy     [dict get $values [measureName $edge copy $pair]]
            foreach delay [list $detector $copy] {
                if {$delay <= 0 || $delay >= $window / 2} {
                    fail "$log: $edge delay $delay s of pair $pair does not\
                        settle in half the window"
                }
            }
            lappend all $detector $copy
            lappend differences [expr {$copy - $detector}]
        }

        # Figures
        set late 0
        foreach difference $differences {
            if {$difference > $tRbl} {
                incr late
            }
        }
        set average [mean $all]
        set spread  [sigma $differences]
        set figures [list \
            [expr {1e12 * $average}] \
            [expr {1e12 * [sigma $all]}] \
            [expr {1e12 * [mean $differences]}] \
            [expr {1e12 * $spread}] \
            [expr {100.0 * $spread / $average}] \
            [expr {1e12 * [tcl::mathfunc::min {*}$differences]}] \
            [expr {1e12 * [tcl::mathfunc::max {*}$differences]}]]
        set row [list $sizeName "$widthN/$widthP" "$cornerName $temperature" $edge]
        foreach figure $figures {
            lappend row [format %.1f $figure]
        }
        lappend row "$late/$pairs"
        puts [format $layout {*}$row]
    }
}
