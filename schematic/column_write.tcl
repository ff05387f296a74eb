# ----------------------------------------------------------------------------
# column_write.tcl   types out the schematics of the column periphery
# ----------------------------------------------------------------------------
#
#   tclsh schematic/column_write.tcl write       writes every sheet and symbol
#   tclsh schematic/column_write.tcl check       fails where a committed one differs
#
# Cells: precharge, column_mux, write_driver_latch, output_latch, each one
# kit device a finger sized from layout/params/column.tcl, and column_slice,
# which holds one of each and the sense amplifier.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params geometry mos column} {
    source [file join $root layout lib $library.tcl]
}

# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------

# Ports of each cell in symbol order, name then direction
set ports {
    precharge {
        BL0 inout BLB0 inout BL1 inout BLB1 inout BL2 inout BLB2 inout BL3 inout BLB3 inout
        PRE_N in VDD inout
    }
    column_mux {
        BL0 inout BLB0 inout BL1 inout BLB1 inout BL2 inout BLB2 inout BL3 inout BLB3 inout
        SEL0 in SEL1 in SEL2 in SEL3 in SELB0 in SELB1 in SELB2 in SELB3 in
        PRE_N in DL inout DLB inout VDD inout VSS inout
    }
    write_driver_latch {
        D in CLK in ACC in WEN in DL inout DLB inout VDD inout VSS inout
    }
    output_latch {
        OUT in OUTB in LE in Q out VDD inout VSS inout
    }
    column_slice {
        BL0 inout BLB0 inout BL1 inout BLB1 inout BL2 inout BLB2 inout BL3 inout BLB3 inout
        PRE_N in SEL0 in SEL1 in SEL2 in SEL3 in SELB0 in SELB1 in SELB2 in SELB3 in
        SE in D in CLK in ACC in WEN in LE in Q out VDD inout VSS inout
    }
}

# Devices of each leaf cell: size entry, name, then drain, gate, source
proc circuit {cell} {
    switch -- $cell {
        precharge {
            set devices {}
            foreach c {0 1 2 3} {
                lappend devices XPC XPC${c}A [list BL$c PRE_N VDD] \
                                XPC XPC${c}B [list BLB$c PRE_N VDD] \
                                XEQ XEQ$c    [list BL$c PRE_N BLB$c]
            }
            return $devices
        }
        column_mux {
            set devices {}
            foreach c {0 1 2 3} {
                lappend devices XMN XMN${c}A [list DL SEL$c BL$c] \
                                XMN XMN${c}B [list DLB SEL$c BLB$c] \
                                XMP XMP${c}A [list DL SELB$c BL$c] \
                                XMP XMP${c}B [list DLB SELB$c BLB$c]
            }
            lappend devices XDC XDCA {DL PRE_N VDD} \
                            XDC XDCB {DLB PRE_N VDD} \
                            XDE XDE  {DL PRE_N DLB}
            return $devices
        }
        write_driver_latch {
            # The latch is a cross-coupled pair written from both sides
            # while PC is low and EN high, that is while CLK and ACC (an
            # access in progress) are both low. D high pulls N2 low and N3
            # high, D low the other way, and N3 is the latched data.
            # During WEN one data line is pulled low and the other held
            # high, so that the far bitline cannot run down through the
            # cell before a slow cell has flipped. Each side's gate is a
            # NAND and an inverter, so that no edge of the write waits on
            # series pfets.
            return {
                XLN XI0N  {DI D VSS}
                XIP XI0P_ {DI D VDD}
                XLN XC1N  {PCB CLK VSS}
                XLN XC2N  {PCB ACC VSS}
                XLP XC1P  {CM CLK VDD}
                XLP XC2P  {PCB ACC CM}
                XLN XC3N  {PC PCB VSS}
                XCP XC3P_ {PC PCB VDD}
                XLN XC4N  {EN PC VSS}
                XLP XC4P  {EN PC VDD}
                XSN XS1A_ {N2 D S1}
                XSN XS1B_ {S1 EN VSS}
                XSN XS2A_ {N3 DI S2}
                XSN XS2B_ {S2 EN VSS}
                XSP XU1A_ {N3 DI T1}
                XSP XU1B_ {T1 PC VDD}
                XSP XU2A_ {N2 D T2}
                XSP XU2B_ {T2 PC VDD}
                XLN XI1N  {N3 N2 VSS}
                XKP XI1P  {N3 N2 VDD}
                XLN XK1N  {N2 N3 VSS}
                XKP XK1P  {N2 N3 VDD}
                XGN XG1N  {GLN WEN GM}
                XGN XG2N  {GM N2 VSS}
                XLP XG1P  {GLN WEN VDD}
                XLP XG2P  {GLN N2 VDD}
                XGN XH1N  {GLBN WEN HM}
                XGN XH2N  {HM N3 VSS}
                XLP XH1P  {GLBN WEN VDD}
                XLP XH2P  {GLBN N3 VDD}
                XLN XJ1N  {GL GLN VSS}
                XCP XJ1P_ {GL GLN VDD}
                XLN XJ2N  {GLB GLBN VSS}
                XCP XJ2P_ {GLB GLBN VDD}
                XWD XDL_  {DL GL VSS}
                XWD XDLB_ {DLB GLB VSS}
                XWP XUL_  {DL GLBN VDD}
                XWP XULB_ {DLB GLN VDD}
            }
        }
        output_latch {
            # OUT and OUTB rest low and one rises when the amplifier
            # decides; with LE high it sets or resets the NAND latch.
            return {
                XQN XS1N  {SN OUT SM}
                XQN XS2N  {SM LE VSS}
                XLP XS1P  {SN OUT VDD}
                XLP XS2P  {SN LE VDD}
                XQN XR1N  {RN OUTB RM}
                XQN XR2N  {RM LE VSS}
                XLP XR1P  {RN OUTB VDD}
                XLP XR2P  {RN LE VDD}
                XQN XQ1N  {QI SN QM}
                XQN XQ2N  {QM QBI VSS}
                XLP XQ1P  {QI SN VDD}
                XLP XQ2P  {QI QBI VDD}
                XQN XP1N  {QBI RN PM}
                XQN XP2N  {PM QI VSS}
                XLP XP1P  {QBI RN VDD}
                XLP XP2P  {QBI QI VDD}
                XBN XBN   {Q QBI VSS}
                XBP XBP_  {Q QBI VDD}
            }
        }
    }
    error "no circuit for $cell"
}

