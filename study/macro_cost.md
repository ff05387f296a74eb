# Cost of the macro benches

Written by `tclsh study/macro_cost.tcl`, which runs again, one at a time and on one
thread, the decks that the last sign-off run wrote, with ngspice's resource figures
(rusage all) and the peak resident memory of /usr/bin/time. Set-up is the whole
elapsed time less the analysis.
It was run in two parts, on the decks of two sign-off runs of the same read and leakage
benches: `-only "read leakage"` on the first and `-only pattern` on the second.

| Run | Set-up (s) | Analysis (s) | Total (s) | Time points | Peak memory (MB) |
|---|---|---|---|---|---|
| read, nominal, tt | 6.2 | 58.8 | 65.1 | 636 | 2323 |
| read, nominal, ss_cold | 5.9 | 68.0 | 73.9 | 1076 | 2324 |
| read, mismatch sample 1, tt | 6.3 | 17.1 | 23.4 | 190 | 2323 |
| read, mismatch sample 1, fs_hot | 5.9 | 19.7 | 25.5 | 217 | 2323 |
| pattern, tt | 5.5 | 199.2 | 204.7 | 2492 | 2333 |
| pattern, ss_cold | 5.7 | 312.4 | 318.1 | 3973 | 2339 |
| pattern, tt_0v8 | 5.3 | 290.6 | 296.0 | 5230 | 2344 |
| leakage, tt | 5.8 | 9.1 | 15.0 | 214 | 2330 |
