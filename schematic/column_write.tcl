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
source [file join $root schematic typeout.tcl]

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
            # decides. With LE high, OUT pulls Q up through NAND(OUT, LE)
            # and XQ1P, and OUTB pulls Q down through a stack. The keeper's
            # nfet side runs through SN, so that it lets go while XQ1P
            # pulls Q up, and its pfet XK2P is a weak standard device that
            # the stack overcomes. XK1P is lvt, because a standard pfet
            # there left QBI at 0 V after Q fell at sf and -40 C.
            return {
                XQN XS1N_ {SN OUT SM}
                XQN XS2N_ {SM LE VSS}
                XKP XS1P  {SN OUT VDD}
                XKP XS2P  {SN LE VDD}
                XQP XQ1P_ {Q SN VDD}
                XQD XR1N_ {Q OUTB RM}
                XQD XR2N_ {RM LE VSS}
                XLN XK1N  {QBI Q VSS}
                XKI XK1P  {QBI Q VDD}
                XLN XK2N  {Q QBI KM}
                XLN XK3N  {KM SN VSS}
                XKP XK2P  {Q QBI VDD}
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
# Sheets and symbols
# ----------------------------------------------------------------------------

set about {
    precharge          "precharge and equalise of four columns"
    column_mux         "4:1 transmission-gate mux onto the data lines, with their precharge"
    write_driver_latch "write driver with its input D latch"
    output_latch       "output latch, set only with LE high"
    column_slice       "column periphery of one bit, four columns"
}

# Pin places of the sense amplifier's drawn symbol and of the typed ones
proc places {} {
    set places [dict create sense_amplifier {-90 -30 -90 0 -90 30 90 -20 90 20 0 -80 0 80}]
    foreach cell {precharge column_mux write_driver_latch output_latch} {
        dict set places $cell [typeout::places [dict get $::ports $cell]]
    }
    return $places
}

proc texts {} {
    set sizes [sizes]
    set written "Written by schematic/column_write.tcl from layout/params/column.tcl."
    set texts {}
    foreach cell {precharge column_mux write_driver_latch output_latch} {
        set about [dict get $::about $cell]
        set ports [dict get $::ports $cell]
        dict set texts $cell.sch [typeout::leaf $cell $about $written $ports [circuit $cell] $sizes]
        dict set texts $cell.sym [typeout::symbol $cell $about $ports]
    }
    set about [dict get $::about column_slice]
    set ports [dict get $::ports column_slice]
    dict set texts column_slice.sch [typeout::sheet column_slice $about "Written by schematic/column_write.tcl." \
        $ports $::slice [places]]
    dict set texts column_slice.sym [typeout::symbol column_slice $about $ports]
    return $texts
}

if {[catch {typeout::main $argv [file join $root schematic] [texts] schematic/column_write.tcl layout/params/column.tcl} message]} {
    puts stderr "column_write: $message"
    exit 1
}
