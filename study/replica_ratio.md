# Replica ratio of the read path: hand analysis and runs on schematics

Written by `tclsh study/replica_ratio.tcl -samples 50`.
One bit of the macro: the control block, replica column, dummy rows and write replica
as schematics; the column slice, row periphery, bitcell and its variants as extracted
cells (bench/lib/readpath.tcl). h = 16, r = 16, n = 2; the replica cut 30% short has
r = 11.

## Inputs of the hand analysis, measured on small decks

| Corner | I_cell (uA) | I_replica (uA) | V_trip (mV) | C_bl (fF) | C_rbl (fF) | Slope I_cell / C_bl (mV/ps) |
|---|---|---|---|---|---|---|
| tt | 10.68 | 10.68 | 585 | 57.0 | 103.7 | 0.187 |
| tt_cold | 10.61 | 10.61 | 570 | 56.7 | 104.5 | 0.187 |
| tt_hot | 10.62 | 10.62 | 600 | 57.6 | 106.1 | 0.184 |
| ss_cold | 7.51 | 7.51 | 564 | 57.6 | 104.3 | 0.130 |
| ss_hot | 7.99 | 7.99 | 608 | 59.0 | 103.7 | 0.135 |
| ff_cold | 14.49 | 14.49 | 569 | 55.5 | 104.8 | 0.261 |
| ff_hot | 13.75 | 13.74 | 579 | 54.3 | 108.9 | 0.253 |
| sf_cold | 15.41 | 15.41 | 456 | 55.2 | 105.3 | 0.279 |
| sf_hot | 13.85 | 13.85 | 499 | 56.7 | 103.4 | 0.244 |
| fs_cold | 6.27 | 6.27 | 684 | 57.9 | 104.0 | 0.108 |
| fs_hot | 7.64 | 7.64 | 698 | 53.7 | 110.9 | 0.142 |
| tt_0v8 | 2.11 | 2.11 | 507 | 57.3 | 91.9 | 0.037 |

Read currents under mismatch (`spreadDeck`): 100 extracted cells and 200 replica
cells at one operating point, seed 1. Cell against replica is the sigma of one cell's
current over the mean of its own n replica cells, the term of Section 5.2 of the plan.

| Corner | I_cell mean (uA) | Sigma | Least (uA) | I_replica sigma | Cell against replica, n = 2 |
|---|---|---|---|---|---|
| tt | 10.62 | 9.1% | 8.72 | 9.0% | 11.2% |
| tt_cold | 10.49 | 11.4% | 7.91 | 11.1% | 13.9% |
| tt_hot | 10.58 | 7.5% | 9.06 | 7.4% | 9.3% |
| ss_cold | 7.41 | 13.3% | 5.13 | 12.9% | 16.3% |
| ss_hot | 7.96 | 8.2% | 6.70 | 8.2% | 10.2% |
| ff_cold | 14.38 | 9.8% | 11.54 | 9.7% | 12.1% |
| ff_hot | 13.70 | 6.9% | 11.88 | 6.9% | 8.6% |
| sf_cold | 15.34 | 8.4% | 12.89 | 8.3% | 10.5% |
| sf_hot | 13.82 | 6.3% | 12.23 | 6.2% | 7.9% |
| fs_cold | 6.10 | 19.6% | 2.81 | 19.1% | 24.8% |
| fs_hot | 7.59 | 9.6% | 6.12 | 9.5% | 11.8% |
| tt_0v8 | 2.06 | 25.3% | 0.81 | 25.0% | 32.6% |

Standby current of the control block at tt, with CE and CLK low: 25.52 nA (mean over the last 50 ns of 200 ns).

## Split at SE: hand value and simulation

The hand value with t_res = 0 is the first term of the formula of Section 2.2. t_res is
then taken from the run as (t_SE - t_WL) - C_rbl (VDD - V_trip) / (n I_replica), and the
hand value with it is I_cell (t_SE - t_WL) / C_bl, the split of a linear discharge from
the wordline's 0.5 VDD crossing to SE's.

| Corner | Hand, t_res = 0 (mV) | t_SE - t_WL (ns) | t_res (ns) | Hand with t_res (mV) | Simulated (mV) | 30% short (mV) | Second read (mV) |
|---|---|---|---|---|---|---|---|
| tt | 377 | 2.54 | 0.53 | 475 | 371 | 341 | 367 |
| tt_cold | 397 | 3.54 | 1.42 | 662 | 551 | 497 | 543 |
| tt_hot | 369 | 2.12 | 0.12 | 390 | 287 | 264 | 255 |
| ss_cold | 395 | 5.49 | 2.46 | 716 | 642 | 568 | 634 |
| ss_hot | 345 | 2.63 | 0.08 | 356 | 271 | 247 | 243 |
| ff_cold | 407 | 2.40 | 0.84 | 627 | 497 | 458 | 488 |
| ff_hot | 423 | 1.99 | 0.32 | 503 | 323 | 301 | 294 |
| sf_cold | 519 | 5.00 | 3.15 | 1398 | 803 | 801 | 603 |
| sf_hot | 457 | 2.35 | 0.48 | 574 | 465 | 432 | 424 |
| fs_cold | 284 | 2.95 | 0.33 | 320 | 241 | 217 | 238 |
| fs_hot | 312 | 3.73 | 1.53 | 530 | 243 | 229 | 230 |
| tt_0v8 | 235 | 8.16 | 1.79 | 300 | 224 | 200 | 219 |

