# ----------------------------------------------------------------------------
# replica_ratio.tcl   r/h of the replica bitline: hand analysis, then the
#                     self-timed read and write of one bit on schematics
# ----------------------------------------------------------------------------
#
#   tclsh study/replica_ratio.tcl ?-samples N? ?-corners {C ...}? ?-jobs J?
#                                 ?-report PATH? ?-resume 1? ?-interleave 1?
#   tclsh study/replica_ratio.tcl -short N ?-corners {C ...}? ?-jobs J?
#                                 ?-report PATH?
#
# Needs `make netlist` and build/gds. Runs in build/study/replica_ratio:
#   1. extracts the cells that have a layout (`signoff extract`);
#   2. measures, per corner, the inputs of the hand analysis on small decks:
#      C_bl, C_rbl and C_rbl per row (the imaginary part of each line's
#      admittance at 1 MHz, the line held at VDD - 0.1 V and VDD - 0.2 V,
#      the middle of its swing in a read), both lines' leakage there,
#      I_cell and I_replica (operating point of the extracted frames with
#      the wordline up), and V_trip (the detector's input where its output
#      crosses VDD / 2, DC sweep);
#   3. gives r by hand (Section 2.2 of the plan) before the bench runs;
#   4. runs the bench of one bit (bench/lib/readpath.tcl) at every corner,
#      read, write of the opposite data, read, as drawn and with the replica
#      cut 30% short;
#   5. with -samples N (and -resume 1 to keep the mismatch runs already
#      made), N mismatch samples (seeds 1 to N) at every 1.0 V
#      corner and at tt_0v8, each a read and a write, at a 50 ps step
#      (at 100 ps the split of a tt read moved by 7.5 mV in the cost
#      study of one read sample);
#   6. writes the report (default study/replica_ratio.md) and the cycle-time
#      table bench/lib/cycle_time.tcl.
# With -short N, it runs N samples of the replica cut 30% short at the
# corners given (fs_hot by default) at that cycle time, and writes
# study/replica_ratio_short.md.
# Every ngspice run is one thread in a folder of its own.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study runs.tcl]
source [file join $root bench lib readpath.tcl]
source [file join $root schematic control_write.tcl]

set folder [file join $root build study replica_ratio]
set cornersAll {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot tt_0v8}
set corners1v0 [lrange $cornersAll 0 10]

# Cells of the spread deck; the replica cells are n times as many
set spreadCount 100

# Bench periods (CLK high, period) of the runs that find the cycle time:
# long enough for the slowest access seen at each supply
set generous {1.0 {12e-9 40e-9} 0.8 {30e-9 100e-9}}

# Nominal split (mV) that the hand choice of r aims at the corner of least
# split, so that the least of 50 samples, about 0.77 of it at a 10% sigma,
# lands near 110 mV
set aim 140

# DC trip of the detector at each corner, from the small decks; the bench
# then times RBL's crossing of it
set trips {}

# With -reuse 1 the runs already in build/study/replica_ratio are read
# again and nothing is simulated
set reuse 0

# With -interleave 1 the mismatch runs go seed by seed over the corners
# instead of corner by corner, so that a run cut short leaves every corner
# with its first seeds
set interleave 0

# With -resume 1 the mismatch runs whose log is already written are kept
# and only the others are run; the folder must hold runs of the same design
set resume 0

