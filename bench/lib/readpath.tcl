# ----------------------------------------------------------------------------
# readpath.tcl   decks of one bit of the macro: read and write through the
#                control block, replica column and row periphery
# ----------------------------------------------------------------------------
#
# The bench holds the control block, the row periphery, four column slices
# and the sixteen cells of column 0 of the first slice, with the fifteen
# other cells of the accessed row as dummy cells so that its wordline
# carries a row's gate load. The row periphery, the slices and the bitcell
# and its variants are the extracted cells where `cells` is given extracted
# netlists; the control block's own cells are its schematics.
#
# An access is {read ROW} or {write ROW DATA}; the column is always 0 of
# the first slice (A1 A0 = 00). Access k starts at t0 + k * period with CLK
# rising; CLK falls `high` later, and the inputs of access k + 1 change
# 0.1 ns after that, while access k may still run (R2-3).

namespace eval readpath {
    variable corners {
        tt      {tt  1.0  27}
        tt_cold {tt  1.0 -40}
        tt_hot  {tt  1.0 125}
        ss_cold {ss  1.0 -40}
        ss_hot  {ss  1.0 125}
        ff_cold {ff  1.0 -40}
        ff_hot  {ff  1.0 125}
        sf_cold {sf  1.0 -40}
        sf_hot  {sf  1.0 125}
        fs_cold {fs  1.0 -40}
        fs_hot  {fs  1.0 125}
        tt_0v8  {tt  0.8  27}
    }
    variable t0   1e-9
    variable edge 50e-12
    variable storage {bitcell_load_frame {x1_q x1_qb} bitcell_dummy_frame {x1_q x1_qb}}
}

# Process, supply and temperature of a corner
proc readpath::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name, not one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# Model lines of a corner, as the sign-off command writes them; sample 0 is
# the run without mismatch
proc readpath::header {name sample} {
    lassign [corner $name] process vdd temp
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "* one bit of the macro at $name, sample $sample" \
        ".param MC_MM_SWITCH=[expr {$sample > 0 ? 1 : 0}]" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_nom.spice \
            continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".option seed=[expr {max($sample, 1)}]" ".temp $temp" ".param vdd=$vdd"
    return $lines
}

# Cells of the bench: the control block's schematic netlist, with the cells
# that have a layout taken from `extracted` where it is given. The bitcell
# variants of the control block are wrapped around their extracted frames.
proc readpath::cells {schematic {extracted {}}} {
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    set replaced {}
    set wrappers {}
    if {$extracted ne ""} {
        set replaced {column_slice precharge column_mux sense_amplifier write_driver_latch output_latch
                      bitcell_replica bitcell_load bitcell_dummy}
        foreach variant {bitcell_replica bitcell_load bitcell_dummy} {
            set line [expr {$variant eq "bitcell_dummy" ? "BL BLB RWL VDD VSS" : "BL BLB WL VDD VSS"}]
            lappend wrappers ".subckt $variant $line" "x1 $line ${variant}_frame" ".ends"
        }
    }
    set lines {}
    set skip 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set skip [expr {$name in $replaced}]
        }
        if {!$skip && ![regexp -nocase {^\.end$} [string trim $line]]} {
            lappend lines $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set skip 0
        }
    }
    if {$extracted ne ""} {
        foreach cell {column_slice sense_amplifier row_periphery bitcell_frame bitcell_replica_frame
                      bitcell_load_frame bitcell_dummy_frame} {
            set path [file join $extracted $cell.spice]
            if {![file isfile $path]} {
                error "no extracted $cell in $extracted"
            }
            lappend lines ".include $path"
        }
        foreach cell {bitcell_load_frame bitcell_dummy_frame} {
            dict set ::readpath::storage $cell [storageNodes [file join $extracted $cell.spice]]
        }
        lappend lines {*}$wrappers
    }
    return [join $lines \n]
}

