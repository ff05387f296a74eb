# ----------------------------------------------------------------------------
# cycle_time.tcl   CLK high and low phases of each corner, in ns
# ----------------------------------------------------------------------------
# Written by study/replica_ratio.tcl from its nominal runs of one bit on
# schematics: high is the time from CLK rising until the precharge is back
# after a read or a write, low the time until the replica bitline is back
# at 0.9 VDD (at least 0.4 of high), each with a quarter more, rounded up
# to 0.5 ns. Read by the macro's command benches.

set cycle_time {
    tt       {high  17.5  low   7.0}
    tt_cold  {high  18.5  low   7.5}
    tt_hot   {high  17.0  low   7.0}
    ss_cold  {high  27.0  low  11.0}
    ss_hot   {high  22.0  low   9.0}
    ff_cold  {high  13.5  low   5.5}
    ff_hot   {high  14.0  low   5.5}
    sf_cold  {high  21.0  low   8.5}
    sf_hot   {high  16.0  low   6.5}
    fs_cold  {high  21.5  low   8.5}
    fs_hot   {high  21.0  low   8.5}
    tt_0v8   {high  44.0  low  18.0}
}