proc fail {message} {
    puts stderr "replica_ratio: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Small decks: capacitances, currents, detector trip
# ----------------------------------------------------------------------------

# Devices of the detector inverter and the replica precharge, as drawn
proc detectorLines {sizes in out} {
    set lines {}
    foreach {entry name d g s} [list XDN xdn $out $in 0 XDP xdp $out $in vdd] {
        set size [dict get $sizes $entry]
        set body [expr {[string match pfet* [dict get $size model]] ? "vdd" : "0"}]
        for {set f 1} {$f <= [dict get $size fingers]} {incr f} {
            lappend lines [format "%s_%d_%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s" $name $f $in $d $g $s $body \
                [dict get $size model] [dict get $size w] [dict get $size l]]
        }
    }
    return $lines
}

proc measureDeck {corner} {
    lassign [readpath::corner $corner] process vdd temp
    set sizes [sizes]
    set lines [readpath::header $corner 0]
    lappend lines ".include cells.spice" ".option gmin=1e-15" "VVDD vdd 0 $vdd"
    # Main bitline: sixteen cells holding Q = 1 on BL, the slice with the
    # precharge off and column 0 joined to the data lines
    lappend lines "xs0 bl blb s1 s2 s3 s4 s5 s6 vdd vdd 0 0 0 0 vdd vdd vdd 0 0 0 vdd 0 0 q vdd 0 column_slice"
    for {set r 0} {$r < 16} {incr r} {
        lappend lines "xcell$r bl blb 0 vdd 0 bitcell_frame"
    }
    lappend lines "VBL bl 0 dc [expr {$vdd - 0.1}] ac 1"
    # Replica bitline: the replica column, its precharge off and the
    # detector; a second line with four more load cells gives C_rbl per row
    set precharge "sky130_fd_pr__[dict get $sizes XPC model] w=[dict get $sizes XPC w] l=[dict get $sizes XPC l]"
    lappend lines "xrep rbl 0 vdd 0 replica_column" "xpr rbl vdd vdd vdd $precharge"
    lappend lines {*}[detectorLines $sizes rbl det]
    lappend lines "xrep2 rb2 0 vdd 0 replica_column" "xpr2 rb2 vdd vdd vdd $precharge"
    lappend lines {*}[detectorLines $sizes rb2 det2]
    for {set k 0} {$k < 4} {incr k} {
        lappend lines "xextra$k rb2 vdd 0 vdd 0 bitcell_load"
    }
    lappend lines "VRB2 rb2 0 dc [expr {$vdd - 0.2}] ac 1"
    lappend lines "VRBL rbl 0 dc [expr {$vdd - 0.2}] ac 1"
    set sets {}
    for {set r 0} {$r < 16} {incr r} {
        lappend sets "v(xcell$r.x1_q)=$vdd" "v(xcell$r.x1_qb)=0"
    }
    lappend lines ".nodeset [join $sets]"
    # Read currents of a cell and of a replica cell
    lappend lines "VRB rb 0 $vdd" "VRBB rbb 0 $vdd" "xread rb rbb vdd vdd 0 bitcell_frame" \
        ".nodeset v(xread.x1_q)=0 v(xread.x1_qb)=$vdd" \
        "VPB pb 0 $vdd" "xrepc pb vdd vdd vdd 0 bitcell_replica_frame"
    # Detector trip: the inverter alone, input swept
    lappend lines "VTR tin 0 $vdd" {*}[detectorLines $sizes tin tout]
    lappend lines ".control" \
        "op" "let icell = -i(VRB)" "let irep = -i(VPB)" "print icell irep" \
        "let leakbl = i(VBL)" "let leakrbl = i(VRBL)" "print leakbl leakrbl" \
        "dc VTR $vdd 0 -0.002" \
        "meas dc vtrip find v(tin) when v(tout)=[expr {$vdd / 2}]" \
        "ac lin 1 1meg 1meg" \
        "let cbl = -imag(i(VBL)) / (2 * pi * 1e6)" \
        "let crbl = -imag(i(VRBL)) / (2 * pi * 1e6)" \
        "let crow = (-imag(i(VRB2)) / (2 * pi * 1e6) - crbl) / 4" \
        "print cbl crbl crow" ".endc" ".end" ""
    join $lines \n
}

# Read currents under mismatch: `count` cells and n * `count` replica cells
# of the extracted frames, each on a source of its own, sample 1's seed. The
# kit draws the mismatch of every device instance, so one operating point
# gives every draw.
proc spreadDeck {corner count n} {
    lassign [readpath::corner $corner] process vdd temp
    set lines [readpath::header $corner 1]
    lappend lines ".include cells.spice" ".option gmin=1e-15" "VVDD vdd 0 $vdd"
    set sets {}
    set prints {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "VC$k c$k 0 $vdd" "xc$k c$k vdd vdd vdd 0 bitcell_frame"
        lappend sets "v(xc$k.x1_q)=0" "v(xc$k.x1_qb)=$vdd"
        lappend prints "let ic_$k = -i(VC$k)" "print ic_$k"
    }
    for {set k 1} {$k <= $n * $count} {incr k} {
        lappend lines "VR$k r$k 0 $vdd" "xr$k r$k vdd vdd vdd 0 bitcell_replica_frame"
        lappend prints "let ir_$k = -i(VR$k)" "print ir_$k"
    }
    lappend lines ".nodeset [join $sets]" ".control" "op" {*}$prints ".endc" ".end" ""
    join $lines \n
}

# Spread of the read currents from a spread deck's figures: mean and sigma
# of I_cell (A), least I_cell, sigma of I_replica, and sigma of I_cell over
# the mean of its n replica cells, the cell-against-replica term of
# Section 5.2 of the plan; sigmas relative to the mean
proc spreadFigures {values count n run} {
    set cells {}
    set replicas {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend cells [need $values ic_$k $run]
    }
    for {set k 1} {$k <= $n * $count} {incr k} {
        lappend replicas [need $values ir_$k $run]
    }
    set ratios {}
    set k 0
    foreach cell $cells {
        set mine [mean [lrange $replicas [expr {$n * $k}] [expr {$n * $k + $n - 1}]]]
        if {$mine <= 0 || $cell <= 0} {
            error "a read current that is not positive in $run"
        }
        lappend ratios [expr {$cell / $mine}]
        incr k
    }
    set meanCell [mean $cells]
    set meanRep [mean $replicas]
    dict create mean $meanCell sigma [expr {[sigma $cells] / $meanCell}] least [least $cells] \
        sigmaRep [expr {[sigma $replicas] / $meanRep}] against [expr {[sigma $ratios] / [mean $ratios]}]
}

# Standby current of the control block on a supply of its own, CE and CLK
# low: the mean over the last 50 ns of 200 ns, from an idle start
proc standbyDeck {corner} {
    lassign [readpath::corner $corner] process vdd temp
    set lines [readpath::header $corner 0]
    lappend lines ".include cells.spice" ".option gmin=1e-15" "VCTL vctl 0 $vdd" \
        "xctl 0 0 0 0 0 0 0 0 0 al2 al3 al4 al5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pre acc wen wlen se len ceb rbl vctl 0 control" \
        ".ic v(xctl.xlogic.wl_en)=0 v(xctl.xlogic.qr)=$vdd v(se)=0 v(xctl.xlogic.seib)=$vdd v(xctl.xlogic.dn)=0" \
        ".ic [join [readpath::cellStates xctl [replica] $vdd]]" \
        ".save i(VCTL)" ".tran 1n 200n" ".control" "run" \
        "meas tran icontrol avg i(VCTL) from=150n to=200n" "let istandby = -icontrol" "print istandby" \
        ".endc" ".end" ""
    join $lines \n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The control block's netlist with replica_column cut to `r` rows, as a
# patch to its parameter file would give it
proc cutNetlist {path r} {
    set text [slurp $path]
    set replica [replica]
    dict set replica r $r
    set lines {}
    foreach {symbol name nets} [instancesOf $replica] {
        lappend lines "$name [join $nets] $symbol"
    }
    set out {}
    set found 0
    set skip 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+replica_column\s} $line]} {
            lappend out ".subckt replica_column RBL RWL VDD VSS" {*}$lines ".ends"
            set found 1
            set skip 1
        } elseif {$skip} {
            if {[regexp -nocase {^\.ends} $line]} {
                set skip 0
            }
        } else {
            lappend out $line
        }
    }
    if {!$found} {
        error "no replica_column in $path"
    }
    return [join $out \n]
}

