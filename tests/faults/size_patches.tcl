# ----------------------------------------------------------------------------
# size_patches.tcl   writes the device-size fault patches
# ----------------------------------------------------------------------------
#
#   tclsh tests/faults/size_patches.tcl
#
# Each fault changes one entry of a parameter file; the schematic writers
# then type out the sheets that the entry reaches, and the patch holds every
# file that differs. The figures in the texts come from the runs they name
# and must be measured again whenever the cell changes.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Name, parameter file, entry, faulted width and length, text
set faults {
    pulldown_halved bitcell XPD1 {0.96 0.50} {
        "The pull-down XPD1, which holds Q low, is drawn at 0.96/0.50 instead of"
        "0.96/0.15 in the schematic and in the layout generator's parameters, so the"
        "faulted copy stays clean in LVS."
        "Measured by study/pulldown_drive.tcl at tt, 27 C, Vgs = 1.0 V on plain"
        "device instances, it keeps 0.452 of its drive at Vds = 1.0 V and 0.463 at"
        "Vds = 0.1 V."
        "The write replica's cell, typed out by schematic/control_write.tcl from the"
        "same parameter file, carries the same change."
    }
    pulldown_halved_other bitcell XPD2 {0.96 0.50} {
        "The pull-down XPD2, which holds QB low, is drawn at 0.96/0.50 instead of"
        "0.96/0.15 in the schematic and in the layout generator's parameters, so the"
        "faulted copy stays clean in LVS."
        "Measured by study/pulldown_drive.tcl at tt, 27 C, Vgs = 1.0 V on plain"
        "device instances, it keeps 0.452 of its drive at Vds = 1.0 V and 0.463 at"
        "Vds = 0.1 V."
        "The write replica's cell, typed out by schematic/control_write.tcl from the"
        "same parameter file, carries the same change."
    }
    pulldown_halved_narrow bitcell XPD1 {0.63 0.30} {
        "The pull-down XPD1, which holds Q low, is drawn at 0.63/0.30 instead of"
        "0.96/0.15 in the schematic and in the layout generator's parameters, so the"
        "faulted copy stays clean in LVS and the halves of the cell differ in width."
        "Measured by study/pulldown_drive.tcl at tt, 27 C, Vgs = 1.0 V on plain"
        "device instances, it keeps 0.479 of its drive at Vds = 1.0 V and 0.467 at"
        "Vds = 0.1 V."
        "The write replica's cell, typed out by schematic/control_write.tcl from the"
        "same parameter file, carries the same change."
    }
    mux_pfet_halved column XMP {0.75 0.50} {
        "The column mux pfet XMP, on every bitline of the slice, is drawn at"
        "0.75/0.50 instead of 1.50/0.50 in the column's parameter file, from which"
        "the layout generator draws it and schematic/column_write.tcl types out the"
        "schematics, so the faulted copy stays clean in LVS. The mux then joins"
        "each bitline to its data line with half the pfet's width beside the"
        "nfet XMN."
    }
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of the folders that the generators and writers read
proc copyTree {to} {
    file delete -force $to
    file mkdir $to
    foreach folder {layout schematic} {
        file copy [file join $::root $folder] [file join $to $folder]
    }
}

# One entry of a parameter file resized, then every sheet typed out again
proc resize {tree file entry w l} {
    set path [file join $tree layout params $file.tcl]
    set pattern "(\\n\\s*$entry\\s+.\[^\\n\]*\\mw )\[0-9.\]+(\\s+l )\[0-9.\]+"
    if {[regsub $pattern [slurp $path] "\\1$w\\2$l" text] != 1} {
        error "no $entry in $path"
    }
    spit $path $text
    if {$file eq "bitcell"} {
        set path [file join $tree schematic bitcell.sch]
        if {[regsub "name=$entry W=\[0-9.\]+ L=\[0-9.\]+" [slurp $path] "name=$entry W=$w L=$l" text] != 1} {
            error "no $entry in $path"
        }
        spit $path $text
    }
    foreach writer {column_write row_write control_write} {
        exec tclsh [file join $tree schematic $writer.tcl] write
    }
}

# Unified differences of every file that the fault changes
proc differences {sound faulted} {
    set status [catch {exec diff -ru $sound $faulted} output]
    if {!$status} {
        error "the fault changes nothing"
    }
    set text ""
    foreach line [split $output \n] {
        if {[regexp {^diff -ru (\S+) (\S+)$} $line -> from to]} {
            set path [string range $from [string length $sound/] end]
            set status [catch {exec diff -u --label a/$path --label b/$path $from $to} difference]
            regsub {\nchild process exited abnormally$} $difference {} difference
            if {!$status || ![string match "---*" $difference]} {
                error "diff failed on $path: $difference"
            }
            append text "diff -ru a/$path b/$path\n$difference\n"
        } elseif {[regexp {^(Only in|Binary)} $line]} {
            error "the fault adds, removes or changes a file that is not text: $line"
        }
    }
    return $text
}

proc main {} {
    set scratch [file join $::root build faults sizes]
    set sound [file join $scratch a]
    copyTree $sound
    foreach {name file entry size lines} $::faults {
        set faulted [file join $scratch b]
        copyTree $faulted
        resize $faulted $file $entry {*}$size
        set text [join [concat [list "Deliberate test bug: $name." ""] $lines \
            [list "Written by tests/faults/size_patches.tcl." "" ""]] \n]
        append text [differences $sound $faulted]
        spit [file join $::root tests faults $name.patch] $text
        puts "wrote tests/faults/$name.patch"
    }
}

main
