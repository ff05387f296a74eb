# ----------------------------------------------------------------------------
# row_write.tcl   types out the schematics of the row periphery
# ----------------------------------------------------------------------------
#
#   tclsh schematic/row_write.tcl write       writes every sheet and symbol
#   tclsh schematic/row_write.tcl check       fails where a committed one differs
#
# Cells: row_driver and row_nand, each for the four rows between two
# tap straps, predecoder, wordline_header, and row_periphery, which holds
# the sixteen rows, both predecoders and the header.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params geometry mos row} {
    source [file join $root layout lib $library.tcl]
}
source [file join $root schematic typeout.tcl]

# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------

set ports {
    row_driver {
        WLB0 in WLB1 in WLB2 in WLB3 in WL0 out WL1 out WL2 out WL3 out
        VVDD inout VDD inout VSS inout
    }
    row_nand {
        PA in PB0 in PB1 in PB2 in PB3 in WLEN in
        WLB0 out WLB1 out WLB2 out WLB3 out VDD inout VSS inout
    }
    predecoder {
        A0 in A1 in P0 out P1 out P2 out P3 out VVDD inout VDD inout VSS inout
    }
    wordline_header {
        CEB in VVDD inout VDD inout
    }
    row_periphery {
        A2 in A3 in A4 in A5 in WLEN in CEB in
        WL0 out WL1 out WL2 out WL3 out WL4 out WL5 out WL6 out WL7 out
        WL8 out WL9 out WL10 out WL11 out WL12 out WL13 out WL14 out WL15 out
        VDD inout VSS inout
    }
}

set about {
    row_driver "wordline drivers of four rows, pull-ups on VVDD"
    row_nand        "row NANDs of four rows"
    predecoder      "2-to-4 predecoder on VVDD"
    wordline_header "standby header of VVDD"
    row_periphery   "row decoder and wordline drivers of sixteen rows"
}

# Devices of each leaf cell: size entry, name, then drain, gate, source
proc circuit {cell} {
    set devices {}
    switch -- $cell {
        row_driver {
            for {set r 0} {$r < 4} {incr r} {
                lappend devices XDN XDN${r}_ [list WL$r WLB$r VSS] \
                                XDP XDP${r}_ [list WL$r WLB$r VVDD]
            }
            lappend devices XC XC_ {VSS VVDD VSS}
        }
        row_nand {
            # WLEN, the last input to arrive, is nearest the output
            for {set r 0} {$r < 4} {incr r} {
                lappend devices XAN XA${r}N1 [list WLB$r WLEN M${r}A] \
                                XAN XA${r}N2 [list M${r}A PB$r M${r}B] \
                                XAN XA${r}N3 [list M${r}B PA VSS] \
                                XAP XA${r}P1 [list WLB$r WLEN VDD] \
                                XAP XA${r}P2 [list WLB$r PB$r VDD] \
                                XAP XA${r}P3 [list WLB$r PA VDD]
            }
        }
        predecoder {
            lappend devices XPN XI0N {A0B A0 VSS} XPP XI0P {A0B A0 VVDD} \
                            XPN XI1N {A1B A1 VSS} XPP XI1P {A1B A1 VVDD}
            foreach k {0 1 2 3} first {A0B A0 A0B A0} second {A1B A1B A1 A1} {
                lappend devices XPN XN${k}A [list G$k $first H$k] \
                                XPN XN${k}B [list H$k $second VSS] \
                                XPP XN${k}C [list G$k $first VVDD] \
                                XPP XN${k}D [list G$k $second VVDD] \
                                XPN XO${k}N [list P$k G$k VSS] \
                                XPP XO${k}P [list P$k G$k VVDD]
            }
        }
        wordline_header {
            lappend devices XH XH_ {VVDD CEB VDD}
        }
        default {
            error "no circuit for $cell"
        }
    }
    return $devices
}

# Instances of the sixteen rows: each group of four rows takes its own line
# of the A[5:4] predecoder and all four lines of the A[3:2] one
proc instances {} {
    set instances [list \
        predecoder xpa {A4 A5 PA0 PA1 PA2 PA3 VVDD VDD VSS} \
        predecoder xpb {A2 A3 PB0 PB1 PB2 PB3 VVDD VDD VSS} \
        wordline_header xheader {CEB VVDD VDD}]
    for {set group 0} {$group < 4} {incr group} {
        set first [expr {4 * $group}]
        set wlb {}
        set wl {}
        for {set r 0} {$r < 4} {incr r} {
            lappend wlb WLB[expr {$first + $r}]
            lappend wl WL[expr {$first + $r}]
        }
        lappend instances row_nand xnand$group [concat PA$group PB0 PB1 PB2 PB3 WLEN $wlb VDD VSS] \
                          row_driver xdriver$group [concat $wlb $wl VVDD VDD VSS]
    }
    return $instances
}

# Sizes of the parameter file, refused where the generator would refuse them
proc sizes {} {
    set path [file join $::root layout params row.tcl]
    set sizes [params::read $path row_sizes]
    if {[catch {row::check $sizes} message]} {
        error "$path: $message"
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Sheets and symbols
# ----------------------------------------------------------------------------

proc texts {} {
    set sizes [sizes]
    set written "Written by schematic/row_write.tcl from layout/params/row.tcl."
    set texts {}
    set places {}
    foreach cell {row_driver row_nand predecoder wordline_header} {
        set about [dict get $::about $cell]
        set ports [dict get $::ports $cell]
        dict set texts $cell.sch [typeout::leaf $cell $about $written $ports [circuit $cell] $sizes]
        dict set texts $cell.sym [typeout::symbol $cell $about $ports]
        dict set places $cell [typeout::places $ports]
    }
    set about [dict get $::about row_periphery]
    set ports [dict get $::ports row_periphery]
    dict set texts row_periphery.sch [typeout::sheet row_periphery $about "Written by schematic/row_write.tcl." \
        $ports [instances] $places]
    dict set texts row_periphery.sym [typeout::symbol row_periphery $about $ports]
    return $texts
}

if {[catch {typeout::main $argv [file join $root schematic] [texts] schematic/row_write.tcl layout/params/row.tcl} message]} {
    puts stderr "row_write: $message"
    exit 1
}