proc instancesOf {replica} {
    rename replica replicaFile
    proc replica {} [list return $replica]
    set failed [catch {instances replica_column} result]
    rename replica {}
    rename replicaFile replica
    if {$failed} {
        error $result
    }
    return $result
}

# Rows of the replica cut 30% short
proc shortRows {r} {
    expr {int(floor(0.7 * $r + 1e-9))}
}

proc runFolder {name corner sample netlist accesses high period stored {step 50e-12}} {
    set run [file join $::folder $name]
    file mkdir $run
    file copy -force [file join $::root .spiceinit] $run
    spit [file join $run cells.spice] [readpath::cells $netlist [file join $::folder extracted]]
    set vtrip [expr {[dict exists $::trips $corner] ? [dict get $::trips $corner] : ""}]
    spit [file join $run deck.spice] [readpath::deck $corner $sample $accesses $high $period $stored [replica] $step $vtrip]
    return $run
}

# Runs every folder, keeping `parallel` ngspice runs going, and returns
# those whose ngspice failed or whose log holds an error, with the first
# such line. With -reuse 2 nothing is run, and a folder without its log is
# returned as not run.
proc simulateAll {runs parallel} {
    set ::failedRuns {}
    # Runs whose log is written are read for errors; the others are run,
    # or with -reuse 2 counted as not run
    set unfinished {}
    foreach run $runs {
        if {![runDone $run]} {
            lappend unfinished $run
        } elseif {[regexp -line {^Error.*$} [slurp [file join $run run.log]] line]} {
            dict set ::failedRuns $run $line
        }
    }
    if {$::reuse >= 2} {
        foreach run $unfinished {
            dict set ::failedRuns $run "not run"
        }
        return $::failedRuns
    }
    if {$::resume} {
        set runs $unfinished
    } else {
        set ::failedRuns {}
    }
    set ::running 0
    set queue $runs
    while {[llength $queue] > 0 || $::running > 0} {
        while {$::running < $parallel && [llength $queue] > 0} {
            set run [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set pipe [open "|sh -c {cd $run && exec ngspice -b -o run.log deck.spice >console.log 2>&1}" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list poolDone $pipe $run]
            incr ::running
        }
        vwait ::running
    }
    return $::failedRuns
}

# A run is done when ngspice wrote its log as far as the first access's
# figures
proc runDone {run} {
    set log [file join $run run.log]
    expr {[file exists $log] && [regexp -line {^tclk_} [slurp $log]]}
}

proc poolDone {pipe run} {
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        dict set ::failedRuns $run $message
    } elseif {[regexp -line {^Error.*$} [slurp [file join $run run.log]] line]} {
        dict set ::failedRuns $run $line
    }
    incr ::running -1
}

