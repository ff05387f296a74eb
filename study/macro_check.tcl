# ----------------------------------------------------------------------------
# macro_check.tcl   read bench figures against second simulations at tt
# ----------------------------------------------------------------------------
#
#   tclsh study/macro_check.tcl ?-jobs J? ?-report PATH? ?-reuse 1?
#
# Needs `make netlist`. Runs in build/study/macro_check, at tt without
# mismatch, and writes study/macro_check.md.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study runs.tcl]
source [file join $root bench lib readpath.tcl]
source [file join $root bench read run.tcl]

set folder [file join $root build study macro_check]
set corner tt
set reuse 0

# Nets whose charge the read draws from VDD, with the count of like nets
# that the run does not save: the twelve unread columns of the accessed row
# discharge as the read ones do
set switched {
    bl3 4  blb3 4  bl7 4  blb7 4  bl11 4  blb11 4  bl15 4  blb15 4
    xs0.dl 1  xs0.dlb 1  xs1.dl 1  xs1.dlb 1  xs2.dl 1  xs2.dlb 1  xs3.dl 1  xs3.dlb 1
    wl15 1  pre 1  se 1  le 1  acc 1  wlen 1  wen 1  sel3 1  selb3 1  rbl 1
    xctl.rwl 1  xctl.wlx 1  xctl.xlogic.wl_en 1
    xs0.out 1  xs0.outb 1  xs1.out 1  xs1.outb 1  xs2.out 1  xs2.outb 1  xs3.out 1  xs3.outb 1
}

proc fail {message} {
    puts stderr "macro_check: $message"
    exit 1
}

proc folderOf {name} {
    set run [file join $::folder $name]
    file mkdir $run
    file copy -force [file join $::root .spiceinit] $run
    spit [file join $run header.spice] [join [readpath::header $::corner 0] \n]\n
    return $run
}

proc netlist {} {
    set path [file join $::root build netlist sram16x16.spice]
    if {![file isfile $path]} {
        error "no $path: run make netlist"
    }
    return $path
}

proc run {name} {
    dict create corner $::corner vdd [lindex [readpath::corner $::corner] 1] seed "" \
        header [file join $::folder $name header.spice] netlist [file join $::folder $name cells.spice]
}

proc values {name} {
    set log [file join $::folder $name run.log]
    if {![file isfile $log]} {
        error "no log in $name"
    }
    macro::values [slurp $log]
}

# ----------------------------------------------------------------------------
# Macro read, with the waveforms that drive the column copy

proc macroDeck {} {
    set run [folderOf macro]
    file copy -force [netlist] [file join $run cells.spice]
    set deck [read::deck [run macro]]
    set inputs {clk pre sel3 selb3 se acc wen le wl15}
    set levels {}
    foreach net [dict keys $::switched] {
        lappend levels "meas tran top_[string map {. _} $net] max v(xmacro.$net)" \
                       "meas tran bottom_[string map {. _} $net] min v(xmacro.$net)"
    }
    set saved [lmap net [concat [lrange $inputs 1 end] [dict keys $::switched]] {string cat v(xmacro. $net )}]
    set dump "wrdata inputs.txt v(clk) [join [lmap net [lrange $inputs 1 end] {string cat v(xmacro. $net )}]]"
    set deck [string map [list "\nquit\n" "\n[join $levels \n]\n$dump\nquit\n"] $deck]
    regsub -line {^\.save (.*)$} $deck ".save \\1 [join $saved]" deck
    spit [file join $run deck.spice] $deck
    return $run
}

# ----------------------------------------------------------------------------
# Column copy: slice 0 and its 64 cells, every input copied from the macro

