# ----------------------------------------------------------------------------
# bitcell_range.tcl   bitcell generator swept over its declared range
# ----------------------------------------------------------------------------
#
#   tclsh study/bitcell_range.tcl COUNT SEED
#
# Copies the tracked files into build/study/bitcell_range, replaces the edge
# parameter files by every corner of the symmetric range and COUNT random
# size sets, lists a frame and a 2x2 tile of each as cells, builds them, and
# runs the sign-off's drc and lvs on them there.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib geometry.tcl]
source [file join $root layout lib bitcell.tcl]

# ----------------------------------------------------------------------------
# Size sets
# ----------------------------------------------------------------------------

# Least, greatest or a grid point between, a third of the draws each
proc pick {least greatest} {
    set draw [expr {rand()}]
    if {$draw < 1.0 / 3} {
        return $least
    } elseif {$draw < 2.0 / 3} {
        return $greatest
    }
    set value [expr {$least + rand() * ($greatest - $least)}]
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc limits {kind key} {
    dict get $bitcell::range $kind $key
}

proc symmetric {pd_w pd_l pg_w pg_l pu_w pu_l} {
    set sizes {}
    foreach side {1 2} {
        dict set sizes XPD$side w $pd_w
        dict set sizes XPD$side l $pd_l
        dict set sizes XPG$side w $pg_w
        dict set sizes XPG$side l $pg_l
        dict set sizes XPU$side w $pu_w
        dict set sizes XPU$side l $pu_l
    }
    return $sizes
}

# Every corner of the symmetric range that the check accepts, then random
# sets whose halves differ in pull-down width and in every length
proc sizeSets {count} {
    set sets {}
    set index 0
    foreach pd_w [limits XPD w] {
        foreach pg_w [limits XPG w] {
            foreach pu_w [limits XPU w] {
                foreach pd_l [limits XPD l] {
                    foreach pg_l [limits XPG l] {
                        foreach pu_l [limits XPU l] {
                            set sizes [symmetric $pd_w $pd_l $pg_w $pg_l $pu_w $pu_l]
                            if {![catch {bitcell::check $sizes}]} {
                                lappend sets [format c%03d [incr index]] $sizes
                            }
                        }
                    }
                }
            }
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        set pg_w [pick {*}[limits XPG w]]
        set pu_w [pick {*}[limits XPU w]]
        set sizes {}
        foreach side {1 2} {
            dict set sizes XPD$side w [pick $pg_w [lindex [limits XPD w] 1]]
            dict set sizes XPD$side l [pick {*}[limits XPD l]]
            dict set sizes XPG$side w $pg_w
            dict set sizes XPG$side l [pick {*}[limits XPG l]]
            dict set sizes XPU$side w $pu_w
            dict set sizes XPU$side l [pick {*}[limits XPU l]]
        }
        bitcell::check $sizes
        lappend sets [format r%03d $index] $sizes
    }
    return $sets
}

# ----------------------------------------------------------------------------
# Copy of the project
# ----------------------------------------------------------------------------

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc copyProject {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach path [split [exec git -C $::root ls-files] \n] {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $::root $path] [file join $folder $path]
    }
}

proc main {arguments} {
    if {[llength $arguments] != 2 || ![string is integer -strict [lindex $arguments 0]]
        || ![string is integer -strict [lindex $arguments 1]]} {
        error "usage: tclsh study/bitcell_range.tcl COUNT SEED"
    }
    lassign $arguments count seed
    expr {srand($seed)}
    set folder [file join $::root build study bitcell_range]
    copyProject $folder

    # Edge files of the copy
    foreach path [glob -nocomplain [file join $folder layout params bitcell_*.tcl]] {
        file delete $path
    }
    set cells {}
    foreach {name sizes} [sizeSets $count] {
        set text "set bitcell_sizes {\n"
        foreach device {XPD1 XPD2 XPG1 XPG2 XPU1 XPU2} {
            append text [format "    %-5s {w %-5s l %s}\n" $device \
                [dict get $sizes $device w] [dict get $sizes $device l]]
        }
        append text "}\n"
        spit [file join $folder layout params bitcell_$name.tcl] $text
        lappend cells "\"bitcell_frame_$name\"" "\"bitcell_array2x2_$name\""
    }

    # Cell list of the copy's configuration
    set path [file join $folder signoff sram16x16.toml]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regsub {cells\s*=\s*\[[^\]]*\]} $text "cells = \[[join $cells {, }]\]" text]} {
        error "no cells list in $path"
    }
    spit $path $text
    puts "[llength $cells] cells in $folder"

    cd $folder
    exec make all >@ stdout 2>@ stderr
    set status [catch {exec signoff run signoff/sram16x16.toml --only drc,lvs -j 8 2>@1} output]
    puts $output
    if {$status && ![regexp {SIGNOFF PARTIAL} $output]} {
        exit 1
    }
}

main $argv