# Instances of the slice: symbol, name, then the net on each of its ports
set slice {
    precharge          xpre {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N VDD}
    column_mux         xmux {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 SEL0 SEL1 SEL2 SEL3
                             SELB0 SELB1 SELB2 SELB3 PRE_N DL DLB VDD VSS}
    sense_amplifier    xsa  {DL DLB SE OUT OUTB VDD VSS}
    write_driver_latch xwd  {D CLK ACC WEN DL DLB VDD VSS}
    output_latch       xol  {OUT OUTB LE Q VDD VSS}
}

# Sizes of the parameter file, refused where the generator would refuse them
proc sizes {} {
    set path [file join $::root layout params column.tcl]
    set sizes [params::read $path column_sizes]
    if {[catch {column::check $sizes} message]} {
        error "$path: $message"
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Sheets
# ----------------------------------------------------------------------------

proc banner {name what} {
    list "v {xschem version=3.4.7 file_version=1.2" \
        "* ----------------------------------------------------------------------------" \
        "* $name   $what" \
        "* ----------------------------------------------------------------------------" \
        "}" "G {}" "K {}" "V {}" "S {}" "E {}"
}

set about {
    precharge          "precharge and equalise of four columns"
    column_mux         "4:1 transmission-gate mux onto the data lines, with their precharge"
    write_driver_latch "write driver with its input D latch"
    output_latch       "output latch, set only with LE high"
    column_slice       "column periphery of one bit, four columns"
}

proc portLines {cell} {
    set lines {}
    set y 0
    set index 0
    foreach {net direction} [dict get $::ports $cell] {
        set kind [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {devices/$kind.sym} 0 $y 0 0 {name=p[incr index] lab=$net}"
        incr y 40
    }
    return $lines
}

proc leaf {cell} {
    set sizes [sizes]
    set lines [banner $cell.sch [dict get $::about $cell]]
    lappend lines "T {Written by schematic/column_write.tcl from layout/params/column.tcl.} 0 -120 0 0 0.3 0.3 {}" \
        "T {One kit device a finger.} 0 -90 0 0 0.3 0.3 {}"
    lappend lines {*}[portLines $cell]
    set label 0
    set column 0
    foreach {entry name terminals} [circuit $cell] {
        set size [dict get $sizes $entry]
        set model [dict get $size model]
        set count [dict get $size fingers]
        set body [expr {[string match pfet* $model] ? "VDD" : "VSS"}]
        lassign $terminals drain gate source
        if {[string match pfet* $model]} {
            set pins [list 20 30 $drain -20 0 $gate 20 -30 $source 20 0 $body]
        } else {
            set pins [list 20 -30 $drain -20 0 $gate 20 30 $source 20 0 $body]
        }
        set x [expr {300 + 200 * ($column % 8)}]
        set y0 [expr {200 * ($column / 8) * 2}]
        for {set finger 1} {$finger <= $count} {incr finger} {
            set y [expr {$y0 + 160 * ($finger - 1)}]
            set device [expr {[string index $name end] eq "_" ? "$name$finger" : $name}]
            lappend lines [format "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=1 mult=1 model=%s spiceprefix=\"\"}" \
                $model $x $y $device [dict get $size w] [dict get $size l] $model]
            foreach {dx dy net} $pins {
                set flip [expr {$dx < 0 ? 0 : 1}]
                lappend lines [format "C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" \
                    [expr {$x + $dx}] [expr {$y + $dy}] $flip [incr label] $net]
            }
        }
        incr column
    }
    join $lines \n
}

proc sliceSheet {} {
    set lines [banner column_slice.sch [dict get $::about column_slice]]
    lappend lines "T {Written by schematic/column_write.tcl.} 0 -120 0 0 0.3 0.3 {}"
    lappend lines {*}[portLines column_slice]
    set label 0
    set x 400
    foreach {symbol name nets} $::slice {
        lappend lines "C {$symbol.sym} $x 0 0 0 {name=$name}"
        foreach {dx dy} [pinPlaces $symbol] net $nets {
            set flip [expr {$dx < 0 ? 0 : 1}]
            lappend lines [format "C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" \
                [expr {$x + $dx}] [expr {$dy}] $flip [incr label] $net]
        }
        incr x 400
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

# Pin places of a symbol: the sense amplifier's drawn ones, or for a typed
# symbol every port on the left at a pitch of 20
proc pinPlaces {symbol} {
    if {$symbol eq "sense_amplifier"} {
        return {-90 -30 -90 0 -90 30 90 -20 90 20 0 -80 0 80}
    }
    set places {}
    set count [expr {[llength [dict get $::ports $symbol]] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lappend places -90 [expr {20 * $i - 10 * ($count - 1)}]
    }
    return $places
}

proc symbol {cell} {
    set count [expr {[llength [dict get $::ports $cell]] / 2}]
    set half [expr {10 * ($count - 1) + 20}]
    set lines [banner $cell.sym [dict get $::about $cell]]
    lset lines 6 "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "L 4 -70 -$half 70 -$half {}" "L 4 70 -$half 70 $half {}" \
        "L 4 70 $half -70 $half {}" "L 4 -70 $half -70 -$half {}"
    foreach {net direction} [dict get $::ports $cell] {dx y} [pinPlaces $cell] {
        lappend lines "L 4 -90 $y -70 $y {}" \
            [format "B 5 -92.5 %.1f -87.5 %.1f {name=%s dir=%s}" [expr {$y - 2.5}] [expr {$y + 2.5}] $net $direction] \
            "T {$net} -65 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    }
    lappend lines "T {@symname} 0 -[expr {$half + 16}] 0 0 0.2 0.2 {hcenter=true}" \
        "T {@name} 72 -[expr {$half + 16}] 0 0 0.2 0.2 {}"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc texts {} {
    set texts {}
    foreach cell {precharge column_mux write_driver_latch output_latch} {
        dict set texts $cell.sch [leaf $cell]
        dict set texts $cell.sym [symbol $cell]
    }
    dict set texts column_slice.sch [sliceSheet]
    dict set texts column_slice.sym [symbol column_slice]
    return $texts
}

proc main {arguments} {
    set folder [file join $::root schematic]
    if {$arguments eq "write"} {
        dict for {name text} [texts] {
            set channel [open [file join $folder $name] w]
            puts $channel $text
            close $channel
        }
    } elseif {$arguments eq "check"} {
        dict for {name text} [texts] {
            params::typed [file join $folder $name] $text schematic/column_write.tcl layout/params/column.tcl
        }
    } else {
        error "usage: column_write.tcl write|check"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "column_write: $message"
    exit 1
}
