# ----------------------------------------------------------------------------
# resize.tcl   bitcell netlists sized from a parameter file
# ----------------------------------------------------------------------------
#
#   tclsh schematic/resize.tcl check NETLIST PARAMS
#   tclsh schematic/resize.tcl write NETLIST PARAMS SUFFIX
#
# check fails unless every device of the bitcell subcircuit in NETLIST has the
# size that PARAMS gives. write prints NETLIST with the bitcell devices sized
# from PARAMS and every subcircuit renamed NAME_SUFFIX, for the range-edge
# frames, whose topology is the drawn schematic's.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout lib geometry.tcl]
source [file join [file dirname $here] layout lib params.tcl]
source [file join [file dirname $here] layout lib bitcell.tcl]

namespace eval resize {}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# Sizes of a parameter file, refused where the generator would refuse them
proc resize::params {path} {
    set sizes [params::read $path bitcell_sizes]
    if {[catch {bitcell::check $sizes} message]} {
        error "$path: $message"
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Logical lines, with continuation lines joined
proc resize::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Sizes of the devices in subcircuit bitcell, as {XPD1 {w .. l ..} ...}
proc resize::devices {text} {
    set inside 0
    set found 0
    set devices [dict create]
    foreach line [resize::lines $text] {
        if {[regexp -nocase {^\.subckt\s+bitcell\s} $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^(XP[DGU][12])\s} $line -> name]} {
            continue
        }
        set name [string toupper $name]
        foreach key {w l} {
            if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
                error "device $name has no $key"
            }
            if {![regexp {^[0-9]*\.?[0-9]+$} $value]} {
                error "device $name has $key=$value, not a size in um"
            }
            dict set devices $name $key $value
        }
    }
    if {!$found} {
        error "no subcircuit bitcell in the netlist"
    }
    return $devices
}

# Differences between a netlist's sizes and a parameter set, as text lines
proc resize::differences {devices sizes} {
    set found {}
    foreach device [lsort [dict keys $sizes]] {
        if {![dict exists $devices $device]} {
            lappend found "$device is in the parameters but not in the netlist"
            continue
        }
        foreach key {w l} {
            set drawn [dict get $devices $device $key]
            set given [dict get $sizes $device $key]
            if {abs($drawn - $given) > 1e-6} {
                lappend found "$device $key is $drawn in the netlist and $given in the parameters"
            }
        }
    }
    foreach device [lsort [dict keys $devices]] {
        if {![dict exists $sizes $device]} {
            lappend found "$device is in the netlist but not in the parameters"
        }
    }
    return $found
}

# The netlist with bitcell devices resized and subcircuits renamed
proc resize::rewrite {text sizes suffix} {
    if {![regexp {^[a-z][a-z0-9_]*$} $suffix]} {
        error "suffix '$suffix' is not a plain lower-case name"
    }
    set missing [resize::differences [resize::devices $text] $sizes]
    foreach line $missing {
        if {[string match "*not in the*" $line]} {
            error $line
        }
    }

    # Subcircuits defined here, renamed wherever they are named
    set names {}
    foreach line [resize::lines $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }

    set output {}
    set inside 0
    foreach line [resize::lines $text] {
        if {[regexp -nocase {^\.subckt\s+bitcell\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {$inside && [regexp -nocase {^(XP[DGU][12])\s} $line -> device]} {
            set device [string toupper $device]
            foreach key {w l} {
                set value [dict get $sizes $device $key]
                regsub -nocase "(\\s)$key=\\S+" $line "\\1[string toupper $key]=$value" line
            }
        }
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            set line [regsub -nocase {^(\.subckt\s+)(\S+)} $line "\\1\\2_$suffix"]
        } elseif {[regexp -nocase {^x} [lindex $words 0]] \
                  && [string tolower [lindex $words end]] in $names} {
            set line [regsub {(\S+)\s*$} $line "\\1_$suffix"]
        }
        lappend output $line
    }
    return [join $output \n]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc resize::slurp {path} {
    if {![file isfile $path]} {
        error "netlist $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc resize::main {arguments} {
    lassign $arguments command netlist params suffix
    switch -- $command {
        check {
            if {[llength $arguments] != 3} {
                error "usage: resize.tcl check NETLIST PARAMS"
            }
            set found [resize::differences \
                [resize::devices [resize::slurp $netlist]] [resize::params $params]]
            if {[llength $found] > 0} {
                error "$netlist does not match $params:\n  [join $found "\n  "]"
            }
        }
        write {
            if {[llength $arguments] != 4} {
                error "usage: resize.tcl write NETLIST PARAMS SUFFIX"
            }
            puts "* Written by schematic/resize.tcl from $netlist and $params"
            puts [resize::rewrite [resize::slurp $netlist] [resize::params $params] $suffix]
        }
        default {
            error "usage: resize.tcl check|write NETLIST PARAMS ?SUFFIX?"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {resize::main $argv} message]} {
        puts stderr "resize: $message"
        exit 1
    }
}