# Storage nodes of an extracted frame, {Q QB}: the channel end of a pull-up
# that is not VDD, and that pull-up's gate. The dummy frame carries no
# labels on them, so Magic names them by place.
proc readpath::storageNodes {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__pfet_01v8\s} $line -> drain gate source]} {
            set node [expr {$drain eq "VDD" ? $source : $drain}]
            if {$node ne "VDD" && $gate ne "VDD"} {
                return [list $node $gate]
            }
        }
    }
    error "no pull-up of a storage node in $path"
}

# Initial levels of the control block's cells that hold data nobody writes:
# the dummy rows, the load cells of the replica column and the write
# replica's column. Left to the operating point, a
# symmetric cell can sit at its metastable point and draw 2.3 nA. The
# bitcell variants are wrapped extracted frames, whose storage nodes
# readpath::cells finds; the write replica's own cell starts at Q = 0.
# `replica` holds h, r and n.
proc readpath::cellStates {prefix replica vdd} {
    set cells {}
    foreach row {xrwl xwlx} {
        for {set k 0} {$k < 16} {incr k} {
            lappend cells $prefix.$row.xd$k
        }
    }
    dict with replica {
        for {set k $n} {$k < $h} {incr k} {
            lappend cells $prefix.xreplica.xr$k
        }
        for {set k 1} {$k < $h} {incr k} {
            lappend cells $prefix.xwrite.xl$k
        }
    }
    set ics {}
    foreach cell $cells {
        set frame [expr {[string match *.xd* $cell] ? "bitcell_dummy_frame" : "bitcell_load_frame"}]
        lassign [dict get $::readpath::storage $frame] q qb
        lappend ics "v($cell.x1.[string tolower $q])=0" "v($cell.x1.[string tolower $qb])=$vdd"
    }
    lappend ics "v($prefix.xwrite.xcell.q)=0" "v($prefix.xwrite.xcell.qb)=$vdd"
    return $ics
}

# Piecewise-linear source from {time value ...} with steps of `edge`
proc readpath::pwl {name net points} {
    variable edge
    set text "0 [lindex $points 1]"
    set level [lindex $points 1]
    foreach {time value} [lrange $points 2 end] {
        if {$value != $level} {
            append text [format " %.4gn %g %.4gn %g" [expr {$time * 1e9}] $level \
                [expr {($time + $edge) * 1e9}] $value]
            set level $value
        }
    }
    return "$name $net 0 pwl($text)"
}