proc columnDeck {} {
    set run [folderOf column]
    file copy -force [netlist] [file join $run cells.spice]
    set text [slurp [file join $::folder macro inputs.txt]]
    set names {clk pre sel3 selb3 se acc wen le wl15}
    set points [dict create]
    set last -1
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * [llength $names]} {
            error "inputs.txt: line '$line' has [llength $fields] fields"
        }
        # A repeated time point at a breakpoint would break the PWL
        set time [lindex $fields 0]
        if {$time <= $last} {
            continue
        }
        set last $time
        foreach name $names {at value} $fields {
            dict lappend points $name [format %.6gn [expr {$at * 1e9}]] $value
        }
    }
    set vdd [lindex [readpath::corner $::corner] 1]
    set lines [list "* column copy of the macro read at $::corner" ".include header.spice" ".include cells.spice" \
        "VVDD vdd 0 $vdd" "VD d 0 0"]
    foreach name $names {
        lappend lines "V$name $name 0 pwl([dict get $points $name])"
    }
    foreach k {0 1 2} {
        lappend lines "VSEL$k sel$k 0 0" "VSELB$k selb$k 0 $vdd"
    }
    lappend lines "xs0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 se d clk acc wen le q vdd 0 column_slice"
    set stored [macro::readArray $read::address $read::word]
    set index 0
    for {set r 0} {$r < 16} {incr r} {
        set wordline [expr {$r == 15 ? "wl15" : "0"}]
        for {set c 0} {$c < 4} {incr c} {
            lappend lines "xr${r}c$c bl$c blb$c $wordline vdd 0 bitcell"
            set bit [lindex $stored $r $c]
            set low [expr {$bit ? "qb" : "q"}]
            lappend lines "Ipush[incr index] xr${r}c$c.$low 0 pwl(0 50e-6 0.3n 50e-6 0.4n 0)"
        }
    }
    lassign [macro::cycle $::corner] high low
    set stop [expr {$macro::t0 + ($high + $low) * 1e-9}]
    set half [expr {$vdd / 2.0}]
    lappend lines ".ic v(q)=0 v(xs0.xol.qbi)=$vdd" ".save v(se) v(bl3) v(blb3) v(q) v(clk)" \
        [format ".tran %g %g" $read::step $stop] ".control" "run" \
        "meas tran tclk when v(clk)=$half rise=1" "meas tran tse when v(se)=$half rise=1" \
        "meas tran bl find v(bl3) at=tse" "meas tran blb find v(blb3) at=tse" \
        "let split = bl - blb" "print split" "meas tran tq when v(q)=$half cross=1" "quit" ".endc" ".end"
    spit [file join $run deck.spice] [join $lines \n]\n
    return $run
}

# ----------------------------------------------------------------------------
# Control copy: the macro without its array, for CLK to SE

