# ----------------------------------------------------------------------------
# access_size.tcl   bitcell access device size on extracted frames
# ----------------------------------------------------------------------------
#
#   tclsh study/access_size.tcl ?-jobs J? ?-reuse 0|1? ?-report PATH?
#
# Each candidate is built in a copy of the project under
# build/study/access_size, with the bitcell's parameter file and schematics
# at its sizes, and measured on its extracted frames. With -reuse 1 the runs
# already made are read again and nothing is built or simulated.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study replica_ratio.tcl]
source [file join $root layout lib geometry.tcl]
source [file join $root layout lib bitcell.tcl]

set studyFolder [file join $root build study access_size]
set studyCorners {tt fs_cold fs_hot ss_cold sf_cold ff_cold tt_0v8}
set marginCorners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}

# Access width and length, pull-down width; the pull-down keeps L = 0.15 um
# and the pull-up 0.42/0.50 um in every candidate
set candidates {
    a042_045  {0.42 0.45  0.64}
    a063_0675 {0.63 0.675 0.96}
    a063_090  {0.63 0.90  0.96}
    a084_045  {0.84 0.45  1.28}
    a084_0675 {0.84 0.675 1.28}
    a084_090  {0.84 0.90  1.28}
}

# Replica cells for each cell in the spread deck, as the read path has them
set replicaCount 1

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

proc candidateSizes {access_w access_l pulldown_w} {
    set sizes {}
    foreach side {1 2} {
        dict set sizes XPD$side w $pulldown_w
        dict set sizes XPD$side l 0.15
        dict set sizes XPG$side w $access_w
        dict set sizes XPG$side l $access_l
        dict set sizes XPU$side w 0.42
        dict set sizes XPU$side l 0.50
    }
    bitcell::check $sizes
}

proc paramsText {sizes} {
    set text "set bitcell_sizes \{\n"
    foreach device {XPD1 XPD2 XPG1 XPG2 XPU1 XPU2} {
        append text [format "    %-5s {w %-5s l %s}\n" $device \
            [dict get $sizes $device w] [dict get $sizes $device l]]
    }
    append text "\}\n"
}

