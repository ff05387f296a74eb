# ----------------------------------------------------------------------------
# access_size.test   figures of the access size study
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases access_size]
set argv0 [file join $root tests access_size.test]
source [file join $root study access_size.tcl]
source [file join $root layout lib params.tcl]

proc message {script} {
    if {[catch {uplevel 1 $script} text]} {
        return [lindex [split $text \n] 0]
    }
    return "passed: $text"
}

# ----------------------------------------------------------------------------
# Read SNM and write trip from the benches' output
# ----------------------------------------------------------------------------

test access-margins-read {every corner and supply is read from the benches' output} -body {
    set margins [marginFigures [slurp [file join $cases margins.txt]] $marginCorners]
    list [dict get $margins snm sf_cold 1.0] [dict get $margins snm sf_cold 0.8] \
        [dict get $margins write fs_hot 1.0] [dict get $margins write fs_hot 0.8]
} -result {183.3 91 230.6 165.5}

test access-margins-worst {the least read SNM and write trip over the corners} -body {
    set margins [marginFigures [slurp [file join $cases margins.txt]] $marginCorners]
    list [worstMargin $margins snm 1.0] [worstMargin $margins write 1.0] \
        [worstMargin $margins snm 0.8] [worstMargin $margins write 0.8]
} -result {{183.3 sf_cold} {230.6 fs_hot} {91 sf_cold} {165.5 fs_hot}}

test access-worst-first {the least is found where it comes first} -body {
    worstMargin {snm {tt {1.0 150.0} sf_cold {1.0 150.5}}} snm 1.0
} -result {150.0 tt}

test access-worst-last {the least is found where it comes last} -body {
    worstMargin {snm {tt {1.0 150.5} sf_cold {1.0 150.0}}} snm 1.0
} -result {150.0 sf_cold}

test access-margins-missing {a corner without a figure fails} -body {
    message {marginFigures [slurp [file join $cases margins_missing.txt]] $marginCorners}
} -result {no write figure at fs_hot and 0.8 V}

test access-margins-garbled {a figure that is not a number fails} -body {
    message {marginFigures [slurp [file join $cases margins_garbled.txt]] $marginCorners}
} -result {no read_snm_mv in 'snm sf_cold: read_snm_mv=18.3.3, hold_snm_mv=303.5'}

test access-margins-empty {output with no figures fails} -body {
    message {marginFigures "" $marginCorners}
} -result {no snm figure at tt and 1.0 V}

# ----------------------------------------------------------------------------
# Wordline rise from the wordline bench's output
# ----------------------------------------------------------------------------

test access-rise-read {the rise at tt is read} -body {
    wordlineRise [slurp [file join $cases wordline.txt]]
} -result 1.0139

test access-rise-missing {output without tt fails} -body {
    message {wordlineRise [slurp [file join $cases wordline_missing.txt]]}
} -result {no rise_ns at tt in the wordline bench's output}

test access-rise-garbled {a rise that is not a number fails} -body {
    message {wordlineRise [slurp [file join $cases wordline_garbled.txt]]}
} -result {no rise_ns at tt in the wordline bench's output}

# ----------------------------------------------------------------------------
# Candidate sizes and the copy's files
# ----------------------------------------------------------------------------

test access-sizes-greatest {the greatest access width of the generator is accepted} -body {
    dict get [candidateSizes 0.84 0.90 1.28] XPG2
} -result {w 0.84 l 0.90}

test access-sizes-past-greatest {an access width one grid step past the range is refused} -body {
    message {candidateSizes 0.845 0.90 1.28}
} -result {bitcell: XPG1 w 0.845 is over the greatest 0.84 of XPG}

test access-params-round-trip {the written parameter file reads back as the sizes} -body {
    set sizes [candidateSizes 0.63 0.675 0.96]
    set path [file join $root build tests access_size params.tcl]
    file mkdir [file dirname $path]
    spit $path [paramsText $sizes]
    set read [params::read $path bitcell_sizes]
    lmap device {XPD1 XPD2 XPG1 XPG2 XPU1 XPU2} {
        expr {[dict get $read $device w] == [dict get $sizes $device w]
              && [dict get $read $device l] == [dict get $sizes $device l]}
    }
} -result {1 1 1 1 1 1}

test access-schematic-resized {every device of a bitcell sheet takes the new sizes} -body {
    set sizes [candidateSizes 0.84 0.45 1.28]
    set text [resizeSchematic [slurp [file join $root schematic bitcell.sch]] $sizes bitcell.sch]
    list [regexp {name=XPG2 W=0.84 L=0.45 } $text] [regexp {name=XPD1 W=1.28 L=0.15 } $text] \
        [regexp {name=XPU1 W=0.42 L=0.50 } $text]
} -result {1 1 1}

test access-schematic-missing {a sheet without one of the devices fails} -body {
    set text [string map {name=XPU2 name=XPX2} [slurp [file join $root schematic bitcell.sch]]]
    message {resizeSchematic $text [candidateSizes 0.63 0.90 0.96] edited.sch}
} -result {no XPU2 with W and L in edited.sch}

cleanupTests