## Timing of the nominal runs (ns from CLK rising)

WE latch is the time from WE's change, 0.1 ns after CLK fell, to the latched WEL at 0.5 VDD.
In these runs CLK falls before the read's precharge is back, so the figure includes the
wait for ACC to fall, and the low phase of the cycle table that it sets is longer than
the latch alone needs. In the mismatch runs, at the cycle time found, the precharge is
back while CLK is high, and the figure is the latch's own.

| Corner | RWL | Detector | Wordline | Wordline copy | SE | Q | Precharge back | Write: wordline up | flip | wordline down | pulse - flip | WE latch |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.71 | 6.37 | 4.71 | 4.69 | 7.25 | 11.18 | 14.12 | 3.93 | 6.62 | 11.46 | 4.84 | 4.70 |
| tt_cold | 1.73 | 7.53 | 4.88 | 4.94 | 8.42 | 12.72 | 15.31 | 3.94 | 7.01 | 12.02 | 5.01 | 6.20 |
| tt_hot | 1.73 | 5.97 | 4.74 | 4.70 | 6.85 | 10.52 | 13.88 | 4.08 | 6.46 | 11.23 | 4.76 | 4.11 |
| ss_cold | 2.47 | 11.33 | 7.15 | 7.22 | 12.64 | 18.92 | 22.57 | 5.63 | 10.18 | 16.52 | 6.34 | 14.73 |
| ss_hot | 2.23 | 7.71 | 6.20 | 6.11 | 8.83 | 13.44 | 17.71 | 5.21 | 8.24 | 14.68 | 6.44 | 8.73 |
| ff_cold | 1.30 | 5.28 | 3.55 | 3.60 | 5.95 | 9.11 | 11.25 | 2.96 | 5.15 | 8.80 | 3.65 | 1.87 |
| ff_hot | 1.39 | 5.09 | 3.81 | 3.80 | 5.79 | 8.81 | 11.55 | 3.29 | 5.26 | 8.89 | 3.62 | 1.85 |
| sf_cold | 2.12 | 8.91 | 5.05 | 5.83 | 10.06 | 15.08 | 17.73 | 4.58 | 7.76 | 13.17 | 5.41 | 9.59 |
| sf_hot | 1.73 | 5.87 | 4.35 | 4.39 | 6.70 | 10.24 | 13.27 | 3.84 | 5.99 | 10.49 | 4.50 | 3.77 |
| fs_cold | 1.92 | 7.98 | 6.02 | 5.92 | 8.97 | 13.83 | 17.44 | 4.64 | 8.61 | 14.76 | 6.14 | 8.10 |
| fs_hot | 2.11 | 8.79 | 6.07 | 5.92 | 9.79 | 13.99 | 18.23 | 5.18 | 8.20 | 13.60 | 5.39 | 8.49 |
| tt_0v8 | 3.82 | 19.60 | 13.42 | 13.22 | 21.58 | 33.32 | 36.97 | 9.19 | 19.66 | 31.53 | 11.86 | 12.84 |

Levels at the end of each access (V): the read of 1 leaves Q, the write leaves the cell, the
read of 0 leaves Q.

| Corner | Q after read of 1 | Cell after write of 0 | Q after read of 0 |
|---|---|---|---|
| tt | 1.000 | 0.000 | 0.000 |
| tt_cold | 1.000 | 0.000 | 0.000 |
| tt_hot | 1.000 | 0.000 | 0.000 |
| ss_cold | 1.000 | 0.000 | 0.000 |
| ss_hot | 1.000 | 0.000 | 0.000 |
| ff_cold | 1.000 | 0.000 | 0.000 |
| ff_hot | 1.000 | 0.000 | 0.001 |
| sf_cold | 1.000 | 0.000 | -0.000 |
| sf_hot | 1.000 | 0.000 | 0.000 |
| fs_cold | 1.000 | 0.000 | 0.000 |
| fs_hot | 1.000 | 0.000 | 0.002 |
| tt_0v8 | 0.800 | 0.000 | 0.000 |

## Cycle time (ns), written to bench/lib/cycle_time.tcl

| Corner | CLK high | CLK low |
|---|---|---|
| tt | 18.0 | 7.5 |
| tt_cold | 19.5 | 8.0 |
| tt_hot | 17.5 | 7.0 |
| ss_cold | 28.5 | 19.0 |
| ss_hot | 22.5 | 11.5 |
| ff_cold | 14.5 | 6.0 |
| ff_hot | 14.5 | 6.0 |
| sf_cold | 22.5 | 12.5 |
| sf_hot | 17.0 | 7.0 |
| fs_cold | 22.0 | 10.5 |
| fs_hot | 23.0 | 11.0 |
| tt_0v8 | 46.5 | 18.5 |

