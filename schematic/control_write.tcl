# ----------------------------------------------------------------------------
# control_write.tcl   types out the schematics of the read and write timing
# ----------------------------------------------------------------------------
#
#   tclsh schematic/control_write.tcl write       writes every sheet and symbol
#   tclsh schematic/control_write.tcl check       fails where a committed one differs
#
# Cells, all from layout/params/control.tcl with the bitcell's, column's and
# row's parameter files where a copy must match them:
#   control_logic        input latches, SR flip-flop, precharge and select
#                        timing, RWL path, detector and gate copy, SE gate,
#                        latch and buffer, output-latch enable, write pulse,
#                        standby header
#   replica_column       replica bitline RBL cut at r of h rows and the dead
#                        segment above the cut
#   dummy_row            sixteen bitcell_dummy on one line
#   write_replica_cell   a bitcell of the array's devices, its data latch and
#                        its flip detector
#   write_replica        that cell on a column of load cells, written through
#                        a column_slice, the column's own periphery
#   control              all of the above and the sense amplifier that times
#                        the end of SE

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params geometry mos row column} {
    source [file join $root layout lib $library.tcl]
}
source [file join $root schematic typeout.tcl]

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

set controlPath [file join $root layout params control.tcl]

# Replica geometry: h, r, n as whole numbers with 1 <= n <= r <= h
proc replica {} {
    set replica [params::read $::controlPath replica]
    foreach key {h r n} {
        if {![dict exists $replica $key]} {
            error "$::controlPath: replica has no $key"
        }
        set value [dict get $replica $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$::controlPath: replica $key is '$value', not a count"
        }
    }
    dict with replica {
        if {$n > $r || $r > $h} {
            error "$::controlPath: replica needs n <= r <= h, not n $n r $r h $h"
        }
    }
    return $replica
}

# Every entry of the control block, and the copies that must carry the size
# of the row periphery's or the column's devices
set entries {XLN XLP XKN XKP XFN XFP XTN XTP XEP XUN XUP XDN XDP XBN XBP XGN XGP XAN XAP XRN XRP XPC XH XVC}
set copies {
    XAN {row XAN} XAP {row XAP} XRN {row XDN} XRP {row XDP} XPC {column XPC}
}

