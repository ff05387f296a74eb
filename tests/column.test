# ----------------------------------------------------------------------------
# column.test   column periphery sizes, spines and typed-out schematics
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {geometry mos guard_ring bitcell column params} {
    source [file join $root layout lib $library.tcl]
}
set column_sizes [params::read [file join $root layout params column.tcl] column_sizes]
set bitcell_sizes [params::read [file join $root layout params bitcell.tcl] bitcell_sizes]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc resized {args} {
    set sizes $::column_sizes
    foreach {entry key value} $args {
        dict set sizes $entry $key $value
    }
    refusal [list column::check $sizes]
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

test column-sizes {the parameter file as drawn is accepted} -body {
    resized
} -result accepted

test column-lvt-length {every lvt pfet of the slice is drawn at L = 0.50 um} -body {
    set short {}
    dict for {entry size} $::column_sizes {
        if {[dict get $size model] eq "pfet_01v8_lvt" && [dict get $size l] != 0.50} {
            lappend short $entry
        }
    }
    set short
} -result {}

test column-replica-precharge {the control block's replica precharge is the column's} -body {
    set control [params::read [file join $root layout params control.tcl] control_sizes]
    expr {[dict get $control XPC] eq [dict get $::column_sizes XPC]}
} -result 1

test column-missing {an entry with no size fails} -body {
    refusal {column::check [dict remove $::column_sizes XWD]}
} -result {column: no size for XWD}

test column-missing-key {an entry with no finger count fails} -body {
    set sizes $::column_sizes
    dict set sizes XMN {model nfet_01v8 w 1.0 l 0.15}
    refusal {column::check $sizes}
} -result {column: XMN has no fingers}

test column-garbled {a garbled width fails} -body {
    resized XMN w 1.0u
} -result {column: XMN w is '1.0u', not a size in um}

test column-model {a model that the generator cannot draw fails} -body {
    resized XLN model nokit_nfet
} -result {column: XLN model nokit_nfet is not drawn here}

test column-not-dictionary {sizes that are not a dictionary fail} -body {
    refusal {column::check "XPC \{"}
} -result {column: sizes are not a dictionary}

test column-odd-fingers {a driver of an odd finger count is refused} -body {
    set sizes $::column_sizes
    dict set sizes XWD fingers 3
    refusal {column::fingers $sizes XWD GL DL VSS}
} -result {column: XWD is drawn with an even finger count, not 3}

test column-stack-one {a stack of single devices runs drain, gates, rail} -body {
    set sizes $::column_sizes
    dict set sizes XSP fingers 1
    set strip [column::stack $sizes XSP DI PC N3 T1 VDD]
    list [lmap gate [dict get $strip gates] {lindex $gate 0}] [dict get $strip regions]
} -result {{DI PC} {N3 T1 VDD}}

test column-stack-two {a stack of two fingers a device is mirrored about its rail} -body {
    set sizes $::column_sizes
    dict set sizes XSN fingers 2
    set strip [column::stack $sizes XSN D EN N2 S1]
    list [lmap gate [dict get $strip gates] {lindex $gate 0}] [dict get $strip regions]
} -result {{D EN EN D} {N2 S1 VSS S1 N2}}

test column-stack-odd {a stack of three fingers a device is refused} -body {
    set sizes $::column_sizes
    dict set sizes XSN fingers 3
    refusal {column::stack $sizes XSN D EN N2 S1}
} -result {column: XSN is drawn with one finger or an even count, not 3}

# ----------------------------------------------------------------------------
# Geometry of the slice
# ----------------------------------------------------------------------------

# Hand values: a cell of 5.45 um with its bitline 0.55 um in from the
# edge, every second column mirrored
test column-bitlines {bitline spines sit over the bitcell's bitlines} -body {
    set plan [bitcell::plan $::bitcell_sizes]
    set geometry [column::geometry $plan {DL -2.0 DLB 2.0 OUT -1.6 OUTB 1.6 SE 0}]
    set spines [dict get $geometry spines]
    list [dict get $geometry pitch] \
        [lmap net {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 DL DLB} {dict get $spines $net}]
} -result {21.800 {0.550 4.900 10.350 6.000 11.450 15.800 21.250 16.900 8.900 12.900}}

proc strips {items} {
    set placed {}
    foreach {entry gates regions x} $items {
        lappend placed [column::strip $::column_sizes $entry $gates $regions] $x
    }
    return $placed
}

test column-spine-nearest {a net on two bands takes the free slot nearest its contacts} -body {
    set bands [list [strips {XLN {G} {A VSS} 4.0}] [strips {XLP {G} {B VDD} 4.0}]]
    lassign [column::spines $bands {} {} 19.44] spineX extend
    dict get $spineX G
} -result 4.300

test column-spine-fixed {a slot within a pitch of a fixed spine is not taken} -body {
    set bands [list [strips {XLN {G} {A VSS} 4.0}] [strips {XLP {G} {B VDD} 4.0}]]
    lassign [column::spines $bands {} {4.3} 19.44] spineX extend
    dict get $spineX G
} -result 4.700

test column-spine-one-track {a net on one track only gets no spine} -body {
    set bands [list [strips {XLN {G H} {A M VSS} 4.0}] [strips {XLP {G} {B VDD} 4.0}]]
    lassign [column::spines $bands {} {} 19.44] spineX extend
    list [dict exists $spineX M] [dict exists $extend M]
} -result {0 1}

# The busier net chooses first whichever order the nets come in
foreach {name first second} {busier-first {B} {A} busier-second {A} {B}} {
    test column-spine-$name "the net with more contacts keeps its nearest slot ($name)" -body {
        set bandN [strips [list XLN $first {R1 R2} 4.0 XLN $second {R3 R4} 4.0 XLN B {R5 R6} 4.0]]
        set bandP [strips [list XLP $first {R7 R8} 4.0 XLP $second {R9 R10} 4.0]]
        lassign [column::spines [list $bandN $bandP] {} {} 19.44] spineX extend
        dict get $spineX B
    } -result 4.300
}

test column-spine-full {a cell with no free slot fails} -body {
    set bands [list [strips {XLN {G} {A VSS} 0.5}] [strips {XLP {G} {B VDD} 0.5}]]
    set reserved {}
    for {set k 0} {$k < 60} {incr k} {
        lappend reserved [expr {0.3 + 0.4 * $k}]
    }
    refusal {column::spines $bands {} $reserved 19.44}
} -result {column: no free spine slot for G}

# ----------------------------------------------------------------------------
# Typed-out schematics
# ----------------------------------------------------------------------------

test column-writer-check {the committed schematics are the writer's output} -body {
    exec [info nameofexecutable] [file join $root schematic column_write.tcl] check
} -result {}

test column-writer-edited {a schematic edited by hand fails the check} -body {
    set folder [file join $root build tests column]
    file delete -force $folder
    file mkdir [file join $folder schematic] [file join $folder layout lib] [file join $folder layout params]
    file copy [file join $root schematic column_write.tcl] [file join $root schematic typeout.tcl] [file join $folder schematic]
    foreach library {params geometry mos column} {
        file copy [file join $root layout lib $library.tcl] [file join $folder layout lib]
    }
    file copy [file join $root layout params column.tcl] [file join $folder layout params]
    foreach path [glob [file join $root schematic {{precharge,column_mux,write_driver_latch,output_latch,column_slice}.*}]] {
        file copy $path [file join $folder schematic]
    }
    set path [file join $folder schematic write_driver_latch.sch]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {{name=XI0N W=0.42} {name=XI0N W=0.84}} $text]
    close $channel
    catch {exec [info nameofexecutable] [file join $folder schematic column_write.tcl] check} message
    string match "*write_driver_latch.sch differs*" $message
} -result 1

test column-writer-bad-size {a garbled size in the parameter file fails the writer} -body {
    set folder [file join $root build tests column]
    set path [file join $folder layout params column.tcl]
    set channel [open $path w]
    puts $channel {set column_sizes {XPC {model pfet_01v8 w 0.84x l 0.15 fingers 1}}}
    close $channel
    catch {exec [info nameofexecutable] [file join $folder schematic column_write.tcl] check} message
    set message
} -match glob -result {*XPC w is '0.84x', not a size in um}

cleanupTests
