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
    tt       {high  20.5  low   9.0}
    tt_cold  {high  21.5  low  10.5}
    tt_hot   {high  20.5  low   8.5}
    ss_cold  {high  30.5  low  21.0}
    ss_hot   {high  26.0  low  15.0}
    ff_cold  {high  16.5  low   6.5}
    ff_hot   {high  17.0  low   7.0}
    sf_cold  {high  24.5  low  15.0}
    sf_hot   {high  20.0  low   8.5}
    fs_cold  {high  24.0  low  12.5}
    fs_hot   {high  24.0  low  11.5}
    tt_0v8   {high  50.0  low  20.0}
}