# Sources and circuit of the bench for `accesses`, CLK high for `high` and
# a period of `period` (seconds); `stored` gives the data of each of the
# sixteen cells of column 0 before the first access
proc readpath::circuit {vdd accesses high period stored replica} {
    variable t0
    set clk [list 0 0]
    set we {}
    set d {}
    set rows {}
    set k 0
    foreach access $accesses {
        lassign $access kind row data
        if {$kind ni {read write} || ![string is integer -strict $row] || $row < 0 || $row > 15} {
            error "access '$access' is not {read ROW} or {write ROW DATA}"
        }
        set start [expr {$t0 + $k * $period}]
        set change [expr {$k == 0 ? 0 : $start - $period + $high + 0.1e-9}]
        lappend we $change [expr {$kind eq "write" ? $vdd : 0}]
        lappend rows $change $row
        if {$kind eq "write"} {
            lappend d $change [expr {$data ? $vdd : 0}]
        } elseif {$k == 0} {
            lappend d 0 0
        }
        lappend clk $start $vdd [expr {$start + $high}] 0
        incr k
    }
    set lines [list [pwl VCLK clk $clk] [pwl VWE we $we] [pwl VD d $d] \
        "VVDD vdd 0 $vdd" "VCE ce 0 $vdd" "VA0 a0 0 0" "VA1 a1 0 0"]
    foreach bit {2 3 4 5} {
        set points {}
        foreach {time row} $rows {
            lappend points $time [expr {(($row >> ($bit - 2)) & 1) ? $vdd : 0}]
        }
        lappend lines [pwl VA$bit a$bit $points]
    }
    lappend lines \
        "xctl clk ce we a0 a1 a2 a3 a4 a5 al2 al3 al4 al5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pre acc wen wlen se len ceb rbl vdd 0 control" \
        "xrow al2 al3 al4 al5 wlen ceb [join [lmap r [lseq16] {string cat wl $r}]] vdd 0 row_periphery"
    for {set s 0} {$s < 4} {incr s} {
        set bitlines [expr {$s == 0 ? "bl blb s0bl1 s0blb1 s0bl2 s0blb2 s0bl3 s0blb3"
                                    : "s${s}bl0 s${s}blb0 s${s}bl1 s${s}blb1 s${s}bl2 s${s}blb2 s${s}bl3 s${s}blb3"}]
        set data [expr {$s == 0 ? "d" : "0"}]
        lappend lines "xs$s $bitlines pre sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 se $data clk acc wen len q$s vdd 0 column_slice"
    }
    foreach r [lseq16] {
        lappend lines "xcell$r bl blb wl$r vdd 0 bitcell_frame"
    }
    # The other fifteen cells of each accessed row, as gate load on its
    # wordline
    set accessed [lsort -unique -integer [lmap access $accesses {lindex $access 1}]]
    foreach r $accessed {
        for {set j 1} {$j < 16} {incr j} {
            lappend lines "xrowload${r}_$j vdd vdd wl$r vdd 0 bitcell_dummy"
        }
    }
    set ics {}
    foreach r [lseq16] value $stored {
        set q [expr {$value ? $vdd : 0}]
        set qb [expr {$value ? 0 : $vdd}]
        lappend ics "v(xcell$r.x1_q)=$q" "v(xcell$r.x1_qb)=$qb"
    }
    lappend ics {*}[cellStates xctl $replica $vdd]
    foreach r $accessed {
        for {set j 1} {$j < 16} {incr j} {
            lappend ics "v(xrowload${r}_$j.x1.x1_q)=0" "v(xrowload${r}_$j.x1.x1_qb)=$vdd"
        }
    }
    # Q of the first slice starts at 0, so that every read changes it
    lappend ics "v(xs0.xol_qbi)=$vdd" "v(q0)=0"
    # The control block starts idle: no access, SE latch reset
    lappend ics "v(xctl.xlogic.wl_en)=0" "v(xctl.xlogic.qr)=$vdd" "v(se)=0" \
        "v(xctl.xlogic.seib)=$vdd" "v(xctl.xlogic.dn)=0"
    lappend lines ".ic [join $ics]"
    return $lines
}

proc readpath::lseq16 {} {
    list 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
}