# Figures of a run's log: every `name = value` line
proc figures {run} {
    set log [slurp [file join $run run.log]]
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc need {values name run} {
    if {![dict exists $values $name]} {
        error "no $name in [file join $run run.log]"
    }
    return [dict get $values $name]
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

proc extract {} {
    set to [file join $::folder extracted]
    if {[file isdirectory $to]} {
        return
    }
    cd $::root
    exec signoff extract signoff/sram16x16.toml column_slice row_periphery sense_amplifier bitcell_frame \
        bitcell_replica_frame bitcell_load_frame bitcell_dummy_frame --to $to --out [file join $::folder extract] 2>@1
}

# Inputs of the hand analysis at each corner
# A folder of build/study/replica_ratio/measure holding `deck` with the
# control block's cells
proc measureFolder {name deck} {
    set run [file join $::folder measure $name]
    file mkdir $run
    file copy -force [file join $::root .spiceinit] $run
    spit [file join $run cells.spice] [readpath::cells [file join $::root build netlist control.spice] \
        [file join $::folder extracted]]
    spit [file join $run deck.spice] $deck
    return $run
}

proc measureInputs {corners jobs} {
    set n [dict get [replica] n]
    set runs {}
    set spreads {}
    foreach corner $corners {
        lappend runs [measureFolder $corner [measureDeck $corner]]
        lappend spreads [measureFolder spread_$corner [spreadDeck $corner $::spreadCount $n]]
    }
    set standby [measureFolder standby_tt [standbyDeck tt]]
    if {!$::reuse} {
        simulate [concat $runs $spreads [list $standby]] $jobs
    }
    set inputs [dict create]
    dict set inputs standby [need [figures $standby] istandby $standby]
    foreach corner $corners run $runs spread $spreads {
        set values [figures $run]
        foreach name {icell irep vtrip cbl crbl crow leakbl leakrbl} {
            dict set inputs $corner $name [need $values $name $run]
        }
        dict set inputs $corner spread [spreadFigures [figures $spread] $::spreadCount $n $spread]
    }
    return $inputs
}

# Hand value of the split at one corner (Section 2.2 of the plan), from the
# measured inputs and a residual t_res in seconds
proc handSplit {input n tres vdd} {
    dict with input {
        set ratio [expr {$crbl / $cbl}]
        set term [expr {$ratio * ($vdd - $vtrip) / $n * ($icell / $irep)}]
        return [expr {$term + $icell * $tres / $cbl}]
    }
}

# Rows r that give the split `aim` (V) at one corner by hand: the window
# I_cell / C_bl must last, less t_fix (s), is the replica's discharge
# C_rbl (VDD - V_trip) / (n I_replica), and C_rbl is the fixed part of the
# line measured with `rows` rows plus r rows
proc handRows {input n tfix vdd aim rows} {
    dict with input {
        set discharge [expr {$aim * $cbl / $icell - $tfix}]
        set need [expr {$discharge * $n * $irep / ($vdd - $vtrip)}]
        set fixed [expr {$crbl - $rows * $crow}]
        return [expr {($need - $fixed) / $crow}]
    }
}

# Residual t_res of a read (ns): t_SE - t_WL less the replica's own
# discharge C_rbl (VDD - V_trip) / (n I_replica)
proc residual {input read n vdd} {
    expr {[dict get $read tse] - [dict get $read twl] - [handDischarge $input $n $vdd]}
}

# The replica's discharge by hand, C_rbl (VDD - V_trip) / (n I_replica), ns
proc handDischarge {input n vdd} {
    expr {[dict get $input crbl] * ($vdd - [dict get $input vtrip]) / ($n * [dict get $input irep]) * 1e9}
}

# Accesses of the runs: a read of row 15 holding 1, a write of 0 into it,
# and a read of the 0; the other rows hold 0
set stored [lrepeat 16 0]
lset stored 15 1
set nominalAccesses {{read 15} {write 15 0} {read 15}}
set sampleAccesses {{read 15} {write 15 0}}

proc benchRuns {tag corners netlist accesses sample periods {step 50e-12}} {
    set runs {}
    foreach corner $corners {
        lassign [readpath::corner $corner] process vdd temp
        lassign [dict get $periods $corner] high period
        lappend runs [runFolder $tag/$corner[expr {$sample > 0 ? "_$sample" : ""}] $corner $sample $netlist \
            $accesses $high $period $::stored $step]
    }
    return $runs
}

# Times of an access relative to its CLK edge, in ns, and its figures
proc accessFigures {values k run} {
    set tclk [need $values tclk_$k $run]
    set result [dict create]
    foreach name {twl tse trwl tdet twlx tpre trec tq twlf tflip twlen tdt1 tgcd ttrip tsa} {
        if {[dict exists $values ${name}_$k]} {
            dict set result $name [expr {([dict get $values ${name}_$k] - $tclk) * 1e9}]
        }
    }
    foreach name {split q cell} {
        if {[dict exists $values ${name}_$k]} {
            dict set result $name [dict get $values ${name}_$k]
        }
    }
    # Time from WE's change to the latched WEL, ns
    if {[dict exists $values twe_$k]} {
        dict set result latch [expr {([need $values twel_$k $run] - [dict get $values twe_$k]) * 1e9}]
    }
    return $result
}

# Cycle time of a corner from its nominal run: CLK high until the
# precharge is back (the later of the read and the write), and CLK low
# until the read's low bitline is back at 0.9 VDD and the write's WE has
# passed its latch (WE changes 0.1 ns after CLK falls), each with a quarter
# more and rounded up to 0.5 ns
proc cycleTime {read write} {
    set busy [expr {max([dict get $read tpre], [dict get $write tpre])}]
    set recovery [expr {[dict get $read trec] - [dict get $read tpre]}]
    set latch [expr {[dict get $write latch] + 0.1}]
    set high [expr {ceil(2.5 * $busy) / 2.0}]
    set low [expr {ceil(2.5 * max($recovery, 0.4 * $busy, $latch)) / 2.0}]
    list $high $low
}

proc fmt {value {digits 1}} {
    format "%.${digits}f" $value
}

# The replica cut 30% short, `count` mismatch samples at each corner with
# the seeds of the first samples of the main run, at the cycle time of
# bench/lib/cycle_time.tcl; a report of its own
proc mainShort {count corners jobs report} {
    set table [params::read [file join $::root bench lib cycle_time.tcl] cycle_time]
    set netlist [file join $::root build netlist control.spice]
    set rShort [shortRows [dict get [replica] r]]
    file mkdir $::folder
    extract
    set cut [file join $::folder control_short.spice]
    spit $cut [cutNetlist $netlist $rShort]
    set periods {}
    foreach corner $corners {
        set phases [dict get $table $corner]
        dict set periods $corner [list [expr {[dict get $phases high] * 1e-9}] \
            [expr {([dict get $phases high] + [dict get $phases low]) * 1e-9}]]
    }
    file delete -force [file join $::folder short_samples]
    set runs {}
    for {set s 1} {$s <= $count} {incr s} {
        lappend runs {*}[benchRuns short_samples $corners $cut $::sampleAccesses $s $periods]
    }
    set failed [simulateAll $runs $jobs]
    set L [list "# Replica cut 30% short: mismatch samples" "" \
        "Written by \`tclsh study/replica_ratio.tcl -short $count -corners \{$corners\}\`: r = $rShort" \
        "instead of [dict get [replica] r], seeds 1 to $count, each a read and a write, one bit on" \
        "schematics with the extracted cells." "" \
        "| Corner | Least split (mV) | Mean | Sigma | Failed runs |" "|---|---|---|---|---|"]
    foreach corner $corners {
        lassign [readpath::corner $corner] process vdd temp
        set samples {}
        set misses 0
        for {set s 1} {$s <= $count} {incr s} {
            set run [file join $::folder short_samples ${corner}_$s]
            if {[dict exists $failed $run]} {
                incr misses
                continue
            }
            set values [figures $run]
            dict set samples $s [dict create read [accessFigures $values 0 $run] write [accessFigures $values 1 $run]]
        }
        set summary [summarise $samples $vdd]
        lappend L [format "| %s | %.1f | %.1f | %.1f | %d |" $corner [dict get $summary least] \
            [dict get $summary mean] [dict get $summary sigma] $misses]
    }
    lappend L ""
    spit $report [join $L \n]
}

# Order of the mismatch runs: the corner the plan expects to give the least
# split first, then tt, the other 1.0 V corners, and 0.8 V last
proc mcOrder {corners} {
    set order {}
    foreach corner {fs_hot fs_cold tt sf_cold tt_hot ss_hot ff_hot sf_hot ff_cold tt_cold ss_cold tt_0v8} {
        if {$corner in $corners} {
            lappend order $corner
        }
    }
    foreach corner $corners {
        if {$corner ni $order} {
            lappend order $corner
        }
    }
    return $order
}

proc main {arguments} {
    if {[lindex $arguments 0] eq "-short"} {
        set options [options [lrange $arguments 2 end] \
            [dict create -corners fs_hot -jobs 8 -report [file join $::root study replica_ratio_short.md]]]
        mainShort [lindex $arguments 1] [dict get $options -corners] [dict get $options -jobs] [dict get $options -report]
        return
    }
    set options [options $arguments [dict create -samples 0 -corners $::cornersAll -jobs 8 \
        -report [file join $::root study replica_ratio.md] \
        -reuse $::reuse -resume $::resume -interleave $::interleave]]
    set samples [dict get $options -samples]
    set corners [dict get $options -corners]
    set jobs [dict get $options -jobs]
    set report [dict get $options -report]
    set ::reuse [dict get $options -reuse]
    set ::resume [dict get $options -resume]
    set ::interleave [dict get $options -interleave]
    foreach corner $corners {
        readpath::corner $corner
    }
    set netlist [file join $::root build netlist control.spice]
    if {![file isfile $netlist]} {
        error "no $netlist: run make netlist"
    }
    file mkdir $::folder
    extract
    set replica [replica]
    set n [dict get $replica n]
    set r [dict get $replica r]
    set rShort [shortRows $r]

    # Inputs and the hand value before any bench run, with t_res = 0
    set inputs [measureInputs $corners $jobs]
    foreach corner $corners {
        dict set ::trips $corner [dict get $inputs $corner vtrip]
    }

    # Nominal runs, as drawn and with the replica cut 30% short
    set periods {}
    foreach corner $corners {
        lassign [readpath::corner $corner] process vdd temp
        dict set periods $corner [dict get $::generous $vdd]
    }
    if {!$::reuse} {
        file delete -force [file join $::folder nominal] [file join $::folder short]
    }
    set cut [file join $::folder control_short.spice]
    spit $cut [cutNetlist $netlist $rShort]
    set runs [concat [benchRuns nominal $corners $netlist $::nominalAccesses 0 $periods] \
                     [benchRuns short $corners $cut $::nominalAccesses 0 $periods]]
    if {!$::reuse} {
        simulate $runs $jobs
    }
    set nominal [dict create]
    set cycle [dict create]
    foreach corner $corners {
        set run [file join $::folder nominal $corner]
        set values [figures $run]
        set read [accessFigures $values 0 $run]
        set write [accessFigures $values 1 $run]
        set again [accessFigures $values 2 $run]
        set short [accessFigures [figures [file join $::folder short $corner]] 0 [file join $::folder short $corner]]
        dict set nominal $corner [dict create read $read write $write again $again short $short]
        dict set cycle $corner [cycleTime $read $write]
    }

    # Mismatch samples, each a read and a write, at the cycle time found
    set mc [dict create]
    set mcFailed [dict create]
    if {$samples > 0} {
        if {$::reuse < 2 && !$::resume} {
            file delete -force [file join $::folder samples]
        }
        set runs {}
        set mcPeriods {}
        foreach corner $corners {
            lassign [dict get $cycle $corner] high low
            dict set mcPeriods $corner [list [expr {$high * 1e-9}] [expr {($high + $low) * 1e-9}]]
        }
        if {$::interleave} {
            for {set s 1} {$s <= $samples} {incr s} {
                lappend runs {*}[benchRuns samples [mcOrder $corners] $netlist $::sampleAccesses $s $mcPeriods 50e-12]
            }
        } else {
            foreach corner [mcOrder $corners] {
                for {set s 1} {$s <= $samples} {incr s} {
                    lappend runs {*}[benchRuns samples [list $corner] $netlist $::sampleAccesses $s $mcPeriods 50e-12]
                }
            }
        }
        set failed [simulateAll $runs $jobs]
        foreach corner $corners {
            for {set s 1} {$s <= $samples} {incr s} {
                set run [file join $::folder samples ${corner}_$s]
                if {[dict exists $failed $run]} {
                    dict set mcFailed $corner $s [dict get $failed $run]
                    continue
                }
                set values [figures $run]
                dict set mc $corner $s [dict create read [accessFigures $values 0 $run] \
                    write [accessFigures $values 1 $run]]
            }
        }
    }
    writeReport $report $corners $inputs $nominal $cycle $mc $mcFailed $samples $r $rShort $n
    writeCycleTable [file join $::root bench lib cycle_time.tcl] $cycle
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set m [mean $values]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $m) ** 2}]
    }
    expr {[llength $values] > 1 ? sqrt($sum / ([llength $values] - 1)) : 0.0}
}

