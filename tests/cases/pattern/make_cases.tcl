# ----------------------------------------------------------------------------
# make_cases.tcl   writes the level logs of the pattern tests
# ----------------------------------------------------------------------------
#
#   tclsh tests/cases/pattern/make_cases.tcl

set folder [file dirname [file normalize [info script]]]

# Words worked out by hand from the bench's access list: Q at the end of
# each access, then the first and last rows at the end
set q      {10 5 5 10 10 10 5 10 5 5 10 10 5 5 5 10 4}
set memory {0 5  1 10  2 10  3 5  60 10  61 5  62 5  63 4}

# Levels of a right run at tt, the short access starting at 237 ns
set nominal {}
set k 0
foreach word $q {
    for {set b 0} {$b < 4} {incr b} {
        dict set nominal q${b}_access$k [expr {($word >> $b) & 1 ? 0.99 : 0.002}]
    }
    incr k
}
foreach {address word} $memory {
    set row [expr {$address >> 2}]
    set position [expr {$address & 3}]
    for {set b 0} {$b < 4} {incr b} {
        set cell r${row}c[expr {4 * $b + $position}]
        set bit [expr {($word >> $b) & 1}]
        dict set nominal ${cell}_q [expr {$bit ? 0.999 : 0.001}]
        dict set nominal ${cell}_qb [expr {$bit ? 0.001 : 0.999}]
    }
}
# Every cell before the first access: rows 0 and 15 from the preload, the
# rows between them the complement of row 0
set preload {0 10  1 5  2 5  3 5  60 5  61 10  62 10  63 11}
for {set r 0} {$r < 16} {incr r} {
    for {set c 0} {$c < 16} {incr c} {
        set row [expr {$r == 15 ? 15 : 0}]
        set word [dict get $preload [expr {4 * $row + $c % 4}]]
        set bit [expr {($word >> ($c / 4)) & 1}]
        if {$r != 0 && $r != 15} {
            set bit [expr {1 - $bit}]
        }
        dict set nominal start_r${r}c${c}_q [expr {$bit ? 0.999 : 0.001}]
        dict set nominal start_r${r}c${c}_qb [expr {$bit ? 0.001 : 0.999}]
    }
}
dict set nominal short_acc 238.2e-9
dict set nominal short_se  243.5e-9

# Name, levels changed from the nominal, lines added, lines dropped
set cases {
    good            {}                                      {}                        {}
    q_one_0v799     {q1_access15 0.799}                     {}                        {}
    q_one_0v801     {q1_access15 0.801}                     {}                        {}
    q_zero_0v201    {q0_access16 0.201}                     {}                        {}
    q_zero_0v199    {q0_access16 0.199}                     {}                        {}
    cell_0v799      {r15c3_qb 0.799}                        {}                        {}
    cell_0v801      {r15c3_qb 0.801}                        {}                        {}
    q_one_0v639     {q1_access15 0.639}                     {}                        {}
    q_one_0v641     {q1_access15 0.641}                     {}                        {}
    undecided       {q2_access8 0.5}                        {}                        {}
    write_changes_q {q0_access9 0.002 q1_access9 0.99 q2_access9 0.002 q3_access9 0.99} {} {}
    cell_flipped    {r0c0_q 0.001 r0c0_qb 0.999}            {}                        {}
    preload_flipped {start_r7c3_q 0.999 start_r7c3_qb 0.001} {}                       {}
    se_early        {short_se 241.19e-9}                     {}                        {}
    se_late         {short_se 241.21e-9}                     {}                        {}
    acc_late        {short_acc 241.11e-9}                    {}                        {}
    acc_early       {short_acc 241.09e-9}                    {}                        {}
    missing         {}                                      {}                        {r0c0_q}
    garbled         {q1_access3 0.9x}                       {}                        {}
    twice           {}                                      {{level q1_access3 0.98}} {}
    unknown         {}                                      {{level q9_access3 1}}    {}
    short_line      {q3_access0 {}}                         {}                        {}
}

foreach {name changed added dropped} $cases {
    set levels [dict merge $nominal $changed]
    set channel [open [file join $folder $name.txt] w]
    puts $channel "* written by tests/cases/pattern/make_cases.tcl"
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
