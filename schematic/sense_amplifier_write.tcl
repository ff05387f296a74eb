# ----------------------------------------------------------------------------
# sense_amplifier_write.tcl   types out the sense amplifier schematic
# ----------------------------------------------------------------------------
#
#   tclsh schematic/sense_amplifier_write.tcl > schematic/sense_amplifier.sch
#   tclsh schematic/sense_amplifier_write.tcl check schematic/sense_amplifier.sch
#
# One kit device a finger, sized from layout/params/sense_amp.tcl. check fails
# when the committed schematic differs from what this script writes.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib params.tcl]
source [file join $root layout lib sense_amp.tcl]

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

# Each device: size entry, name, then drain, gate, source
set circuit {
    XT   XT    {T    SE   VSS}
    XA   XA    {X    DL   T}
    XB   XB    {Y    DLB  T}
    XD   XD    {T    VSS  T}
    XN   XN1_  {ON   OP   X}
    XN   XN2_  {OP   ON   Y}
    XP   XP1_  {ON   OP   VDD}
    XP   XP2_  {OP   ON   VDD}
    XR   XR1   {X    SE   VDD}
    XR   XR2   {ON   SE   VDD}
    XR   XR3   {OP   SE   VDD}
    XR   XR4   {Y    SE   VDD}
    XON  XON1  {OUT  ON   VSS}
    XON  XON2  {OUTB OP   VSS}
    XOP  XOP1  {OUT  ON   VDD}
    XOP  XOP2  {OUTB OP   VDD}
}

# The pair's dummies are drawn one at each end of each of its two rows
set copies {XD 4}

set ports {
    DL   ipin   DLB  ipin   SE   ipin
    OUT  opin   OUTB opin   VDD  iopin  VSS  iopin
}

# Sizes of the parameter file, refused where the generator would refuse them
proc sizes {} {
    set path [file join $::root layout params sense_amp.tcl]
    set sizes [params::read $path sense_amp_sizes]
    if {[catch {sense_amp::check $sizes} message]} {
        error "$path: $message"
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Schematic text
# ----------------------------------------------------------------------------

proc schematic {} {
    set sizes [sizes]
    set lines {}
    lappend lines "v {xschem version=3.4.7 file_version=1.2" \
        "* ----------------------------------------------------------------------------" \
        "* sense_amplifier.sch   StrongARM sense amplifier, lvt input pair" \
        "* ----------------------------------------------------------------------------" \
        "}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {Written by schematic/sense_amplifier_write.tcl from layout/params/sense_amp.tcl.} 0 -120 0 0 0.3 0.3 {}" \
        "T {One device a finger. XD1 to XD4 are the pair's dummies, tied off.} 0 -90 0 0 0.3 0.3 {}"

    # Ports
    set y 0
    set index 0
    foreach {net kind} $::ports {
        lappend lines "C {devices/$kind.sym} 0 $y 0 0 {name=p[incr index] lab=$net}"
        incr y 40
    }

    # Devices in columns of one entry each
    set label 0
    set column 0
    foreach {entry name terminals} $::circuit {
        set size [dict get $sizes $entry]
        set model [dict get $size model]
        set count [dict get $size fingers]
        if {[dict exists $::copies $entry]} {
            set count [dict get $::copies $entry]
        }
        set body [expr {[string match pfet* $model] ? "VDD" : "VSS"}]
        lassign $terminals drain gate source
        if {[string match pfet* $model]} {
            set pins [list D 20 30 $drain G -20 0 $gate S 20 -30 $source B 20 0 $body]
        } else {
            set pins [list D 20 -30 $drain G -20 0 $gate S 20 30 $source B 20 0 $body]
        }
        set x [expr {300 + 200 * $column}]
        for {set finger 1} {$finger <= $count} {incr finger} {
            set y [expr {120 * ($finger - 1)}]
            set device [expr {[string index $name end] eq "_" || $count > 1 ? "$name$finger" : $name}]
            lappend lines [format "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=1 mult=1 model=%s spiceprefix=\"\"}" \
                $model $x $y $device [dict get $size w] [dict get $size l] $model]
            foreach {pin dx dy net} $pins {
                set flip [expr {$dx < 0 ? 0 : 1}]
                lappend lines [format "C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" \
                    [expr {$x + $dx}] [expr {$y + $dy}] $flip [incr label] $net]
            }
        }
        incr column
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc main {arguments} {
    set text [schematic]
    if {[llength $arguments] == 0} {
        puts $text
    } elseif {[lindex $arguments 0] eq "check" && [llength $arguments] == 2} {
        params::typed [lindex $arguments 1] $text schematic/sense_amplifier_write.tcl layout/params/sense_amp.tcl
    } else {
        error "usage: sense_amplifier_write.tcl ?check SCHEMATIC?"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "sense_amplifier_write: $message"
    exit 1
}
