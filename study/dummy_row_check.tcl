# ----------------------------------------------------------------------------
# dummy_row_check.tcl   the pattern bench on a dummy row of ordinary cells
# ----------------------------------------------------------------------------
#
#   tclsh study/dummy_row_check.tcl ?-corners {CORNER ...}? ?-jobs J? ?-report PATH? ?-reuse 1?
#
# Needs `make all`. Copies the project and its build to
# build/study/dummy_row_check/copy, applies the planted case
# tests/faults/dummy_row_contacts.patch (the failing case of DR-5), types
# out the control block's and the macro's schematics again, makes the
# netlists and runs the pattern bench on the macro schematic with
# `signoff sim` at each corner. Writes study/dummy_row_check.md. The case is
# caught at a corner where the bench counts at least one wrong bit; the
# script fails where it is missed, or where a corner gives no figure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study runs.tcl]

set folder [file join $root build study dummy_row_check]
set patch [file join $root tests faults dummy_row_contacts.patch]

# The twelve corners of the pattern row
set corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot tt_0v8}

proc fail {message} {
    puts stderr "dummy_row_check: $message"
    exit 1
}

# Errors of each corner from what `signoff sim` printed; every corner asked
# for must have one line "pattern CORNER: errors=N" and nothing else may
# stand in its place
proc errorsOf {text corners} {
    set errors [dict create]
    foreach line [split $text \n] {
        if {![regexp {^pattern (\S+): (.*)$} $line -> corner rest]} {
            continue
        }
        if {![regexp {^errors=(\d+)$} $rest -> count]} {
            error "pattern at $corner gave no count: $rest"
        }
        if {$corner ni $corners} {
            error "pattern ran at $corner, which was not asked for"
        }
        if {[dict exists $errors $corner]} {
            error "pattern at $corner was reported twice"
        }
        dict set errors $corner $count
    }
    foreach corner $corners {
        if {![dict exists $errors $corner]} {
            error "no count of pattern at $corner"
        }
    }
    return $errors
}

# The corner with the fewest wrong bits, the first of equals in the order
# asked for
proc least {errors corners} {
    set worst ""
    foreach corner $corners {
        set count [dict get $errors $corner]
        if {$worst eq "" || $count < [dict get $errors $worst]} {
            set worst $corner
        }
    }
    return $worst
}

proc copyProject {} {
    set copy [file join $::folder copy]
    file delete -force $copy
    file mkdir $copy
    exec rsync -a --exclude .git --exclude build/signoff --exclude build/study --exclude build/tests \
        $::root/ $copy/
    exec sh -c "cd '$copy' && patch -p1 < '$::patch'"
    exec sh -c "cd '$copy' && tclsh schematic/control_write.tcl write && tclsh schematic/macro_write.tcl write"
    exec sh -c "cd '$copy' && make all > build/dummy_row_make.txt 2>&1"
    return $copy
}

proc simulateCorners {copy corners jobs} {
    set out [file join $copy build simout]
    set log [file join $::folder sim.txt]
    # signoff sim exits 0 with a missed row; a run that fails prints no count
    catch {exec sh -c "cd '$copy' && signoff sim signoff/sram16x16.toml pattern --schematic\
        --corner [join $corners ,] -j $jobs --out '$out' > '$log' 2>&1"}
    if {![file isfile $log]} {
        error "signoff sim left no output in $log"
    }
    return $log
}

proc report {path text corners} {
    set errors [errorsOf $text $corners]
    set worst [least $errors $corners]
    set missed [lmap corner $corners {
        if {[dict get $errors $corner] > 0} continue
        set corner
    }]
    set lines [list "# Pattern bench on a dummy row of ordinary cells" "" \
        "Written by `tclsh study/dummy_row_check.tcl`, which applies the planted case" \
        "tests/faults/dummy_row_contacts.patch to a copy of the project in" \
        "build/study/dummy_row_check, types out the control block's and the macro's schematics" \
        "again and runs `signoff sim signoff/sram16x16.toml pattern --schematic` at each corner." \
        "In the copy, RWL's dummy row is sixteen ordinary bitcells on the main bitlines (the" \
        "failing case of DR-5), each set to 0 before the first access." "" \
        "| Corner | Wrong bits |" "|---|---|"]
    foreach corner $corners {
        lappend lines "| $corner | [dict get $errors $corner] |"
    }
    lappend lines "" "Fewest wrong bits: [dict get $errors $worst] at $worst."
    if {[llength $missed] > 0} {
        lappend lines "Missed (no wrong bit) at: [join $missed {, }]."
    } else {
        lappend lines "The case is caught at every corner run."
    }
    spit $path [join $lines \n]\n
    if {[llength $missed] > 0} {
        error "the planted case is missed at [join $missed {, }]"
    }
}

proc main {arguments} {
    set options [options $arguments [dict create -corners $::corners -jobs 4 \
        -report [file join $::root study dummy_row_check.md] -reuse 0]]
    set corners [dict get $options -corners]
    set jobs [dict get $options -jobs]
    set path [dict get $options -report]
    set reuse [dict get $options -reuse]
    set log [file join $::folder sim.txt]
    if {!$reuse} {
        file delete -force $::folder
        file mkdir $::folder
        set log [simulateCorners [copyProject] $corners $jobs]
    }
    if {![file isfile $log]} {
        error "no output of signoff sim in $log"
    }
    report $path [slurp $log] $corners
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        fail $message
    }
}