## Mismatch, 50 samples a corner (seeds 1 to 50), each a read and a write

SE before the wordline counts samples with t_SE < t_WL. Pulse - flip is the time from the
cell's flip (Q at 0.5 VDD) to the wordline's fall at 0.5 VDD; written counts samples whose
cell holds the new data at the end of the access. The figures are over the samples whose run
completed; a failed run (listed below) is a miss, and a sample not run was left out when
the run was stopped.

| Corner | Least split (mV) | Least of first 10 | Mean | Sigma | SE before WL | t_SE - t_WL mean, sigma (ns) | Least pulse - flip (ns) | Latest WE latch (ns) | Written | Runs failed | Not run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 213.6 | 294.9 | 355.7 | 64.7 | 0 | 2.56, 0.257 | 4.22 | 2.61 | 50 of 50 | 0 | 0 |
| tt_cold | 395.4 | 395.4 | 538.4 | 108.3 | 0 | 3.60, 0.357 | 4.18 | 2.86 | 26 of 26 | 0 | 24 |
| tt_hot | 203.4 | 228.5 | 287.3 | 44.0 | 0 | 2.14, 0.204 | 4.19 | 2.42 | 50 of 50 | 0 | 0 |
| ss_cold | not run | | | | | | | | | 0 | 50 |
| ss_hot | 170.7 | 228.0 | 275.4 | 47.3 | 0 | 2.66, 0.282 | 5.62 | 2.99 | 50 of 50 | 0 | 0 |
| ff_cold | 321.9 | 426.0 | 512.6 | 97.8 | 0 | 2.43, 0.249 | 3.14 | 2.11 | 50 of 50 | 0 | 0 |
| ff_hot | 226.2 | 279.2 | 324.5 | 45.8 | 0 | 2.00, 0.182 | 3.19 | 2.03 | 50 of 50 | 0 | 0 |
| sf_cold | 767.9 | 779.5 | 808.4 | 26.7 | 0 | 5.05, 0.552 | 4.75 | 3.95 | 50 of 50 | 0 | 0 |
| sf_hot | 346.1 | 405.9 | 467.6 | 61.1 | 0 | 2.35, 0.169 | 4.13 | 2.64 | 50 of 50 | 0 | 0 |
| fs_cold | 122.8 | 174.5 | 272.2 | 90.7 | 0 | 3.21, 0.691 | 4.50 | 5.70 | 50 of 50 | 0 | 0 |
| fs_hot | 162.9 | 189.7 | 256.3 | 54.5 | 0 | 3.92, 0.673 | 4.42 | 2.52 | 50 of 50 | 0 | 0 |
| tt_0v8 | not run | | | | | | | | | 0 | 50 |

Corner of least split at 1.0 V among those run: fs_cold, 122.8 mV
(first ten samples: 174.5 mV).

## Budget of Section 5.2 of the plan, measured

Slope, DC trip and cell against replica come from the small decks above, t_res from the
nominal run, and the spread of t_SE - t_WL and of the split from the mismatch runs. The
spread of t_SE - t_WL holds the replica's own discharge as well as the copy's residual.

| Corner | Slope (mV/ps) | VDD - V_trip (mV) | Cell against replica | t_res nominal (ns) | t_SE - t_WL sigma (ns) | Split sigma / mean |
|---|---|---|---|---|---|---|
| tt | 0.187 | 415 | 11.2% | 0.53 | 0.257 | 18.2% |
| tt_cold | 0.187 | 430 | 13.9% | 1.42 | 0.357 | 20.1% |
| tt_hot | 0.184 | 400 | 9.3% | 0.12 | 0.204 | 15.3% |
| ss_cold | 0.130 | 436 | 16.3% | 2.46 | not run | not run |
| ss_hot | 0.135 | 392 | 10.2% | 0.08 | 0.282 | 17.2% |
| ff_cold | 0.261 | 431 | 12.1% | 0.84 | 0.249 | 19.1% |
| ff_hot | 0.253 | 421 | 8.6% | 0.32 | 0.182 | 14.1% |
| sf_cold | 0.279 | 544 | 10.5% | 3.15 | 0.552 | 3.3% |
| sf_hot | 0.244 | 501 | 7.9% | 0.48 | 0.169 | 13.1% |
| fs_cold | 0.108 | 316 | 24.8% | 0.33 | 0.691 | 33.3% |
| fs_hot | 0.142 | 302 | 11.8% | 1.53 | 0.673 | 21.3% |
| tt_0v8 | 0.037 | 293 | 32.6% | 1.79 | not run | not run |

Samples whose run failed or was not run, each counted as a miss:

- tt_cold: 24 samples not run
- ss_cold: 50 samples not run
- tt_0v8: 50 samples not run