proc least {values} {
    tcl::mathfunc::min {*}$values
}

# Figures of one corner's mismatch samples ({sample {read .. write ..}}):
# least, least of the first ten, mean and sigma of the split (mV); early,
# the samples whose SE is not after the wordline; gapMean and gapSigma of
# t_SE - t_WL (ns); margin, the least time from the cell's flip to the
# wordline's fall (ns); latch, the latest time from WE's change to WEL (ns);
# written, the samples whose cell ends below 0.2 VDD
# after the write of 0
proc summarise {samples vdd} {
    if {[dict size $samples] == 0} {
        error "no samples"
    }
    set splits {}
    set gaps {}
    set margins {}
    set latches {}
    set early 0
    set written 0
    foreach s [lsort -integer [dict keys $samples]] {
        set read [dict get $samples $s read]
        set write [dict get $samples $s write]
        lappend splits [expr {[dict get $read split] * 1e3}]
        set gap [expr {[dict get $read tse] - [dict get $read twl]}]
        lappend gaps $gap
        if {$gap <= 0} {
            incr early
        }
        lappend margins [expr {[dict get $write twlf] - [dict get $write tflip]}]
        lappend latches [dict get $write latch]
        if {[dict get $write cell] < 0.2 * $vdd} {
            incr written
        }
    }
    dict create least [least $splits] first [least [lrange $splits 0 9]] mean [mean $splits] \
        sigma [sigma $splits] early $early gapMean [mean $gaps] gapSigma [sigma $gaps] \
        margin [least $margins] latch [tcl::mathfunc::max {*}$latches] written $written count [llength $splits]
}

