# Replica cut 30% short: mismatch samples

Written by `tclsh study/replica_ratio.tcl -short 10 -corners {fs_cold fs_hot}`: r = 11
instead of 16, seeds 1 to 10, each a read and a write, one bit on
schematics with the extracted cells.

| Corner | Least split (mV) | Mean | Sigma | Failed runs |
|---|---|---|---|---|
| fs_cold | 116.2 | 182.2 | 42.8 | 4 |
| fs_hot | 110.5 | 158.3 | 42.1 | 0 |
