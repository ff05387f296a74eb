# ----------------------------------------------------------------------------
# variants.tcl   replica read current and load leakage, extracted
# ----------------------------------------------------------------------------
#
#   tclsh study/variants.tcl ?CORNER ...?
#
# Needs build/gds (make). Extracts bitcell_frame, bitcell_replica_frame and
# bitcell_load_frame with `signoff extract`, then runs one operating point a
# corner in build/study/variants, tt unless corners are named.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study runs.tcl]

set vdd      1.0
set models   [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder   [file join $root build study variants]
set parallel 8
set cells    {bitcell_frame bitcell_replica_frame bitcell_load_frame}
set corners {
    tt      {tt 27}
    tt_cold {tt -40}
    tt_hot  {tt 125}
    ss_cold {ss -40}
    ss_hot  {ss 125}
    ff_cold {ff -40}
    ff_hot  {ff 125}
    sf_cold {sf -40}
    sf_hot  {sf 125}
    fs_cold {fs -40}
    fs_hot  {fs 125}
}

# Every frame has both bitlines at VDD. The bitcell and the load cells are
# set by .nodeset, and the run checks that each stayed in its state.
#   instance  cell                   WL    Q held
set cases {
    read      bitcell_frame          1.0   0
    replica   bitcell_replica_frame  1.0   0
    idle      bitcell_frame          0     0
    load_0    bitcell_load_frame     1.0   0
    load_1    bitcell_load_frame     1.0   1
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# gmin is lowered from its 1 pS default, which alone carries 1 pA from a
# bitline at VDD, about the leakage measured
proc deck {process temperature} {
    set lines [list "read and leakage currents of the bitcell variants" \
        ".lib $::models $process" ".temp $temperature" ".option gmin=1e-15"]
    foreach cell $::cells {
        lappend lines ".include [file join $::folder extracted $cell.spice]"
    }
    lappend lines "VDD vdd 0 $::vdd"
    foreach {instance cell wordline held} $::cases {
        lappend lines \
            "VBL_$instance bl_$instance 0 $::vdd" \
            "VBLB_$instance blb_$instance 0 $::vdd" \
            "VWL_$instance wl_$instance 0 $wordline" \
            "X$instance bl_$instance blb_$instance wl_$instance vdd 0 $cell"
        if {$cell ne "bitcell_replica_frame"} {
            set q [expr {$held * $::vdd}]
            set qb [expr {(1 - $held) * $::vdd}]
            lappend lines ".nodeset v(x$instance.x1_q)=$q v(x$instance.x1_qb)=$qb"
        }
    }
    lappend lines ".control" "op"
    foreach {instance cell wordline held} $::cases {
        lappend lines "print -i(VBL_$instance)" "print v(x$instance.x1_q)"
    }
    lappend lines ".endc" ".end" ""
    join $lines \n
}

proc printed {log name} {
    set pattern "^[string map {( \\( ) \\) . \\.} [string tolower $name]]\\s*=\\s*(\\S+)"
    if {![regexp -line $pattern $log -> value] || ![string is double -strict $value]} {
        error "no $name in the log"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {names} {
    if {[llength $names] == 0} {
        set names tt
    }
    foreach name $names {
        if {![dict exists $::corners $name]} {
            error "unknown corner $name, not one of [join [dict keys $::corners] {, }]"
        }
    }
    file delete -force $::folder
    file mkdir $::folder
    cd $::root
    exec signoff extract signoff/sram16x16.toml {*}$::cells --to [file join $::folder extracted] 2>@1

    set runs {}
    foreach name $names {
        lassign [dict get $::corners $name] process temperature
        set run [file join $::folder $name]
        file mkdir $run
        file copy [file join $::root .spiceinit] $run
        spit [file join $run deck.spice] [deck $process $temperature]
        lappend runs $run
    }
    simulate $runs $::parallel

    puts [format "%-8s %12s %12s %8s %12s %12s %12s" corner "read (uA)" "replica (uA)" ratio \
        "idle (pA)" "load 0 (pA)" "load 1 (pA)"]
    foreach name $names {
        set log [slurp [file join $::folder $name run.log]]
        set current [dict create]
        foreach {instance cell wordline held} $::cases {
            dict set current $instance [printed $log "-i(vbl_$instance)"]
            set q [printed $log "v(x$instance.x1_q)"]
            if {abs($q - $held * $::vdd) > 0.3 * $::vdd} {
                error "$instance at $name left its state: Q is $q V"
            }
        }
        set read [dict get $current read]
        set replica [dict get $current replica]
        puts [format "%-8s %12.3f %12.3f %8.4f %12.3f %12.3f %12.3f" $name \
            [expr {$read * 1e6}] [expr {$replica * 1e6}] [expr {$replica / $read}] \
            [expr {[dict get $current idle] * 1e12}] \
            [expr {[dict get $current load_0] * 1e12}] [expr {[dict get $current load_1] * 1e12}]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "variants: $message"
    exit 1
}
