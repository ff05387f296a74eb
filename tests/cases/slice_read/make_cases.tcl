# ----------------------------------------------------------------------------
# make_cases.tcl   writes the level logs of the slice read tests
# ----------------------------------------------------------------------------
#
#   tclsh tests/cases/slice_read/make_cases.tcl

set folder [file dirname [file normalize [info script]]]

set nominal {
    q_one         0.99
    q_held        1.0
    cell_written  0.001
    q_zero        0.002
    dl_one        1.03
    dlb_one       0.80
    dl_zero       0.85
    dlb_zero      1.03
    reset_ns      2.5
}

# Name, levels changed from the nominal, lines added, lines dropped
set cases {
    good          {}                                          {}                       {}
    good_swapped  {dlb_one 0.85 dl_zero 0.80}                 {}                       {}
    q_one_0v799   {q_one 0.799}                               {}                       {}
    q_one_0v801   {q_one 0.801}                               {}                       {}
    q_one_0v639   {q_one 0.639}                               {}                       {}
    q_one_0v641   {q_one 0.641}                               {}                       {}
    cell_0v201    {cell_written 0.201}                        {}                       {}
    cell_0v199    {cell_written 0.199}                        {}                       {}
    undecided     {q_zero 0.5}                                {}                       {}
    all_wrong     {q_one 0.0 q_held 0.0 cell_written 1.0 q_zero 1.0} {}                {}
    wrong_sign    {dl_zero 1.05}                              {}                       {}
    missing       {}                                          {}                       {reset_ns}
    garbled       {q_one 0.9x}                                {}                       {}
    twice         {}                                          {{level q_one 0.98}}     {}
    unknown       {}                                          {{level q_other 1}}      {}
    short_line    {dl_one {}}                                 {}                       {}
}

foreach {name changed added dropped} $cases {
    set levels [dict merge $nominal $changed]
    set channel [open [file join $folder $name.txt] w]
    puts $channel "* written by tests/cases/slice_read/make_cases.tcl"
    dict for {level value} $levels {
        if {$level ni $dropped} {
            puts $channel [string trimright "level $level $value"]
        }
    }
    foreach line $added {
        puts $channel $line
    }
    close $channel
}
