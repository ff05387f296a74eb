# ----------------------------------------------------------------------------
# slice_timing.tcl   latch delay and precharge return of the slice
# ----------------------------------------------------------------------------
#
#   signoff sim signoff/sram16x16.toml slice_read --corner CORNER
#   tclsh study/slice_timing.tcl CORNER ...
#
# Copies the slice_read deck that signoff sim wrote for each corner, on the
# extracted slice and frames, and raises LE with SE, as the control block
# does, so that the latch is open when the amplifier decides. The precharge
# return is timed after the write, whose selected bitline and data line
# start from 0 V. Runs in build/study/slice_timing/CORNER.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study runs.tcl]

set source [file join $root build signoff sram16x16.sim.slice_read spec slice_read]
set folder [file join $root build study slice_timing]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# LE high with SE in both reads and low through the write, Q starting low,
# and the delays from OUT and OUTB at half supply to Q at half supply
proc latchDeck {deck} {
    set enable "VLE latch_en 0 pwl(0 0 5.5n 0 5.55n \{vdd\} 16.5n \{vdd\} 16.55n 0\
98.5n 0 98.55n \{vdd\} 109.5n \{vdd\} 109.55n 0)"
    if {[regsub -line {^VLE latch_en 0 .*$} $deck $enable deck] != 1} {
        error "the slice_read deck has no VLE line"
    }
    set probes {.ic v(q)=0 v(xslice.xol_qbi)={vdd}
.save v(vdd) v(q) v(se) v(latch_en) v(xslice.out) v(xslice.outb) v(pre_n) v(bl0)}
    if {[regsub -line {^\.save .*$} $deck "&\n$probes" deck] != 1} {
        error "the slice_read deck has no .save line"
    }
    set measures {let half = v(vdd)[0] / 2
meas tran rise_time trig v(xslice.out) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran fall_time trig v(xslice.outb) val=$&half rise=1 td=90n targ v(q) val=$&half fall=1 td=90n
meas tran se_out trig v(se) val=$&half rise=1 targ v(xslice.out) val=$&half rise=1
meas tran se_outb trig v(se) val=$&half rise=1 td=90n targ v(xslice.outb) val=$&half rise=1 td=90n
let high = v(vdd)[0] * 0.9
meas tran bl_return trig v(pre_n) val=$&half fall=2 targ v(bl0) val=$&high rise=1 td=57n
meas tran dl_return trig v(pre_n) val=$&half fall=2 targ v(xslice.dl) val=$&high rise=1 td=57n
let bl_return_ns = bl_return * 1e9
let dl_return_ns = dl_return * 1e9
echo level bl_return_ns $&bl_return_ns
echo level dl_return_ns $&dl_return_ns
let rise_ns = rise_time * 1e9
let fall_ns = fall_time * 1e9
let se_out_ns = se_out * 1e9
let se_outb_ns = se_outb * 1e9
echo level rise_ns $&rise_ns
echo level fall_ns $&fall_ns
echo level se_out_ns $&se_out_ns
echo level se_outb_ns $&se_outb_ns
.endc}
    if {[regsub -line {^\.endc\s*$} $deck [string map {& \\&} $measures] deck] != 1} {
        error "the slice_read deck has no .endc line"
    }
    return $deck
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc main {corners} {
    if {[llength $corners] == 0} {
        error "give one or more corners"
    }
    set runs {}
    foreach corner $corners {
        set from [file join $::source $corner]
        if {![file isfile [file join $from run.sp]]} {
            error "no slice_read run at $corner: signoff sim signoff/sram16x16.toml slice_read --corner $corner"
        }
        set run [file join $::folder $corner]
        file delete -force $run
        file mkdir $run
        file copy [file join $::root .spiceinit] $run
        file copy [file join $from cells.spice] $run
        spit [file join $run deck.spice] [latchDeck [slurp [file join $from run.sp]]]
        lappend runs $run
    }
    simulate $runs 1
    foreach corner $corners run $runs {
        set line $corner
        foreach name {rise_ns fall_ns se_out_ns se_outb_ns bl_return_ns dl_return_ns} {
            if {![regexp -line "^level $name (\\S+)" [slurp [file join $run run.log]] -> value]} {
                error "no $name in $run/run.log"
            }
            append line [format "  %s = %.3f" $name $value]
        }
        puts $line
    }
}

if {[catch {main $argv} message]} {
    puts stderr "slice_timing: $message"
    exit 1
}
