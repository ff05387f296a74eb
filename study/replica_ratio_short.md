# Replica cut 30% short: mismatch samples

Written by `tclsh study/replica_ratio.tcl -short 50 -corners {fs_hot}`: r = 11
instead of 16, seeds 1 to 50, each a read and a write, one bit on
schematics with the extracted cells.

| Corner | Least split (mV) | Mean | Sigma | Failed runs |
|---|---|---|---|---|
| fs_hot | 83.0 | 115.5 | 13.5 | 0 |