# Parts of a read's window t_SE - t_WL (ns)
#   trbl      RBL from RWL to the detector's trip
#   lag       trip to DET
#   gates     DET to SE
#   wordline  RWL to the wordline
#   tfix      window less trbl
#   share     trbl over the window
proc stages {read} {
    foreach name {trwl twl ttrip tdet tse} {
        if {![dict exists $read $name]} {
            error "the read has no $name"
        }
        set $name [dict get $read $name]
    }
    set gap [expr {$tse - $twl}]
    if {$gap <= 0} {
        error "SE is not after the wordline"
    }
    set trbl [expr {$ttrip - $trwl}]
    dict create trbl $trbl lag [expr {$tdet - $ttrip}] gates [expr {$tse - $tdet}] \
        wordline [expr {$twl - $trwl}] gap $gap tfix [expr {$gap - $trbl}] share [expr {$trbl / $gap}]
}

# Corner whose least split is smallest
proc worstCorner {summaries} {
    set worst {}
    dict for {corner summary} $summaries {
        if {$worst eq "" || [dict get $summary least] < [dict get $summaries $worst least]} {
            set worst $corner
        }
    }
    if {$worst eq ""} {
        error "no corner to choose from"
    }
    return $worst
}

proc writeCycleTable {path cycle} {
    set lines [list \
        "# ----------------------------------------------------------------------------" \
        "# cycle_time.tcl   CLK high and low phases of each corner, in ns" \
        "# ----------------------------------------------------------------------------" \
        "# Written by study/replica_ratio.tcl from its nominal runs of one bit on" \
        "# schematics: high is the time from CLK rising until the precharge is back" \
        "# after a read or a write, low the time until the read's low bitline is" \
        "# back at 0.9 VDD and WE, changed 0.1 ns after CLK fell, has passed its" \
        "# latch (at least 0.4 of high), each with a quarter more, rounded up to" \
        "# 0.5 ns. Read by the macro's command benches." \
        "" "set cycle_time \{"]
    dict for {corner phases} $cycle {
        lassign $phases high low
        lappend lines [format "    %-8s {high %5.1f  low %5.1f}" $corner $high $low]
    }
    lappend lines "\}" ""
    spit $path [join $lines \n]
}