proc sizes {} {
    set sizes [params::read $::controlPath control_sizes]
    params::devices $::controlPath $sizes $::entries \
        {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    set others [dict create \
        row [params::read [file join $::root layout params row.tcl] row_sizes] \
        column [params::read [file join $::root layout params column.tcl] column_sizes]]
    dict for {entry source} $::copies {
        lassign $source block original
        if {[dict get $sizes $entry] ne [dict get $others $block $original]} {
            error "$::controlPath: $entry must be the $block's $original, [dict get $others $block $original]"
        }
    }
    # The write replica's cell is the bitcell, in its kit models
    set cell [params::read [file join $::root layout params bitcell.tcl] bitcell_sizes]
    foreach device {XPD1 XPD2 XPG1 XPG2 XPU1 XPU2} {
        set model [expr {[string match XPU* $device] ? "pfet_01v8" : "nfet_01v8"}]
        dict set sizes $device [dict merge [dict get $cell $device] [list model $model fingers 1]]
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
# Each returns devices as {entry name {drain gate source} ...}. The first
# input of a stack is nearest the output.

proc inv {name in out n p {supply VDD}} {
    list $n ${name}N [list $out $in VSS] $p ${name}P [list $out $in $supply]
}

proc nand {name ins out n p {supply VDD}} {
    set devices {}
    set node $out
    set count [llength $ins]
    foreach in $ins index [lrange {1 2 3 4} 0 [expr {$count - 1}]] {
        set next [expr {$index == $count ? "VSS" : "${name}_$index"}]
        lappend devices $n ${name}N$index [list $node $in $next]
        set node $next
    }
    foreach in $ins index [lrange {1 2 3 4} 0 [expr {$count - 1}]] {
        lappend devices $p ${name}P$index [list $out $in $supply]
    }
    return $devices
}

proc nor {name ins out n p {supply VDD}} {
    set devices {}
    foreach in $ins index [lrange {1 2 3 4} 0 [expr {[llength $ins] - 1}]] {
        lappend devices $n ${name}N$index [list $out $in VSS]
    }
    set node $out
    set count [llength $ins]
    foreach in $ins index [lrange {1 2 3 4} 0 [expr {$count - 1}]] {
        set next [expr {$index == $count ? $supply : "${name}_$index"}]
        lappend devices $p ${name}P$index [list $node $in $next]
        set node $next
    }
    return $devices
}

# D latch open while OPEN is high: a clocked inverter into XB, an inverter
# to X, and a clocked inverter from X back to XB while closed
proc latch {name d x xb {n XKN} {p XKP}} {
    list $p ${name}IP1 [list ${name}_a $d VDD] $p ${name}IP2 [list $xb OPENB ${name}_a] \
         $n ${name}IN1 [list $xb OPEN ${name}_b] $n ${name}IN2 [list ${name}_b $d VSS] \
         $n ${name}ON [list $x $xb VSS] $p ${name}OP [list $x $xb VDD] \
         XKP ${name}FP1 [list ${name}_c $x VDD] XKP ${name}FP2 [list $xb OPEN ${name}_c] \
         XKN ${name}FN1 [list $xb OPENB ${name}_d] XKN ${name}FN2 [list ${name}_d $x VSS]
}

# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------

set ports {
    control_logic {
        CLK in CE in WE in A0 in A1 in A2 in A3 in A4 in A5 in
        RBL inout OC in OCB in WDONE in
        AL2 out AL3 out AL4 out AL5 out
        SEL0 out SEL1 out SEL2 out SEL3 out SELB0 out SELB1 out SELB2 out SELB3 out
        SELW out SELWB out PRE out ACC out WEN out WENB out OPEN out OPENB out
        WLEN out WLX out RWL out SE out LE out CEB out VVDD inout VDD inout VSS inout
    }
    write_replica_cell {
        BL inout BLB inout WL in OPEN in OPENB in WENB in D out WDONE out
        VDD inout VSS inout
    }
    replica_column {
        RBL inout RWL in VDD inout VSS inout
    }
    dummy_row {
        RWL in VDD inout VSS inout
    }
    write_replica {
        WL in PRE in SELW in SELWB in CLK in ACC in WEN in WENB in OPEN in OPENB in WDONE out
        VDD inout VSS inout
    }
    control {
        CLK in CE in WE in A0 in A1 in A2 in A3 in A4 in A5 in
        AL2 out AL3 out AL4 out AL5 out
        SEL0 out SEL1 out SEL2 out SEL3 out SELB0 out SELB1 out SELB2 out SELB3 out
        PRE out ACC out WEN out WLEN out SE out LE out CEB out RBL inout
        VDD inout VSS inout
    }
}

set about {
    control_logic      "input latches, SR flip-flop, read and write timing, standby header"
    write_replica_cell "bitcell copy of the write replica, its data latch and flip detector"
    replica_column     "replica bitline cut at r of h rows and its dead segment"
    dummy_row          "sixteen dummy cells carrying one line"
    write_replica      "write replica: bitcell copy on a loaded column, written through a column slice"
    control            "control block of the macro with its replica column, dummy rows and write replica"
}

proc circuit {cell} {
    set d {}
    switch -- $cell {
        control_logic {
            # Input latches, open while CLK is low and no access is in
            # progress (ACC covers wl_en, SE, RWL and the wordline copy)
            # OPEN and OPENB drive the clocked stages of eight latches
            lappend d {*}[nor LO {CLK ACC} OPEN XBN XBP]
            lappend d {*}[inv LOB OPEN OPENB XBN XBP]
            lappend d {*}[latch LCE CE CEL CELB]
            # WELB goes to eleven gates of the timing path, so the latch
            # keeps its own node WELS and a buffer drives WELB
            lappend d {*}[latch LWE WE WEL WELS]
            lappend d {*}[inv WB WEL WELB XBN XBP]
            foreach k {0 1 2 3 4 5} {
                lappend d {*}[latch LA$k A$k AL$k ALB$k]
            }
            # SR flip-flop: set by CLK with CE, reset by the replica detector
            # on a read and by the write replica on a write. DN keeps a
            # second access out of one high phase of CLK, and takes the set
            # away as soon as a reset arrives.
            lappend d {*}[inv CK CLK CLKB XLN XLP]
            lappend d {*}[nor DN {CLKB DX} DN XLN XLP]
            lappend d {*}[nor DX {DET WDONE DN} DX XLN XLP]
            # The pull-ups that a reset turns on are wide, the others small
            lappend d XTN SSN1 {SB CLK SS_1} XTN SSN2 {SS_1 CEL SS_2} XTN SSN3 {SS_2 DX VSS} \
                      XTP SSP1 {SB CLK VDD} XTP SSP2 {SB CEL VDD} XEP SSP3 {SB DX VDD}
            lappend d {*}[nor RS {DET WDONE} RB XTN XTP]
            lappend d {*}[nand FA {SB QR} WL_EN XFN XFP]
            lappend d XTN FBN1 {QR RB FB_1} XTN FBN2 {FB_1 WL_EN VSS} \
                      XEP FBP1 {QR RB VDD} XTP FBP2 {QR WL_EN VDD}
            # Precharge off from wl_en until SE, RWL and the wordline copy
            # have fallen; ACC, the same signal, closes the input latches
            lappend d {*}[nor PR {WL_EN SE RWL WLX} PREB XBN XEP]
            lappend d {*}[inv PD PREB PRE XGN XGP]
            lappend d {*}[inv AD PREB ACC XBN XBP]
            lappend d {*}[nor CB {CE ACC} CEB XLN XLP]
            # RWL: a copy of a row's NAND and driver, on a read only, the
            # driver on VVDD as in the row periphery. RWL waits for PRE, as
            # the main wordline does, so that the slow edge of PRE delays
            # both lines alike.
            lappend d {*}[nand RN {PRE WL_EN WELB} RWLB XAN XAP]
            lappend d {*}[inv RD RWLB RWL XRN XRP VVDD]
            # Replica bitline, precharged while wl_en is low, and its
            # detector: three inverters, the first loaded by the second
            # alone, so that the slow ramp of RBL meets a light load. The
            # first stays on VDD, because its current through the slow ramp
            # would sag VVDD and move its trip.
            lappend d XPC XPR {RBL WL_EN VDD}
            lappend d {*}[inv DT1 RBL DT_1 XDN XDP]
            lappend d {*}[inv DT2 DT_1 DT_2 XTN XTP]
            lappend d {*}[inv DT3 DT_2 DET XBN XBP]
            # Gate copy ahead of the main wordline: nine inverters stand for
            # the detector and its lag on RBL's slow ramp, and the WLEN gate
            # and driver for the SE gates, so that t_SE - t_WL is the
            # replica's own discharge. The last pair and the NAND's
            # pull-downs are wide to trim the copy's length at fs_hot.
            lappend d {*}[nand GN {PRE WL_EN WELB} GCB XGN XAP]
            lappend d {*}[inv GC1 GCB GC_1 XDN XDP]
            lappend d {*}[inv GC2 GC_1 GC_2 XGN XTP]
            lappend d {*}[inv GC3 GC_2 GC_3 XBN XBP]
            lappend d {*}[inv GC4 GC_3 GC_4 XTN XTP]
            lappend d {*}[inv GC5 GC_4 GC_5 XUN XUP]
            lappend d {*}[inv GC6 GC_5 GC_6 XTN XTP]
            lappend d {*}[inv GC7 GC_6 GC_7 XUN XUP]
            lappend d {*}[inv GC8 GC_7 GC_8 XGN XTP]
            lappend d {*}[inv GC9 GC_8 GCD XBN XBP]
            # Main wordline enable: after the gate copy on a read, at once
            # on a write, and only while wl_en and PRE are high
            lappend d XGN WEN1 {WLENB WL_EN WE_a} XGN WEN2 {WE_a PRE WE_b} \
                      XGN WEN3 {WE_b GCD VSS} XGN WEN4 {WE_b WEL VSS} \
                      XEP WEP1 {WLENB WL_EN VDD} XEP WEP2 {WLENB PRE VDD} \
                      XTP WEP3 {WLENB GCD WE_c} XTP WEP4 {WE_c WEL VDD}
            lappend d {*}[inv WD WLENB WLEN XGN XGP]
            # Wordline copy WLX: a row's NAND and driver
            lappend d {*}[nand XN {WLEN VDD VDD} WLXB XAN XAP]
            lappend d {*}[inv XD WLXB WLX XRN XRP VVDD]
            # SE: set by the detector once the wordline copy is up, on a
            # read only, held until the timing amplifier has decided. The
            # latch's set side is SE's driver, so that SE follows the gate
            # by one stage.
            lappend d {*}[nand SG {DET WLX WELB} SESB XGN XTP]
            lappend d {*}[nand SL {SESB SEIB} SE XGN XGP]
            lappend d {*}[nand SM {DONEB SE} SEIB XTN XTP]
            # End of SE: the timing amplifier's decision and the time of the
            # output latch
            lappend d {*}[nor DO {OC OCB} DONE0 XLN XLP]
            lappend d {*}[inv DO1 DONE0 DONE1 XLN XLP]
            lappend d {*}[inv DO2 DONE1 DONE2 XLN XLP]
            lappend d {*}[inv DO3 DONE2 DONE3 XLN XLP]
            lappend d {*}[inv DO4 DONE3 DONEB XLN XLP]
            # Output latch enable, on a read only
            lappend d {*}[nand LG {SE WELB} LEB XTN XTP]
            lappend d {*}[inv LD LEB LE XBN XBP]
            # Write pulse
            lappend d {*}[nand WG {WL_EN PRE WEL} WENB XTN XTP]
            lappend d {*}[inv WP WENB WEN XBN XBP]
            # Column selects of the four columns, and of the write replica
            foreach c {0 1 2 3} a1 {ALB1 ALB1 AL1 AL1} a0 {ALB0 AL0 ALB0 AL0} {
                lappend d {*}[nand CS$c [list PRE $a1 $a0] SELB$c XTN XTP]
                lappend d {*}[inv CD$c SELB$c SEL$c XBN XBP]
            }
            lappend d {*}[nand CSW {PRE VDD VDD} SELWB XTN XTP]
            lappend d {*}[inv CDW SELWB SELW XBN XBP]
            # Standby header and gate capacitance of VVDD
            lappend d XH XH_ {VVDD CEB VDD} XVC XVC_ {VSS VVDD VSS}
        }
        write_replica_cell {
            lappend d XPD1 XPD1 {Q QB VSS} XPU1 XPU1 {Q QB VDD} XPG1 XPG1 {BL WL Q} \
                      XPD2 XPD2 {QB Q VSS} XPU2 XPU2 {QB Q VDD} XPG2 XPG2 {BLB WL QB}
            # QB, the data of the next write, through a small buffer, so
            # that the slice's input and the data latch do not load the cell
            lappend d {*}[inv BA QB QBB XLN XLP]
            lappend d {*}[inv BB QBB D XLN XLP]
            # P must be settled before the next write, so its forward path
            # uses lvt pull-ups
            lappend d {*}[latch LP D P PB XLN XLP]
            # Flip detector: WDONE once the node that the write pulls down
            # has fallen, QB for P high and Q for P low, only during the
            # write pulse, so that it clears as soon as the pulse ends
            lappend d XTP FP1 {WDONE WENB F_a} XTP FP2 {F_a PB F_b} XTP FP3 {F_b QB VDD} \
                      XTP FP4 {F_a P F_c} XTP FP5 {F_c Q VDD} \
                      XTN FN1 {WDONE WENB VSS} XTN FN2 {WDONE QB F_d} XTN FN3 {WDONE PB F_d} \
                      XTN FN4 {F_d Q VSS} XTN FN5 {F_d P VSS}
        }
        default {
            error "no circuit for $cell"
        }
    }
    # Kit devices are subcircuits, so every name starts with X; a name of
    # several fingers ends in _, so that each finger is numbered
    set sizes [sizes]
    set devices {}
    foreach {entry name terminals} $d {
        if {![string match X* $name]} {
            set name X$name
        }
        if {[dict get $sizes $entry fingers] > 1 && [string index $name end] ne "_"} {
            append name _
        }
        lappend devices $entry $name $terminals
    }
    return $devices
}

# Instances of the sheets: symbol, name, nets
proc instances {cell} {
    set replica [replica]
    set i {}
    switch -- $cell {
        replica_column {
            dict with replica {
                for {set k 0} {$k < $h} {incr k} {
                    if {$k < $n} {
                        lappend i bitcell_replica xr$k {RBL VDD RWL VDD VSS}
                    } elseif {$k < $r} {
                        lappend i bitcell_load xr$k {RBL VDD VSS VDD VSS}
                    } else {
                        lappend i bitcell_load xr$k {VDD VDD VSS VDD VSS}
                    }
                }
            }
        }
        dummy_row {
            for {set k 0} {$k < 16} {incr k} {
                lappend i bitcell_dummy xd$k {VDD VDD RWL VDD VSS}
            }
        }
        write_replica {
            lappend i write_replica_cell xcell {BL BLB WL OPEN OPENB WENB D WDONE VDD VSS}
            for {set k 1} {$k < [dict get $replica h]} {incr k} {
                lappend i bitcell_load xl$k {BL BLB VSS VDD VSS}
            }
            lappend i column_slice xslice {BL BLB BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE
                SELW VSS VSS VSS SELWB VDD VDD VDD VSS D CLK ACC WEN VSS WQ VDD VSS}
        }
        control {
            lappend i control_logic xlogic {CLK CE WE A0 A1 A2 A3 A4 A5 RBL OC OCB WDONE
                AL2 AL3 AL4 AL5 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 SELW SELWB
                PRE ACC WEN WENB OPEN OPENB WLEN WLX RWL SE LE CEB VVDD VDD VSS}
            lappend i sense_amplifier xtiming {VDD VSS SE OC OCB VDD VSS}
            lappend i replica_column xreplica {RBL RWL VDD VSS}
            lappend i dummy_row xrwl {RWL VDD VSS}
            lappend i dummy_row xwlx {WLX VDD VSS}
            lappend i write_replica xwrite {WLX PRE SELW SELWB CLK ACC WEN WENB OPEN OPENB WDONE VDD VSS}
        }
        default {
            error "no instances for $cell"
        }
    }
    return $i
}

# ----------------------------------------------------------------------------
# Sheets and symbols
# ----------------------------------------------------------------------------

proc places {} {
    set places {}
    foreach symbol {bitcell_replica bitcell_load bitcell_dummy sense_amplifier column_slice} {
        dict set places $symbol [typeout::drawn [file join $::root schematic $symbol.sym]]
    }
    foreach cell {control_logic write_replica_cell replica_column dummy_row write_replica} {
        dict set places $cell [typeout::places [dict get $::ports $cell]]
    }
    return $places
}

proc texts {} {
    set sizes [sizes]
    set source "layout/params/control.tcl"
    set texts {}
    foreach cell {control_logic write_replica_cell} {
        set written "Written by schematic/control_write.tcl from $source."
        dict set texts $cell.sch [typeout::leaf $cell [dict get $::about $cell] $written \
            [dict get $::ports $cell] [circuit $cell] $sizes]
    }
    set places [places]
    foreach cell {replica_column dummy_row write_replica control} {
        set written "Written by schematic/control_write.tcl from $source."
        dict set texts $cell.sch [typeout::sheet $cell [dict get $::about $cell] $written \
            [dict get $::ports $cell] [instances $cell] $places]
    }
    foreach cell {control_logic write_replica_cell replica_column dummy_row write_replica control} {
        dict set texts $cell.sym [typeout::symbol $cell [dict get $::about $cell] [dict get $::ports $cell]]
    }
    return $texts
}

# Run as a script; sourced, it gives its procedures to the read-path study
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {typeout::main $argv [file join $root schematic] [texts] schematic/control_write.tcl layout/params/control.tcl} message]} {
        puts stderr "control_write: $message"
        exit 1
    }
}
