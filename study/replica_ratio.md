# Replica ratio of the read path: hand analysis and runs on schematics

Written by `tclsh study/replica_ratio.tcl -samples 50`.
One bit of the macro: the control block, replica column, dummy rows and write replica
as schematics; the column slice, row periphery, bitcell and its variants as extracted
cells (bench/lib/readpath.tcl). h = 16, r = 16, n = 1; the replica cut 30% short has
r = 11.

## Inputs of the hand analysis, measured on small decks

| Corner | I_cell (uA) | I_replica (uA) | V_trip (mV) | C_bl (fF) | C_rbl (fF) | Slope I_cell / C_bl (mV/ps) |
|---|---|---|---|---|---|---|
| tt | 10.68 | 10.68 | 626 | 57.0 | 41.1 | 0.187 |
| tt_cold | 10.61 | 10.61 | 599 | 56.7 | 41.0 | 0.187 |
| tt_hot | 10.62 | 10.62 | 665 | 57.6 | 44.5 | 0.184 |
| ss_cold | 7.51 | 7.51 | 589 | 57.6 | 41.5 | 0.130 |
| ss_hot | 7.99 | 7.99 | 662 | 59.0 | 42.7 | 0.135 |
| ff_cold | 14.49 | 14.49 | 603 | 55.5 | 40.6 | 0.261 |
| ff_hot | 13.75 | 13.74 | 659 | 54.3 | 46.7 | 0.253 |
| sf_cold | 15.41 | 15.41 | 483 | 55.2 | 40.9 | 0.279 |
| sf_hot | 13.85 | 13.85 | 557 | 56.7 | 41.0 | 0.244 |
| fs_cold | 6.27 | 6.27 | 715 | 57.9 | 41.6 | 0.108 |
| fs_hot | 7.64 | 7.64 | 771 | 53.7 | 51.5 | 0.142 |
| tt_0v8 | 2.11 | 2.11 | 542 | 57.3 | 39.1 | 0.037 |

Standby current of the control block at tt, with CE and CLK low: 23.59 nA (mean over the last 50 ns of 200 ns).

## Split at SE: hand value and simulation

The hand value with t_res = 0 is the first term of the formula of Section 2.2. t_res is
then taken from the run as (t_SE - t_WL) - C_rbl (VDD - V_trip) / (n I_replica), and the
hand value with it is I_cell (t_SE - t_WL) / C_bl, the split of a linear discharge from
the wordline's 0.5 VDD crossing to SE's.

| Corner | Hand, t_res = 0 (mV) | t_SE - t_WL (ns) | t_res (ns) | Hand with t_res (mV) | Simulated (mV) | 30% short (mV) | Second read (mV) |
|---|---|---|---|---|---|---|---|
| tt | 269 | 2.10 | 0.66 | 393 | 286 | 235 | 287 |
| tt_cold | 290 | 2.98 | 1.43 | 557 | 419 | 334 | 421 |
| tt_hot | 259 | 1.72 | 0.32 | 318 | 220 | 185 | 221 |
| ss_cold | 296 | 4.82 | 2.55 | 629 | 514 | 387 | 516 |
| ss_hot | 245 | 2.20 | 0.39 | 298 | 214 | 176 | 219 |
| ff_cold | 290 | 1.95 | 0.84 | 509 | 367 | 305 | 368 |
| ff_hot | 294 | 1.57 | 0.41 | 397 | 243 | 208 | 241 |
| sf_cold | 383 | 3.82 | 2.44 | 1066 | 799 | 752 | 385 |
| sf_hot | 320 | 1.95 | 0.64 | 477 | 359 | 305 | 363 |
| fs_cold | 205 | 2.54 | 0.65 | 275 | 198 | 155 | 199 |
| fs_hot | 220 | 2.56 | 1.01 | 364 | 172 | 146 | 174 |
| tt_0v8 | 176 | 7.37 | 2.59 | 271 | 196 | 153 | 195 |

## Timing of the nominal runs (ns from CLK rising)

| Corner | RWL | Detector | Wordline | Wordline copy | SE | Q | Precharge back | Write: wordline up | flip | wordline down | pulse - flip |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.75 | 5.56 | 4.51 | 4.47 | 6.61 | 10.58 | 13.52 | 4.03 | 6.72 | 11.47 | 4.75 |
| tt_cold | 1.79 | 6.56 | 4.64 | 4.66 | 7.62 | 11.94 | 14.54 | 4.06 | 7.12 | 12.03 | 4.91 |
| tt_hot | 1.76 | 5.14 | 4.53 | 4.46 | 6.25 | 9.97 | 13.32 | 4.18 | 6.56 | 11.22 | 4.66 |
| ss_cold | 2.53 | 10.04 | 6.75 | 6.78 | 11.58 | 17.88 | 21.52 | 5.78 | 10.33 | 16.54 | 6.21 |
| ss_hot | 2.25 | 6.71 | 5.92 | 5.80 | 8.13 | 12.8 | 17.03 | 5.31 | 8.33 | 14.68 | 6.34 |
| ff_cold | 1.35 | 4.55 | 3.40 | 3.43 | 5.35 | 8.52 | 10.67 | 3.06 | 5.25 | 8.82 | 3.57 |
| ff_hot | 1.41 | 4.31 | 3.63 | 3.59 | 5.20 | 8.26 | 10.99 | 3.38 | 5.35 | 8.89 | 3.54 |
| sf_cold | 2.23 | 7.54 | 5.01 | 5.55 | 8.82 | 13.84 | 16.46 | 4.79 | 7.98 | 13.28 | 5.30 |
| sf_hot | 1.77 | 5.16 | 4.24 | 4.23 | 6.20 | 9.75 | 12.76 | 3.98 | 6.12 | 10.54 | 4.42 |
| fs_cold | 1.91 | 6.89 | 5.60 | 5.48 | 8.14 | 13.07 | 16.68 | 4.66 | 8.64 | 14.65 | 6.01 |
| fs_hot | 2.13 | 6.97 | 5.70 | 5.53 | 8.26 | 12.58 | 16.78 | 5.25 | 8.27 | 13.50 | 5.23 |
| tt_0v8 | 3.78 | 17.02 | 12.19 | 11.95 | 19.56 | 31.41 | 35.09 | 9.25 | 19.72 | 31.36 | 11.63 |