proc controlDeck {} {
    set run [folderOf control]
    set kept {}
    set inside 0
    foreach line [split [slurp [netlist]] \n] {
        if {[regexp {^\.subckt sram16x16 } $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            set inside 0
        }
        if {$inside && [regexp {^xr\d+c\d+ } $line]} {
            continue
        }
        lappend kept $line
    }
    spit [file join $run cells.spice] [join $kept \n]
    set vdd [lindex [readpath::corner $::corner] 1]
    set half [expr {$vdd / 2.0}]
    lassign [macro::cycle $::corner] high low
    set lines [list "* macro without its array at $::corner" ".include header.spice" ".include cells.spice"]
    lappend lines {*}[macro::sources $vdd [list [list read $read::address]] [expr {$high * 1e-9}] [expr {($high + $low) * 1e-9}]]
    set ics {}
    foreach line [macro::initial $vdd [macro::readArray $read::address $read::word] [expr {15 - $read::word}]] {
        if {[regexp {^\.ic } $line]} {
            lappend lines $line
        } elseif {![regexp {xmacro\.xr\d+c\d+\.} $line]} {
            lappend lines $line
        }
    }
    lappend lines ".save v(clk) v(xmacro.se)" [format ".tran %g %g" $read::step [expr {$macro::t0 + $high * 1e-9}]] \
        ".control" "run" "meas tran tclk when v(clk)=$half rise=1" "meas tran tse when v(xmacro.se)=$half rise=1" \
        "quit" ".endc" ".end"
    spit [file join $run deck.spice] [join $lines \n]\n
    return $run
}

# ----------------------------------------------------------------------------
# Capacitance of each switched net: the imaginary part of its admittance at
# 1 MHz, with the macro idle and precharged

proc capacitanceDeck {} {
    set run [folderOf capacitance]
    file copy -force [netlist] [file join $run cells.spice]
    set vdd [lindex [readpath::corner $::corner] 1]
    set lines [list "* capacitance of the switched nets at $::corner" ".include header.spice" ".include cells.spice"]
    lappend lines {*}[macro::sources $vdd [list [list read $read::address]] 10e-9 20e-9]
    lappend lines {*}[macro::initial $vdd [macro::readArray $read::address $read::word] [expr {15 - $read::word}]]
    set index 0
    foreach net [dict keys $::switched] {
        lappend lines "Iac[incr index] 0 xmacro.$net dc 0 ac 0"
    }
    lappend lines ".control" "op"
    set index 0
    foreach net [dict keys $::switched] {
        incr index
        set name [string map {. _} $net]
        lappend lines "alter @iac$index\[acmag\]=1" "ac lin 1 1meg 1meg" \
            "let c_$name = imag(1 / v(xmacro.$net)) / (2 * pi * 1e6)" "print c_$name" \
            "alter @iac$index\[acmag\]=0"
    }
    lappend lines "quit" ".endc" ".end"
    spit [file join $run deck.spice] [join $lines \n]\n
    return $run
}

# ----------------------------------------------------------------------------
# Report

proc figure {values name} {
    macro::need $values $name
}

proc report {path} {
    set vdd [lindex [readpath::corner $::corner] 1]
    set macro [values macro]
    set column [values column]
    set control [values control]
    set caps [values capacitance]
    set figures [read::figures $macro $vdd 0]

    # Split and access
    set split [dict get $figures split_mv]
    set columnSplit [expr {1000 * [figure $column split]}]
    set access [dict get $figures access_ns]
    set toSE [expr {1e9 * ([figure $control tse] - [figure $control tclk])}]
    set fromSE [expr {1e9 * ([figure $column tq] - [figure $column tse])}]
    set sum [expr {$toSE + $fromSE}]

    # Energy
    set rows {}
    set hand 0.0
    foreach {net count} $::switched {
        set name [string map {. _} $net]
        set c [figure $caps c_$name]
        set swing [expr {[figure $macro top_$name] - [figure $macro bottom_$name]}]
        set e [expr {$count * $c * $swing * $vdd * 1e12}]
        set hand [expr {$hand + $e}]
        lappend rows [format "| %s | %d | %.2f | %.0f | %.4f |" $net $count [expr {$c * 1e15}] [expr {$swing * 1000}] $e]
    }
    set energy [dict get $figures energy_pj]

    set checks [list \
        split_mv $split $columnSplit [expr {$columnSplit / $split}] {0.9 1.1} \
        access_ns $access $sum [expr {$sum / $access}] {0.9 1.1} \
        energy_pj $energy $hand [expr {$hand / $energy}] {0.6 1.2}]
    set lines [list "# Read bench figures against second simulations" "" \
        "Written by `tclsh study/macro_check.tcl`, from runs of the macro schematic at tt without" \
        "mismatch in build/study/macro_check. The read bench's deck (bench/read/run.tcl) is" \
        "run once (macro), then the second simulations:" "" \
        "- column: slice 0 and the 64 cells of its columns, every input copied from the macro" \
        "  run's waveforms (PRE, SEL3, SELB3, SE, ACC, WEN, LE, CLK, WL15), gives the split at SE" \
        "  and the time from SE to Q;" \
        "- control: the macro without its array gives the time from CLK to SE;" \
        "- capacitance: the imaginary part of each switched net's admittance at 1 MHz in the idle" \
        "  macro, times the net's swing in the macro run and VDD, summed over the nets below." "" \
        "| Figure | Read bench | Second simulation | Ratio | Bounds |" "|---|---|---|---|---|"]
    set failed {}
    foreach {name bench second ratio bounds} $checks {
        lassign $bounds low high
        lappend lines [format "| %s | %.4g | %.4g | %.3f | %s to %s |" $name $bench $second $ratio $low $high]
        if {$ratio < $low || $ratio > $high} {
            lappend failed $name
        }
    }
    lappend lines "" [format "Access: CLK to SE %.3f ns in the control copy, SE to Q %.3f ns in the column copy." $toSE $fromSE] \
        "The energy bounds are wide because the hand sum leaves out the control block's inner" \
        "nets and the amplifiers' own nodes, so it falls short of the whole." "" \
        "| Net | Count | C (fF) | Swing (mV) | C V dV (pJ) |" "|---|---|---|---|---|" {*}$rows
    spit $path [join $lines \n]\n
    if {[llength $failed] > 0} {
        error "outside the bounds: [join $failed {, }]"
    }
}

proc main {arguments} {
    set options [options $arguments [dict create -jobs 4 -report [file join $::root study macro_check.md] \
        -reuse $::reuse]]
    set jobs [dict get $options -jobs]
    set path [dict get $options -report]
    set ::reuse [dict get $options -reuse]
    if {!$::reuse} {
        file delete -force $::folder
        simulate [list [macroDeck] [controlDeck] [capacitanceDeck]] $jobs
        simulate [list [columnDeck]] 1
    }
    report $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        fail $message
    }
}