# A bitcell schematic's devices set to `sizes`; every device must be found
proc resizeSchematic {text sizes path} {
    foreach device {XPD1 XPD2 XPG1 XPG2 XPU1 XPU2} {
        set pattern "name=$device W=\[0-9.\]+ L=\[0-9.\]+"
        set replacement "name=$device W=[dict get $sizes $device w] L=[dict get $sizes $device l]"
        if {[regsub -all $pattern $text $replacement text] == 0} {
            error "no $device with W and L in $path"
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Copy of the project at one size
# ----------------------------------------------------------------------------

proc copyProject {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach path [split [exec git -C $::root ls-files] \n] {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $::root $path] [file join $folder $path]
    }
}

# Builds the copy, extracts the frames and the slice, and runs the snm and
# write benches at every corner at 1.0 V and 0.8 V
proc prepare {name sizes} {
    set base [file join $::studyFolder $name]
    set project [file join $base project]
    copyProject $project
    spit [file join $project layout params bitcell.tcl] [paramsText $sizes]
    foreach cell {bitcell bitcell_replica bitcell_load bitcell_dummy} {
        set path [file join $project schematic $cell.sch]
        spit $path [resizeSchematic [slurp $path] $sizes $path]
    }

    cd $project
    exec tclsh schematic/control_write.tcl write
    exec make all JOBS=$::jobs >[file join $base make.txt] 2>@1
    exec signoff extract signoff/sram16x16.toml bitcell_frame bitcell_replica_frame bitcell_array2x2 column_slice \
        -j $::jobs --to [file join $base extracted] --out [file join $base extract] >[file join $base extract.txt] 2>@1
    set status [catch {exec signoff sim signoff/sram16x16.toml snm write >[file join $base margins.txt] 2>@1} message]
    if {!$status} {
        set status [catch {exec signoff sim signoff/sram16x16.toml wordline --corner tt >[file join $base wordline.txt] 2>@1} message]
    }
    cd $::root
    if {$status} {
        error "$name: benches of the frame failed: $message"
    }
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Capacitance of the lines at one corner, from the imaginary part of each
# line's admittance at 1 MHz. A column of sixteen frames holding Q = 1 on
# the slice, the precharge off and column 0 on the data lines, gives C_bl at
# VDD - 0.1 V, the middle of a read's swing. The 2x2 tile, its cells holding
# Q = 1, gives one cell's share of BL0 (two cells, word lines low) and of WL0
# (two cells, bitlines at VDD).
proc loadDeck {corner} {
    lassign [readpath::corner $corner] process vdd temp
    set lines [readpath::header $corner 0]
    lappend lines ".include cells.spice" ".option gmin=1e-15" "VVDD vdd 0 $vdd"
    lappend lines "xs0 bl blb s1 s2 s3 s4 s5 s6 vdd vdd 0 0 0 0 vdd vdd vdd 0 0 0 vdd 0 0 q vdd 0 column_slice"
    set sets {}
    for {set row 0} {$row < 16} {incr row} {
        lappend lines "xcell$row bl blb 0 vdd 0 bitcell_frame"
        lappend sets "v(xcell$row.x1_q)=$vdd" "v(xcell$row.x1_qb)=0"
    }
    lappend lines "VBL bl 0 dc [expr {$vdd - 0.1}] ac 1"
    lappend lines "xtile tbl tblb vdd vdd twl 0 vdd 0 bitcell_array2x2" \
        "VTBL tbl 0 dc $vdd ac 1" "VTWL twl 0 dc 0 ac 1" "VTBLB tblb 0 dc $vdd"
    lappend lines ".nodeset [join $sets]" ".control" "ac lin 1 1meg 1meg" \
        "let cbl = -imag(i(VBL)) / (2 * pi * 1e6)" \
        "let cbl_cell = -imag(i(VTBL)) / (2 * pi * 1e6) / 2" \
        "let cwl_cell = -imag(i(VTWL)) / (2 * pi * 1e6) / 2" \
        "print cbl cbl_cell cwl_cell" ".endc" ".end" ""
    join $lines \n
}

proc deckFolder {name corner kind deck} {
    set run [file join $::studyFolder $name ${kind}_$corner]
    file mkdir $run
    file copy -force [file join $::root .spiceinit] $run
    set extracted [file join $::studyFolder $name extracted]
    set includes {}
    foreach cell {bitcell_frame bitcell_replica_frame bitcell_array2x2 column_slice} {
        set path [file join $extracted $cell.spice]
        if {![file isfile $path]} {
            error "no extracted $cell in $extracted"
        }
        lappend includes ".include $path"
    }
    spit [file join $run cells.spice] [join $includes \n]\n
    spit [file join $run deck.spice] $deck
    return $run
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Read SNM and write trip by corner and supply from the output of
# `signoff sim ... snm write`: {read {CORNER {1.0 mV 0.8 mV}} write {...}}
proc marginFigures {text corners} {
    set margins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(snm|write) (\w+)( vdd=([0-9.]+))?: (.*)$} $line -> bench corner - vdd rest]} {
            if {$vdd eq ""} {
                set vdd 1.0
            }
            set key [expr {$bench eq "snm" ? "read_snm_mv" : "write_trip_mv"}]
            if {![regexp "$key=(\[-0-9.eE+\]+)" $rest -> value] || ![string is double -strict $value]} {
                error "no $key in '$line'"
            }
            dict set margins $bench $corner [format %.1f $vdd] $value
        }
    }
    foreach bench {snm write} {
        foreach corner $corners {
            foreach vdd {1.0 0.8} {
                if {![dict exists $margins $bench $corner $vdd]} {
                    error "no $bench figure at $corner and $vdd V"
                }
            }
        }
    }
    return $margins
}

# Wordline rise at tt from the output of `signoff sim ... wordline`
proc wordlineRise {text} {
    if {![regexp -line {^wordline tt: .*\mrise_ns=([-0-9.eE+]+)} $text -> value]
        || ![string is double -strict $value]} {
        error "no rise_ns at tt in the wordline bench's output"
    }
    return $value
}