proc writeReport {path corners inputs nominal cycle mc mcFailed samples r rShort n} {
    set L [list "# Replica ratio of the read path: hand analysis and runs on schematics" "" \
        "Written by \`tclsh study/replica_ratio.tcl[expr {$samples > 0 ? " -samples $samples" : ""}]\`." \
        "One bit of the macro: the control block, replica column, dummy rows and write replica" \
        "as schematics; the column slice, row periphery, bitcell and its variants as extracted" \
        "cells (bench/lib/readpath.tcl). h = 16, r = $r, n = $n; the replica cut 30% short has" \
        "r = $rShort." ""]
    lappend L "## Inputs of the hand analysis, measured on small decks" "" \
        "C_rbl holds the r cells, the precharge and the detector's input; C_rbl per row is the" \
        "step from four more load cells, and the fixed part is C_rbl less r rows. The leakage of" \
        "each line is the current that flows into it from the off devices with the line held at" \
        "VDD - 0.1 V (bitline) or VDD - 0.2 V (RBL), given as the slope it alone would cause." "" \
        "| Corner | I_cell (uA) | I_replica (uA) | V_trip (mV) | C_bl (fF) | C_rbl (fF) | C_rbl per row (fF) | Fixed part (fF) | Slope I_cell / C_bl (mV/ns) | Bitline leakage / C_bl (mV/ns) | RBL leakage / C_rbl (mV/ns) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set in [dict get $inputs $corner]
        dict with in {}
        lappend L [format "| %s | %.2f | %.2f | %.0f | %.1f | %.1f | %.2f | %.1f | %.0f | %.1f | %.1f |" $corner \
            [expr {$icell * 1e6}] [expr {$irep * 1e6}] [expr {$vtrip * 1e3}] [expr {$cbl * 1e15}] \
            [expr {$crbl * 1e15}] [expr {$crow * 1e15}] [expr {($crbl - $r * $crow) * 1e15}] \
            [expr {$icell / $cbl * 1e-6}] [expr {$leakbl / $cbl * 1e-6}] [expr {$leakrbl / $crbl * 1e-6}]]
    }
    lappend L "" "Read currents under mismatch (\`spreadDeck\`): $::spreadCount extracted cells and [expr {$n * $::spreadCount}] replica" \
        "cells at one operating point, seed 1. Cell against replica is the sigma of one cell's" \
        "current over the mean of its own n replica cells, the term of Section 5.2 of the plan." "" \
        "| Corner | I_cell mean (uA) | Sigma | Least (uA) | I_replica sigma | Cell against replica, n = $n |" \
        "|---|---|---|---|---|---|"
    foreach corner $corners {
        set spread [dict get $inputs $corner spread]
        lappend L [format "| %s | %.2f | %.1f%% | %.2f | %.1f%% | %.1f%% |" $corner \
            [expr {[dict get $spread mean] * 1e6}] [expr {[dict get $spread sigma] * 100}] \
            [expr {[dict get $spread least] * 1e6}] [expr {[dict get $spread sigmaRep] * 100}] \
            [expr {[dict get $spread against] * 100}]]
    }
    if {[dict exists $inputs standby]} {
        lappend L "" [format "Standby current of the control block at tt, with CE and CLK low: %.2f nA (mean over the last 50 ns of 200 ns)." \
            [expr {[dict get $inputs standby] * 1e9}]]
    }
    lappend L "" "## Split at SE: hand value and simulation" "" \
        "The hand value with t_res = 0 is the first term of the formula of Section 2.2. t_res is" \
        "then taken from the run as (t_SE - t_WL) - C_rbl (VDD - V_trip) / (n I_replica), and the" \
        "hand value with it is I_cell (t_SE - t_WL) / C_bl, the split of a linear discharge from" \
        "the wordline's 0.5 VDD crossing to SE's. The hand choice of r takes t_fix from the run" \
        "(the stages below) and the discharge at the hand rate; the run's t_rbl over the hand" \
        "discharge shows how far the replica's ramp lags that rate, chiefly by RWL's slow rise." "" \
        "| Corner | Hand, t_res = 0 (mV) | t_SE - t_WL (ns) | t_res (ns) | Hand with t_res (mV) | Simulated (mV) | 30% short (mV) | Second read (mV) | t_rbl, run over hand | r by hand for $::aim mV |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        lassign [readpath::corner $corner] process vdd temp
        set in [dict get $inputs $corner]
        set read [dict get $nominal $corner read]
        set term [handSplit $in $n 0 $vdd]
        set gap [expr {[dict get $read tse] - [dict get $read twl]}]
        set tres [residual $in $read $n $vdd]
        set hand [handSplit $in $n [expr {$tres * 1e-9}] $vdd]
        set parts [stages $read]
        set rows [handRows $in $n [expr {[dict get $parts tfix] * 1e-9}] $vdd [expr {$::aim * 1e-3}] $r]
        set handDischarge [handDischarge $in $n $vdd]
        lappend L [format "| %s | %.0f | %.2f | %.2f | %.0f | %.0f | %.0f | %.0f | %.2f | %.1f |" $corner [expr {$term * 1e3}] \
            $gap $tres [expr {$hand * 1e3}] [expr {[dict get $read split] * 1e3}] \
            [expr {[dict get $nominal $corner short split] * 1e3}] \
            [expr {[dict get $nominal $corner again split] * 1e3}] \
            [expr {[dict get $parts trbl] / $handDischarge}] $rows]
    }
    lappend L "" "## Timing of the nominal runs (ns from CLK rising)" "" \
        "WE latch is the time from WE's change, 0.1 ns after CLK fell, to the latched WEL at 0.5 VDD." \
        "In these runs CLK falls before the read's precharge is back, so the figure includes the" \
        "wait for ACC to fall, and the low phase of the cycle table that it sets is longer than" \
        "the latch alone needs. In the mismatch runs, at the cycle time found, the precharge is" \
        "back while CLK is high, and the figure is the latch's own." "" \
        "| Corner | RWL | Detector | Wordline | Wordline copy | SE | Q | Precharge back | Write: wordline up | flip | wordline down | pulse - flip | WE latch |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set read [dict get $nominal $corner read]
        set write [dict get $nominal $corner write]
        set tq [expr {[dict exists $read tq] ? [fmt [dict get $read tq] 2] : "-"}]
        lappend L [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f | %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f |" $corner \
            [dict get $read trwl] [dict get $read tdet] [dict get $read twl] [dict get $read twlx] \
            [dict get $read tse] $tq [dict get $read tpre] [dict get $write twl] [dict get $write tflip] \
            [dict get $write twlf] [expr {[dict get $write twlf] - [dict get $write tflip]}] [dict get $write latch]]
    }
    lappend L "" "## Stages of the read and the fixed time" "" \
        "Times of the first read's stages at 0.5 VDD from CLK rising (ns); RBL at V_trip is RBL's" \
        "crossing of the detector's DC trip. t_rbl is RBL's time from RWL to V_trip, the lag runs" \
        "from there to DET, and the SE gates from DET to SE. t_fix is t_SE - t_WL less t_rbl, and" \
        "f is the share of t_rbl in t_SE - t_WL." "" \
        "| Corner | wl_en | Gate copy | RWL | Wordline | RBL at V_trip | DET | SE | Amplifier | Q | t_rbl | Lag | SE gates | WL - RWL | t_SE - t_WL | t_fix | f |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set read [dict get $nominal $corner read]
        foreach name {twlen tgcd trwl twl ttrip tdet tse tsa tq} {
            set $name [expr {[dict exists $read $name] ? [dict get $read $name] : "nan"}]
        }
        set row [list $corner]
        foreach value [list $twlen $tgcd $trwl $twl $ttrip $tdet $tse $tsa $tq] {
            lappend row [expr {$value eq "nan" ? "-" : [fmt $value 2]}]
        }
        if {$ttrip ne "nan"} {
            set parts [stages $read]
            dict with parts {
                lappend row [fmt $trbl 2] [fmt $lag 2] [fmt $gates 2] [fmt $wordline 2] [fmt $gap 2] \
                    [fmt $tfix 2] [fmt $share 2]
            }
        } else {
            lappend row - - - - - - -
        }
        lappend L "| [join $row { | }] |"
    }
    lappend L "" "Levels at the end of each access (V): the read of 1 leaves Q, the write leaves the cell, the" \
        "read of 0 leaves Q." "" "| Corner | Q after read of 1 | Cell after write of 0 | Q after read of 0 |" "|---|---|---|---|"
    foreach corner $corners {
        lappend L [format "| %s | %.3f | %.3f | %.3f |" $corner [dict get $nominal $corner read q] \
            [dict get $nominal $corner write cell] [dict get $nominal $corner again q]]
    }
    lappend L "" "## Cycle time (ns), written to bench/lib/cycle_time.tcl" "" "| Corner | CLK high | CLK low |" "|---|---|---|"
    dict for {corner phases} $cycle {
        lappend L [format "| %s | %.1f | %.1f |" $corner {*}$phases]
    }
    if {$samples > 0} {
        lappend L "" "## Mismatch, $samples samples a corner (seeds 1 to $samples), each a read and a write" "" \
            "SE before the wordline counts samples with t_SE < t_WL. Pulse - flip is the time from the" \
            "cell's flip (Q at 0.5 VDD) to the wordline's fall at 0.5 VDD; written counts samples whose" \
            "cell holds the new data at the end of the access. The figures are over the samples whose run" \
            "completed; a failed run (listed below) is a miss, and a sample not run was left out when" \
            "the run was stopped." "" \
            "| Corner | Least split (mV) | Mean | Sigma | SE before WL | t_SE - t_WL mean, sigma (ns) | Least pulse - flip (ns) | Latest WE latch (ns) | Written | Runs failed | Not run |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"
        set summaries {}
        foreach corner $corners {
            lassign [readpath::corner $corner] process vdd temp
            set notRun 0
            set failedRuns 0
            if {[dict exists $mcFailed $corner]} {
                dict for {s line} [dict get $mcFailed $corner] {
                    if {$line eq "not run"} {incr notRun} else {incr failedRuns}
                }
            }
            if {![dict exists $mc $corner]} {
                lappend L "| $corner | not run | | | | | | | | $failedRuns | $notRun |"
                continue
            }
            set summary [summarise [dict get $mc $corner] $vdd]
            dict set summaries $corner $summary
            dict with summary {
                lappend L [format "| %s | %.1f | %.1f | %.1f | %d | %.2f, %.3f | %.2f | %.2f | %d of %d | %d | %d |" $corner \
                    $least $mean $sigma $early $gapMean $gapSigma $margin $latch $written $count $failedRuns $notRun]
            }
        }
        set worst [worstCorner [dict filter $summaries script {corner summary} {
            expr {[lindex [readpath::corner $corner] 1] == 1.0}
        }]]
        lappend L "" "Corner of least split at 1.0 V among those run: $worst, [fmt [dict get $summaries $worst least]] mV."
        # The budget of Section 5.2 of the plan with the measured terms
        lappend L "" "## Budget of Section 5.2 of the plan, measured" "" \
            "Slope, DC trip and cell against replica come from the small decks above, t_fix and f" \
            "from the nominal run's stages, and the spread of t_SE - t_WL and of the split from the" \
            "mismatch runs. The spread of t_SE - t_WL holds the replica's own discharge as well as" \
            "the gate copy's." "" \
            "| Corner | Slope (mV/ps) | VDD - V_trip (mV) | Cell against replica | t_fix nominal (ns) | f | t_SE - t_WL sigma (ns) | Split sigma / mean |" \
            "|---|---|---|---|---|---|---|---|"
        foreach corner $corners {
            lassign [readpath::corner $corner] process vdd temp
            set in [dict get $inputs $corner]
            set parts [stages [dict get $nominal $corner read]]
            set gapSigma "not run"
            set ratio "not run"
            if {[dict exists $summaries $corner]} {
                set gapSigma [fmt [dict get $summaries $corner gapSigma] 3]
                set ratio [format "%.1f%%" [expr {100.0 * [dict get $summaries $corner sigma] / [dict get $summaries $corner mean]}]]
            }
            lappend L [format "| %s | %.3f | %.0f | %.1f%% | %.2f | %.2f | %s | %s |" $corner \
                [expr {[dict get $in icell] / [dict get $in cbl] * 1e-9}] [expr {($vdd - [dict get $in vtrip]) * 1e3}] \
                [expr {[dict get $in spread against] * 100}] [dict get $parts tfix] [dict get $parts share] \
                $gapSigma $ratio]
        }
        if {[dict size $mcFailed] > 0} {
            lappend L "" "Samples whose run failed or was not run, each counted as a miss:" ""
            dict for {corner failures} $mcFailed {
                set skipped {}
                dict for {s line} $failures {
                    if {$line eq "not run"} {
                        lappend skipped $s
                    } else {
                        lappend L "- $corner sample $s: [string trim $line]"
                    }
                }
                if {[llength $skipped] > 0} {
                    lappend L "- $corner: [llength $skipped] samples not run"
                }
            }
        }
    }
    lappend L ""
    spit $path [join $L \n]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        fail $message
    }
}
