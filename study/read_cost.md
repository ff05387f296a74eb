# Cost of one mismatch read sample

Written by `tclsh study/read_cost.tcl -corner tt -sample 1`. One read of a stored 1
on the bench of one bit (study/replica_ratio.tcl), seed 1, from t = 0 to
10.64 ns, 0.5 ns after the amplifier's output crossed 0.5 VDD in the
nominal run. Set-up is the wall time less ngspice's analysis time; memory is the peak
resident size. One ngspice at a time, one thread.

| Step (ps) | Split (mV) | Set-up (s) | Analysis (s) | Wall (s) | Peak memory (MB) |
|---|---|---|---|---|---|
| 50 | 233.20 | 8.4 | 14.6 | 23.0 | 1276 |
| 100 | 225.68 | 4.0 | 12.4 | 16.4 | 1275 |
| 200 | 222.32 | 4.0 | 10.7 | 14.7 | 1275 |
| 400 | 223.13 | 3.7 | 11.1 | 14.8 | 1276 |

Coarsest step whose split is within 1 mV of the 50 ps run: 50 ps.