# Least figure of one bench and supply over the corners, with its corner
proc worstMargin {margins bench vdd} {
    set worst {}
    dict for {corner byVdd} [dict get $margins $bench] {
        set value [dict get $byVdd $vdd]
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    return $worst
}

proc measure {name sizes} {
    set base [file join $::studyFolder $name]
    set plan [bitcell::plan $sizes]
    set result [dict create sizes $sizes width [dict get $plan width] height [dict get $plan height]]
    dict set result margins [marginFigures [slurp [file join $base margins.txt]] $::marginCorners]
    dict set result rise [wordlineRise [slurp [file join $base wordline.txt]]]
    foreach corner $::studyCorners {
        set spread [file join $base spread_$corner]
        set load [file join $base load_$corner]
        dict set result $corner spread [spreadFigures [figures $spread] $::spreadCount $::replicaCount $spread]
        set values [figures $load]
        foreach figure {cbl cbl_cell cwl_cell} {
            dict set result $corner $figure [need $values $figure $load]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc writeAccessReport {path results} {
    set L [list "# Access device size of the bitcell on extracted frames" "" \
        "Written by `tclsh study/access_size.tcl`. Each candidate was built in a copy of the project" \
        "with the bitcell's parameter file and schematics at its sizes, and measured on the" \
        "extracted bitcell_frame, bitcell_replica_frame, bitcell_array2x2 and column_slice. The" \
        "pull-down keeps L = 0.15 um and the pull-up 0.42/0.50 um." ""]

    lappend L "## Cell" "" \
        "| Access W/L (um) | Pull-down W/L (um) | Pitch (um) | Area (um2) | BL per cell, tt (fF) | WL per cell, tt (fF) | Wordline rise, tt (ns) |" \
        "|---|---|---|---|---|---|---|"
    dict for {name result} $results {
        set sizes [dict get $result sizes]
        lappend L [format "| %s / %s | %s / %s | %.2f x %.3f | %.2f | %.3f | %.3f | %.3f |" \
            [dict get $sizes XPG1 w] [dict get $sizes XPG1 l] [dict get $sizes XPD1 w] [dict get $sizes XPD1 l] \
            [dict get $result width] [dict get $result height] \
            [expr {[dict get $result width] * [dict get $result height]}] \
            [expr {[dict get $result tt cbl_cell] * 1e15}] [expr {[dict get $result tt cwl_cell] * 1e15}] \
            [dict get $result rise]]
    }

    lappend L "" "## Read current under mismatch" "" \
        "$::spreadCount cells and $::spreadCount replica cells at one operating point with the wordline and" \
        "bitline at VDD (the read path study's spread deck, seed 1). Cell against replica is the sigma" \
        "of one cell's current over one replica cell's (n = 1). C_bl is sixteen frames on the column" \
        "slice at VDD - 0.1 V, and the slope is the mean current over C_bl." ""
    foreach corner $::studyCorners {
        lappend L "### $corner" "" \
            "| Access W/L (um) | I_cell mean (uA) | Sigma | Least (uA) | Cell against replica | C_bl (fF) | Slope (mV/ps) |" \
            "|---|---|---|---|---|---|---|"
        dict for {name result} $results {
            set sizes [dict get $result sizes]
            set spread [dict get $result $corner spread]
            set cbl [dict get $result $corner cbl]
            lappend L [format "| %s / %s | %.2f | %.2f%% | %.2f | %.2f%% | %.1f | %.3f |" \
                [dict get $sizes XPG1 w] [dict get $sizes XPG1 l] \
                [expr {[dict get $spread mean] * 1e6}] [expr {[dict get $spread sigma] * 100}] \
                [expr {[dict get $spread least] * 1e6}] [expr {[dict get $spread against] * 100}] \
                [expr {$cbl * 1e15}] [expr {[dict get $spread mean] / $cbl * 1e-9}]]
        }
        lappend L ""
    }

    lappend L "## Read SNM and write trip" "" \
        "Worst over the eleven process and temperature corners, with its corner, from" \
        "`signoff sim signoff/sram16x16.toml snm write` in each copy (extracted frame)." "" \
        "| Access W/L (um) | Read SNM 1.0 V (mV) | Write trip 1.0 V (mV) | Read SNM 0.8 V (mV) | Write trip 0.8 V (mV) |" \
        "|---|---|---|---|---|"
    dict for {name result} $results {
        set sizes [dict get $result sizes]
        set row [format "| %s / %s |" [dict get $sizes XPG1 w] [dict get $sizes XPG1 l]]
        foreach vdd {1.0 0.8} {
            foreach bench {snm write} {
                lassign [worstMargin [dict get $result margins] $bench $vdd] value corner
                append row [format " %.1f at %s |" $value $corner]
            }
        }
        lappend L $row
    }
    lappend L ""
    spit $path [join $L \n]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc accessMain {arguments} {
    set options [options $arguments [dict create -jobs 8 -reuse 0 -report [file join $::root study access_size.md]]]
    set ::jobs [dict get $options -jobs]
    set reuse [dict get $options -reuse]
    set report [dict get $options -report]
    if {![string is integer -strict $::jobs] || $::jobs < 1 || $reuse ni {0 1}} {
        error "usage: tclsh study/access_size.tcl ?-jobs J? ?-reuse 0|1? ?-report PATH?"
    }

    set runs {}
    dict for {name size} $::candidates {
        set sizes [candidateSizes {*}$size]
        if {!$reuse} {
            puts "building $name"
            prepare $name $sizes
        }
        foreach corner $::studyCorners {
            lappend runs [deckFolder $name $corner spread [spreadDeck $corner $::spreadCount $::replicaCount]]
            lappend runs [deckFolder $name $corner load [loadDeck $corner]]
        }
    }
    if {!$reuse} {
        simulate $runs $::jobs
    }

    set results [dict create]
    dict for {name size} $::candidates {
        dict set results $name [measure $name [candidateSizes {*}$size]]
    }
    writeAccessReport $report $results
    puts "report written to $report"
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {accessMain $argv} message]} {
        puts stderr "access_size: $message"
        exit 1
    }
}
