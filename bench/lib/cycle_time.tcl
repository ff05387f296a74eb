# ----------------------------------------------------------------------------
# cycle_time.tcl   CLK high and low phases of each corner, in ns
# ----------------------------------------------------------------------------
# Written by study/replica_ratio.tcl from its nominal runs of one bit on
# schematics: high is the time from CLK rising until the precharge is back
# after a read or a write, low the time until the read's low bitline is
# back at 0.9 VDD and WE, changed 0.1 ns after CLK fell, has passed its
# latch (at least 0.4 of high), each with a quarter more, rounded up to
# 0.5 ns. Read by the macro's command benches.

set cycle_time {
    tt       {high  18.0  low   7.5}
    tt_cold  {high  19.5  low   8.0}
    tt_hot   {high  17.5  low   7.0}
    ss_cold  {high  28.5  low  19.0}
    ss_hot   {high  22.5  low  11.5}
    ff_cold  {high  14.5  low   6.0}
    ff_hot   {high  14.5  low   6.0}
    sf_cold  {high  22.5  low  12.5}
    sf_hot   {high  17.0  low   7.0}
    fs_cold  {high  22.0  low  10.5}
    fs_hot   {high  23.0  low  11.0}
    tt_0v8   {high  46.5  low  18.5}
}