Levels at the end of each access (V): the read of 1 leaves Q, the write leaves the cell, the
read of 0 leaves Q.

| Corner | Q after read of 1 | Cell after write of 0 | Q after read of 0 |
|---|---|---|---|
| tt | 1.000 | -0.000 | 0.000 |
| tt_cold | 1.000 | 0.000 | 0.000 |
| tt_hot | 1.000 | 0.000 | 0.000 |
| ss_cold | 1.000 | 0.000 | -0.000 |
| ss_hot | 1.000 | 0.000 | 0.000 |
| ff_cold | 1.000 | 0.000 | 0.000 |
| ff_hot | 1.000 | 0.000 | 0.001 |
| sf_cold | 1.000 | 0.000 | 0.000 |
| sf_hot | 1.000 | 0.000 | 0.000 |
| fs_cold | 1.000 | 0.000 | 0.000 |
| fs_hot | 1.000 | 0.000 | 0.002 |
| tt_0v8 | 0.800 | 0.000 | 0.000 |

## Cycle time (ns), written to bench/lib/cycle_time.tcl

| Corner | CLK high | CLK low |
|---|---|---|
| tt | 17.5 | 7.0 |
| tt_cold | 18.5 | 7.5 |
| tt_hot | 17.0 | 7.0 |
| ss_cold | 27.0 | 11.0 |
| ss_hot | 22.0 | 9.0 |
| ff_cold | 13.5 | 5.5 |
| ff_hot | 14.0 | 5.5 |
| sf_cold | 21.0 | 8.5 |
| sf_hot | 16.0 | 6.5 |
| fs_cold | 21.5 | 8.5 |
| fs_hot | 21.0 | 8.5 |
| tt_0v8 | 44.0 | 18.0 |

## Mismatch, 50 samples a corner (seeds 1 to 50), each a read and a write

SE before the wordline counts samples with t_SE < t_WL. Pulse - flip is the time from the
cell's flip (Q at 0.5 VDD) to the wordline's fall at 0.5 VDD; written counts samples whose
cell holds the new data at the end of the access. The figures are over the samples whose run
completed; a failed run (listed below) is a miss, and a sample not run was left out when
the run was stopped.

| Corner | Least split (mV) | Least of first 10 | Mean | Sigma | SE before WL | t_SE - t_WL mean, sigma (ns) | Least pulse - flip (ns) | Written | Runs failed | Not run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 192.5 | 219.6 | 280.4 | 57.2 | 0 | 2.21, 0.234 | 4.29 | 50 of 50 | 0 | 0 |
| tt_cold | not run | | | | | | | | 0 | 50 |
| tt_hot | 140.1 | 162.6 | 212.3 | 35.7 | 0 | 1.74, 0.161 | 4.25 | 50 of 50 | 0 | 0 |
| ss_cold | not run | | | | | | | | 0 | 50 |
| ss_hot | 146.4 | 173.9 | 207.2 | 38.5 | 0 | 2.21, 0.232 | 5.78 | 50 of 50 | 0 | 0 |
| ff_cold | 274.1 | 289.1 | 371.5 | 73.5 | 0 | 2.01, 0.236 | 3.22 | 17 of 17 | 0 | 33 |
| ff_hot | 152.8 | 178.7 | 234.3 | 40.7 | 0 | 1.57, 0.162 | 3.22 | 50 of 50 | 0 | 0 |
| sf_cold | not run | | | | | | | | 0 | 50 |
| sf_hot | 257.5 | 269.9 | 348.8 | 53.7 | 0 | 1.98, 0.162 | 4.06 | 50 of 50 | 0 | 0 |
| fs_cold | 77.8 | 126.7 | 207.0 | 113.7 | 0 | 2.78, 0.962 | 5.04 | 40 of 40 | 10 | 0 |
| fs_hot | 101.1 | 121.5 | 176.1 | 52.8 | 0 | 2.72, 0.748 | 4.56 | 50 of 50 | 0 | 0 |
| tt_0v8 | not run | | | | | | | | 0 | 50 |

Corner of least split at 1.0 V among those run: fs_cold, 77.8 mV
(first ten samples: 126.7 mV).

Samples whose run failed or was not run, each counted as a miss:

- tt_cold: 50 samples not run
- ss_cold: 50 samples not run
- ff_cold: 33 samples not run
- sf_cold: 50 samples not run
- fs_cold sample 1: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 7: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 9: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 10: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 11: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 18: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 23: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 41: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 43: Error: measure  tflip_1  when(WHEN) : out of interval
- fs_cold sample 50: Error: measure  tflip_1  when(WHEN) : out of interval
- tt_0v8: 50 samples not run
