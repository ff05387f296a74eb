# ----------------------------------------------------------------------------
# make_cases.tcl   types out the waveforms of the setup and hold tests
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] waves.tcl]

# Times in ns here, written in s
set dataEdge   1.0
set clockEdge  11.0
set finish     21.0
set slew       0.1
set swing      0.4

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------


# Step from one level to another over the given time
proc step {from to start length} {
    list 0 $from $start $from [expr {$start + $length}] $to $::finish $to
}

# Node that starts to move (0.2 VDD rising, 0.8 VDD falling) a delay after
# the D edge at 0.5 VDD. The crossing lies a fifth into its ramp.
proc moving {from to delay} {
    set crossing [expr {$::dataEdge + $::slew / 2 + $delay}]
    step $from $to [expr {$crossing - 0.2 * $::swing}] $::swing
}

# The same node stopped at level until 12 ns, after CLK, then carried on
proc stalled {from to delay stop} {
    set crossing [expr {$::dataEdge + $::slew / 2 + $delay}]
    set start [expr {$crossing - 0.2 * $::swing}]
    set reached [expr {$start + $::swing * abs($stop - $from) / abs($to - $from)}]
    list 0 $from $start $from $reached $stop 12.0 $stop 12.4 $to $::finish $to
}

# PC rising through 0.8 VDD a delay after CLK at 0.5 VDD, optionally
# stopped at a top level
proc clocked {delay {top 1.0}} {
    set crossing [expr {$::clockEdge + $::slew / 2 + $delay}]
    set start [expr {$crossing - 0.8 * $::swing}]
    list 0 0.0 $start 0.0 [expr {$start + $::swing * $top}] $top $::finish $top
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc writeWave {folder name corners} {
    set path [file join $::here $folder $name.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach point [waves::sample $corners $::finish] {
        lassign $point time value
        puts $channel [format " %.8e  %.8e" [expr {1e-9 * $time}] $value]
    }
    close $channel
}

# One run folder from the delays of each direction, {n3 n2 pc} in ns, with
# named waves replaced by the corners given
proc latchCase {folder rise fall {replaced {}}} {
    file delete -force [file join $::here $folder]
    lassign $rise riseN3 riseN2 risePc
    lassign $fall fallN3 fallN2 fallPc
    set waves [dict create \
        d_rise  [step 0.0 1.0 $::dataEdge $::slew] \
        d_fall  [step 1.0 0.0 $::dataEdge $::slew] \
        clk     [step 0.0 1.0 $::clockEdge $::slew] \
        rise_n3 [moving 0.0 1.0 $riseN3] \
        rise_n2 [moving 1.0 0.0 $riseN2] \
        rise_pc [clocked $risePc] \
        fall_n3 [moving 1.0 0.0 $fallN3] \
        fall_n2 [moving 0.0 1.0 $fallN2] \
        fall_pc [clocked $fallPc]]
    dict for {name corners} $replaced {
        dict set waves $name $corners
    }
    dict for {name corners} $waves {
        if {$corners ne "absent"} {
            writeWave $folder $name $corners
        }
    }
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Rising data has the larger setup and falling data the larger hold, then
# the two directions exchanged
set rise {0.60 0.20 0.45}
set fall {0.50 0.10 0.40}
latchCase planted $rise $fall
latchCase swapped $fall $rise

# Thresholds 1 mV either side
latchCase n3_0v199 $rise $fall [dict create rise_n3 [stalled 0.0 1.0 0.60 0.199]]
latchCase n3_0v201 $rise $fall [dict create rise_n3 [stalled 0.0 1.0 0.60 0.201]]
latchCase n2_0v801 $rise $fall [dict create rise_n2 [stalled 1.0 0.0 0.20 0.801]]
latchCase n2_0v799 $rise $fall [dict create rise_n2 [stalled 1.0 0.0 0.20 0.799]]
latchCase pc_0v799 $rise $fall [dict create rise_pc [clocked 0.45 0.799]]
latchCase pc_0v801 $rise $fall [dict create rise_pc [clocked 0.45 0.801]]

# Broken runs
latchCase n3_late $rise $fall [dict create rise_n3 [moving 0.0 1.0 10.5]]
latchCase lost $rise $fall [dict create rise_n3 {0 0.0 1.57 0.0 1.97 1.0 15.0 1.0 15.4 0.0 21.0 0.0}]
latchCase d_twice $rise $fall [dict create d_rise {0 0.0 1.0 0.0 1.1 1.0 2.0 1.0 2.1 0.0 3.0 0.0 3.1 1.0 21.0 1.0}]
latchCase d_swapped $rise $fall [dict create \
    d_rise [step 1.0 0.0 $dataEdge $slew] d_fall [step 0.0 1.0 $dataEdge $slew]]
latchCase missing $rise $fall [dict create fall_pc absent]
latchCase garbled $rise $fall

# Header line in the middle of a file
set path [file join $here garbled rise_n2.txt]
set channel [open $path r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set channel [open $path w]
puts $channel [join [lreplace $lines 5 5 "time            v(xrise.n2)"] \n]
close $channel