# Measurements of each access, printed as `name_k = value`:
#   read:  tclk, twl (wordline at 0.5 VDD), trwl, tdet and twlx (RWL, the
#          detector's output and the wordline copy at 0.5 VDD), tse (SE at
#          0.5 VDD), split (BL
#          minus BLB at tse, signed so that the read's own sense is
#          positive), tq (Q at 0.5 VDD, which starts at 0 and changes
#          on every read), tpre (precharge back, PRE at
#          0.5 VDD falling), trec (the read's low bitline back at 0.9 VDD,
#          its first rise through that level in the access), q (Q at the end)
#   write: twl, twlf (wordline falling), tflip (cell's Q at 0.5 VDD), tpre,
#          cell (cell's Q at the end of the access)
proc readpath::measures {vdd accesses high period stored {vtrip {}}} {
    variable t0
    variable edge
    set half [expr {$vdd / 2.0}]
    set lines {}
    set data $stored
    set k 0
    foreach access $accesses {
        lassign $access kind row value
        set start [expr {$t0 + $k * $period}]
        set end [expr {$start + $period - 0.05e-9}]
        set td [format %.4gn [expr {$start * 1e9}]]
        lappend lines "let tclk_$k = [expr {$start + $edge / 2}]" "print tclk_$k"
        lappend lines "meas tran twl_$k when v(wl$row)=$half rise=1 td=$td"
        lappend lines "meas tran tpre_$k when v(pre)=$half fall=1 td=$td"
        if {$kind eq "read"} {
            set sense [expr {[lindex $data $row] ? 1 : -1}]
            if {$vtrip ne ""} {
                lappend lines "meas tran ttrip_$k when v(rbl)=$vtrip fall=1 td=$td"
            }
            lappend lines "meas tran trwl_$k when v(xctl.rwl)=$half rise=1 td=$td" \
                "meas tran twlen_$k when v(xctl.xlogic.wl_en)=$half rise=1 td=$td" \
                "meas tran tdt1_$k when v(xctl.xlogic.dt_1)=$half rise=1 td=$td" \
                "meas tran tgcd_$k when v(xctl.xlogic.gcd)=$half rise=1 td=$td" \
                "meas tran tdet_$k when v(xctl.xlogic.det)=$half rise=1 td=$td" \
                "meas tran twlx_$k when v(xctl.wlx)=$half rise=1 td=$td" \
                "meas tran tse_$k when v(se)=$half rise=1 td=$td" \
                "meas tran bl_$k find v(bl) at=\$&tse_$k" "meas tran blb_$k find v(blb) at=\$&tse_$k" \
                "let split_$k = ($sense) * (bl_$k - blb_$k)" "print split_$k" \
                "meas tran trec_$k when v([expr {$sense > 0 ? "blb" : "bl"}])=[expr {0.9 * $vdd}] rise=1 td=$td" \
                "meas tran q_$k find v(q0) at=[format %.4gn [expr {$end * 1e9}]]" \
                "meas tran tsa_$k when v(xs0.[expr {$sense > 0 ? "out" : "outb"}])=$half rise=1 td=$td" \
                "meas tran tq_$k when v(q0)=$half cross=1 td=$td"
        } else {
            lset data $row $value
            set cross [expr {$value ? "rise" : "fall"}]
            if {$k > 0 && [lindex $accesses [expr {$k - 1}] 0] eq "read"} {
                # WE rose 0.1 ns after CLK fell; its latch must pass it
                # before CLK rises again
                set change [expr {$start - $period + $high + 0.1e-9}]
                lappend lines "let twe_$k = $change" "print twe_$k" \
                    "meas tran twel_$k when v(xctl.xlogic.wel)=$half rise=1 td=[format %.4gn [expr {$change * 1e9}]]"
            }
            lappend lines "meas tran twlf_$k when v(wl$row)=$half fall=1 td=$td" \
                "meas tran tflip_$k when v(xcell$row.x1_q)=$half $cross=1 td=$td" \
                "meas tran cell_$k find v(xcell$row.x1_q) at=[format %.4gn [expr {$end * 1e9}]]"
        }
        incr k
    }
    return $lines
}

# A whole deck, at a step of 50 ps, because at 20 ps ngspice stopped on a
# too small timestep at a CLK edge. The control section ends with quit,
# because batch ngspice otherwise looks for an analysis of its own after a
# long run and fails.
proc readpath::deck {corner sample accesses high period stored replica {step 50e-12} {vtrip {}}} {
    lassign [corner $corner] process vdd temp
    set stop [expr {$::readpath::t0 + [llength $accesses] * $period}]
    set lines [header $corner $sample]
    lappend lines ".include cells.spice"
    lappend lines {*}[circuit $vdd $accesses $high $period $stored $replica]
    set saved {v(clk) v(wlen) v(se) v(pre) v(bl) v(blb) v(rbl) v(q0) v(len) v(wen) v(acc)
               v(xctl.rwl) v(xctl.xlogic.det) v(xctl.wlx) v(xctl.xlogic.wel) v(xctl.xlogic.wl_en)
               v(xctl.xlogic.dt_1) v(xctl.xlogic.gcd) v(xs0.out) v(xs0.outb)}
    foreach access $accesses {
        lassign $access kind row
        lappend saved v(wl$row) v(xcell$row.x1_q)
    }
    lappend lines ".save [join [lsort -unique $saved]]" \
        [format ".tran %g %g" $step $stop] ".control" "run" \
        {*}[measures $vdd $accesses $high $period $stored $vtrip] "quit" ".endc" ".end" ""
    return [join $lines \n]
}
