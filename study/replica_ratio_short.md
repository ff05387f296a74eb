# Replica cut 30% short: mismatch samples

Written by `tclsh study/replica_ratio.tcl -short 10 -corners {fs_cold}`: r = 11
instead of 16, seeds 1 to 10, each a read and a write, one bit on
schematics with the extracted cells.

| Corner | Least split (mV) | Mean | Sigma | Failed runs |
|---|---|---|---|---|
| fs_cold | 155.0 | 218.4 | 43.4 | 0 |
