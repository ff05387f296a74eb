# ----------------------------------------------------------------------------
# macro_write.tcl   types out the sram16x16 schematic
# ----------------------------------------------------------------------------
#
#   tclsh schematic/macro_write.tcl write       writes the sheet and symbol
#   tclsh schematic/macro_write.tcl check       fails where a committed one differs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib params.tcl]
source [file join $root schematic typeout.tcl]

proc shape {} {
    set path [file join $::root layout params macro.tcl]
    set shape [params::read $path macro_shape]
    dict with shape {
        if {$rows != 16 || $mux != 4 || $columns % $mux != 0} {
            error "$path: the row periphery holds 16 rows and the slices a 4:1 mux"
        }
    }
    return $shape
}

proc ports {shape} {
    set ports {CLK in CE in WE in}
    for {set a 0} {$a < 6} {incr a} {
        lappend ports A$a in
    }
    set bits [expr {[dict get $shape columns] / [dict get $shape mux]}]
    for {set b 0} {$b < $bits} {incr b} {
        lappend ports D$b in
    }
    for {set b 0} {$b < $bits} {incr b} {
        lappend ports Q$b out
    }
    lappend ports VDD inout VSS inout
    return $ports
}

# Control block, row periphery, one slice a bit, then the array row by row
proc instances {shape} {
    dict with shape {}
    set sel {SEL0 SEL1 SEL2 SEL3}
    set selb {SELB0 SELB1 SELB2 SELB3}
    set wordlines {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend wordlines WL$r
    }
    set instances [list \
        control xctl [concat CLK CE WE A0 A1 A2 A3 A4 A5 AL2 AL3 AL4 AL5 $sel $selb PRE ACC WEN WLEN SE LE CEB RBL VDD VSS] \
        row_periphery xrow [concat AL2 AL3 AL4 AL5 WLEN CEB $wordlines VDD VSS]]
    for {set b 0} {$b < $columns / $mux} {incr b} {
        set bitlines {}
        for {set k 0} {$k < $mux} {incr k} {
            set c [expr {$mux * $b + $k}]
            lappend bitlines BL$c BLB$c
        }
        lappend instances column_slice xs$b [concat $bitlines PRE $sel $selb SE D$b CLK ACC WEN LE Q$b VDD VSS]
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend instances bitcell xr${r}c$c [list BL$c BLB$c WL$r VDD VSS]
        }
    }
    return $instances
}

proc places {} {
    set places {}
    foreach symbol {control row_periphery column_slice bitcell} {
        dict set places $symbol [typeout::drawn [file join $::root schematic $symbol.sym]]
    }
    return $places
}

proc texts {} {
    set shape [shape]
    set about "16x16 SRAM with replica column"
    set ports [ports $shape]
    set written "Written by schematic/macro_write.tcl from layout/params/macro.tcl."
    dict set texts sram16x16.sch [typeout::sheet sram16x16 $about $written $ports [instances $shape] [places]]
    dict set texts sram16x16.sym [typeout::symbol sram16x16 $about $ports]
    return $texts
}

if {[catch {typeout::main $argv [file join $root schematic] [texts] schematic/macro_write.tcl layout/params/macro.tcl} message]} {
    puts stderr "macro_write: $message"
    exit 1
}
