# Replica ratio of the read path: hand analysis and runs on schematics

Written by `tclsh study/replica_ratio.tcl -samples 50`.
One bit of the macro: the control block, replica column, dummy rows and write replica
as schematics; the column slice, row periphery, bitcell and its variants as extracted
cells (bench/lib/readpath.tcl). h = 16, r = 16, n = 1; the replica cut 30% short has
r = 11.

## Inputs of the hand analysis, measured on small decks

C_rbl holds the r cells, the precharge and the detector's input; C_rbl per row is the
step from four more load cells, and the fixed part is C_rbl less r rows. The leakage of
each line is the current that flows into it from the off devices with the line held at
VDD - 0.1 V (bitline) or VDD - 0.2 V (RBL), given as the slope it alone would cause.

| Corner | I_cell (uA) | I_replica (uA) | V_trip (mV) | C_bl (fF) | C_rbl (fF) | C_rbl per row (fF) | Fixed part (fF) | Slope I_cell / C_bl (mV/ns) | Bitline leakage / C_bl (mV/ns) | RBL leakage / C_rbl (mV/ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.42 | 10.42 | 555 | 67.7 | 31.7 | 1.39 | 9.5 | 154 | 0.0 | 0.0 |
| tt_cold | 10.70 | 10.70 | 539 | 67.1 | 31.6 | 1.38 | 9.4 | 159 | 0.0 | 0.0 |
| tt_hot | 10.14 | 10.14 | 569 | 68.9 | 33.6 | 1.40 | 11.3 | 147 | 0.9 | 0.5 |
| ss_cold | 8.37 | 8.37 | 520 | 67.7 | 32.3 | 1.43 | 9.4 | 124 | 0.0 | 0.0 |
| ss_hot | 8.33 | 8.33 | 563 | 70.3 | 33.2 | 1.44 | 10.1 | 119 | 0.1 | 0.1 |
| ff_cold | 13.43 | 13.42 | 555 | 65.8 | 30.8 | 1.33 | 9.5 | 204 | 0.0 | 0.0 |
| ff_hot | 12.17 | 12.17 | 570 | 66.9 | 34.3 | 1.35 | 12.8 | 182 | 5.1 | 2.4 |
| sf_cold | 13.70 | 13.70 | 443 | 64.0 | 30.7 | 1.31 | 9.8 | 214 | -0.0 | -0.0 |
| sf_hot | 12.13 | 12.13 | 487 | 67.1 | 31.0 | 1.32 | 9.9 | 181 | 0.0 | 0.0 |
| fs_cold | 7.87 | 7.87 | 634 | 68.6 | 32.6 | 1.45 | 9.3 | 115 | 0.0 | 0.0 |
| fs_hot | 8.25 | 8.25 | 647 | 68.8 | 37.3 | 1.47 | 13.8 | 120 | 11.6 | 5.3 |
| tt_0v8 | 2.45 | 2.45 | 479 | 67.3 | 31.5 | 1.41 | 8.9 | 36 | 0.0 | 0.0 |

Read currents under mismatch (`spreadDeck`): 100 extracted cells and 100 replica
cells at one operating point, seed 1. Cell against replica is the sigma of one cell's
current over the mean of its own n replica cells, the term of Section 5.2 of the plan.

| Corner | I_cell mean (uA) | Sigma | Least (uA) | I_replica sigma | Cell against replica, n = 1 |
|---|---|---|---|---|---|
| tt | 10.34 | 3.7% | 9.38 | 3.8% | 4.9% |
| tt_cold | 10.59 | 4.4% | 9.33 | 4.5% | 6.0% |
| tt_hot | 10.08 | 3.0% | 9.32 | 3.2% | 4.1% |
| ss_cold | 8.27 | 5.1% | 7.09 | 5.0% | 6.8% |
| ss_hot | 8.28 | 3.3% | 7.61 | 3.4% | 4.4% |
| ff_cold | 13.32 | 4.0% | 11.96 | 4.1% | 5.4% |
| ff_hot | 12.10 | 2.9% | 11.25 | 3.0% | 3.9% |
| sf_cold | 13.61 | 3.6% | 12.41 | 3.8% | 4.9% |
| sf_hot | 12.07 | 2.7% | 11.32 | 2.8% | 3.7% |
| fs_cold | 7.73 | 6.5% | 6.27 | 6.0% | 8.6% |
| fs_hot | 8.19 | 3.6% | 7.40 | 3.7% | 4.9% |
| tt_0v8 | 2.38 | 11.3% | 1.59 | 10.0% | 15.4% |

Standby current of the control block at tt, with CE and CLK low: 35.90 nA (mean over the last 50 ns of 200 ns).

## Split at SE: hand value and simulation

The hand value with t_res = 0 is the first term of the formula of Section 2.2. t_res is
then taken from the run as (t_SE - t_WL) - C_rbl (VDD - V_trip) / (n I_replica), and the
hand value with it is I_cell (t_SE - t_WL) / C_bl, the split of a linear discharge from
the wordline's 0.5 VDD crossing to SE's. The hand choice of r takes t_fix from the run
(the stages below) and the discharge at the hand rate; the run's t_rbl over the hand
discharge shows how far the replica's ramp lags that rate, chiefly by RWL's slow rise.

| Corner | Hand, t_res = 0 (mV) | t_SE - t_WL (ns) | t_res (ns) | Hand with t_res (mV) | Simulated (mV) | 30% short (mV) | Second read (mV) | t_rbl, run over hand | r by hand for 140 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 209 | 2.49 | 1.13 | 383 | 278 | 209 | 268 | 2.13 | 15.3 |
| tt_cold | 217 | 3.21 | 1.85 | 511 | 353 | 251 | 337 | 2.40 | 9.0 |
| tt_hot | 210 | 2.24 | 0.81 | 329 | 241 | 186 | 186 | 1.99 | 18.2 |
| ss_cold | 229 | 4.50 | 2.65 | 556 | 386 | 255 | 367 | 2.41 | 6.8 |
| ss_hot | 206 | 2.63 | 0.89 | 311 | 229 | 171 | 177 | 1.95 | 18.8 |
| ff_cold | 208 | 2.33 | 1.31 | 475 | 325 | 245 | 320 | 2.45 | 12.3 |
| ff_hot | 220 | 1.97 | 0.76 | 358 | 248 | 197 | 192 | 2.02 | 16.7 |
| sf_cold | 267 | 3.54 | 2.29 | 757 | 499 | 359 | 269 | 3.04 | 9.7 |
| sf_hot | 237 | 2.25 | 0.94 | 407 | 298 | 230 | 225 | 2.13 | 16.1 |
| fs_cold | 174 | 2.87 | 1.35 | 329 | 230 | 169 | 222 | 2.05 | 15.2 |
| fs_hot | 191 | 2.19 | 0.59 | 262 | 159 | 121 | 123 | 1.88 | 22.1 |
| tt_0v8 | 150 | 9.54 | 5.41 | 347 | 246 | 183 | 236 | 2.23 | 12.6 |

## Timing of the nominal runs (ns from CLK rising)

WE latch is the time from WE's change, 0.1 ns after CLK fell, to the latched WEL at 0.5 VDD.
In these runs CLK falls before the read's precharge is back, so the figure includes the
wait for ACC to fall, and the low phase of the cycle table that it sets is longer than
the latch alone needs. In the mismatch runs, at the cycle time found, the precharge is
back while CLK is high, and the figure is the latch's own.

| Corner | RWL | Detector | Wordline | Wordline copy | SE | Q | Precharge back | Write: wordline up | flip | wordline down | pulse - flip | WE latch |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.04 | 7.14 | 5.28 | 5.30 | 7.77 | 9.79 | 16.28 | 3.67 | 7.19 | 12.58 | 5.39 | 7.03 |
| tt_cold | 3.01 | 7.91 | 5.35 | 5.45 | 8.56 | 10.7 | 17.09 | 3.64 | 7.57 | 13.04 | 5.47 | 8.10 |
| tt_hot | 3.16 | 6.93 | 5.34 | 5.34 | 7.58 | 9.52 | 16.28 | 3.87 | 7.10 | 12.55 | 5.45 | 6.68 |
| ss_cold | 4.23 | 11.22 | 7.69 | 7.85 | 12.19 | 15.35 | 24.32 | 5.18 | 10.98 | 17.85 | 6.88 | 16.63 |
| ss_hot | 4.02 | 8.72 | 6.94 | 6.89 | 9.57 | 12.07 | 20.44 | 4.95 | 9.02 | 16.23 | 7.21 | 11.54 |
| ff_cold | 2.29 | 5.86 | 4.00 | 4.08 | 6.33 | 7.91 | 12.98 | 2.74 | 5.57 | 9.61 | 4.04 | 2.97 |
| ff_hot | 2.55 | 5.69 | 4.23 | 4.24 | 6.19 | 7.74 | 13.45 | 3.10 | 5.78 | 9.96 | 4.18 | 3.10 |
| sf_cold | 3.45 | 9.02 | 6.29 | 6.86 | 9.83 | 12.58 | 19.56 | 4.08 | 8.24 | 14.17 | 5.94 | 11.60 |
| sf_hot | 3.01 | 6.75 | 5.10 | 5.18 | 7.36 | 9.28 | 15.76 | 3.61 | 6.49 | 11.70 | 5.21 | 6.53 |
| fs_cold | 3.52 | 8.25 | 6.14 | 6.07 | 9.01 | 11.23 | 18.94 | 4.42 | 9.50 | 15.76 | 6.25 | 9.70 |
| fs_hot | 3.89 | 7.91 | 6.48 | 6.36 | 8.67 | 10.88 | 18.86 | 4.87 | 9.01 | 15.10 | 6.10 | 9.05 |
| tt_0v8 | 6.86 | 20.07 | 12.10 | 12.06 | 21.65 | 26.73 | 39.36 | 8.64 | 21.90 | 34.01 | 12.11 | 15.41 |

## Stages of the read and the fixed time

Times of the first read's stages at 0.5 VDD from CLK rising (ns); RBL at V_trip is RBL's
crossing of the detector's DC trip. t_rbl is RBL's time from RWL to V_trip, the lag runs
from there to DET, and the SE gates from DET to SE. t_fix is t_SE - t_WL less t_rbl, and
f is the share of t_rbl in t_SE - t_WL.

| Corner | wl_en | Gate copy | RWL | Wordline | RBL at V_trip | DET | SE | Amplifier | Q | t_rbl | Lag | SE gates | WL - RWL | t_SE - t_WL | t_fix | f |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.86 | 3.71 | 3.04 | 5.28 | 5.93 | 7.14 | 7.77 | 9.14 | 9.79 | 2.89 | 1.21 | 0.63 | 2.25 | 2.49 | -0.40 | 1.16 |
| tt_cold | 0.85 | 3.76 | 3.01 | 5.35 | 6.28 | 7.91 | 8.56 | 9.96 | 10.7 | 3.27 | 1.63 | 0.65 | 2.34 | 3.21 | -0.06 | 1.02 |
| tt_hot | 0.89 | 3.75 | 3.16 | 5.34 | 6.0 | 6.93 | 7.58 | 8.95 | 9.52 | 2.84 | 0.93 | 0.65 | 2.19 | 2.24 | -0.61 | 1.27 |
| ss_cold | 1.22 | 5.37 | 4.23 | 7.69 | 8.7 | 11.22 | 12.19 | 14.17 | 15.35 | 4.47 | 2.52 | 0.97 | 3.46 | 4.50 | 0.03 | 0.99 |
| ss_hot | 1.2 | 4.83 | 4.02 | 6.94 | 7.41 | 8.72 | 9.57 | 11.27 | 12.07 | 3.39 | 1.31 | 0.85 | 2.92 | 2.63 | -0.77 | 1.29 |
| ff_cold | 0.62 | 2.84 | 2.29 | 4.0 | 4.79 | 5.86 | 6.33 | 7.41 | 7.91 | 2.50 | 1.07 | 0.48 | 1.71 | 2.33 | -0.17 | 1.07 |
| ff_hot | 0.69 | 2.97 | 2.55 | 4.23 | 4.99 | 5.69 | 6.19 | 7.33 | 7.74 | 2.44 | 0.69 | 0.51 | 1.67 | 1.97 | -0.48 | 1.24 |
| sf_cold | 0.79 | 4.39 | 3.45 | 6.29 | 7.25 | 9.02 | 9.83 | 11.66 | 12.58 | 3.80 | 1.77 | 0.81 | 2.83 | 3.54 | -0.26 | 1.07 |
| sf_hot | 0.81 | 3.57 | 3.01 | 5.1 | 5.8 | 6.75 | 7.36 | 8.74 | 9.28 | 2.79 | 0.95 | 0.61 | 2.09 | 2.25 | -0.54 | 1.24 |
| fs_cold | 1.13 | 4.3 | 3.52 | 6.14 | 6.64 | 8.25 | 9.01 | 10.48 | 11.23 | 3.11 | 1.61 | 0.76 | 2.62 | 2.87 | -0.24 | 1.09 |
| fs_hot | 1.14 | 4.52 | 3.89 | 6.48 | 6.88 | 7.91 | 8.67 | 10.23 | 10.88 | 2.99 | 1.02 | 0.76 | 2.59 | 2.19 | -0.81 | 1.37 |
| tt_0v8 | 2.28 | 8.33 | 6.86 | 12.1 | 16.05 | 20.07 | 21.65 | 25.13 | 26.73 | 9.19 | 4.02 | 1.58 | 5.24 | 9.54 | 0.35 | 0.96 |

Levels at the end of each access (V): the read of 1 leaves Q, the write leaves the cell, the
read of 0 leaves Q.

| Corner | Q after read of 1 | Cell after write of 0 | Q after read of 0 |
|---|---|---|---|
| tt | 1.000 | 0.000 | 0.000 |
| tt_cold | 1.000 | 0.000 | 0.000 |
| tt_hot | 1.000 | 0.000 | 0.001 |
| ss_cold | 1.006 | 0.000 | -0.000 |
| ss_hot | 1.000 | 0.000 | 0.000 |
| ff_cold | 1.000 | 0.000 | 0.000 |
| ff_hot | 1.000 | 0.000 | 0.003 |
| sf_cold | 1.001 | 0.000 | 0.000 |
| sf_hot | 1.000 | -0.000 | 0.000 |
| fs_cold | 1.000 | -0.000 | 0.000 |
| fs_hot | 1.000 | 0.000 | 0.015 |
| tt_0v8 | 0.800 | 0.000 | 0.000 |

## Cycle time (ns), written to bench/lib/cycle_time.tcl

| Corner | CLK high | CLK low |
|---|---|---|
| tt | 20.5 | 9.0 |
| tt_cold | 21.5 | 10.5 |
| tt_hot | 20.5 | 8.5 |
| ss_cold | 30.5 | 21.0 |
| ss_hot | 26.0 | 15.0 |
| ff_cold | 16.5 | 6.5 |
| ff_hot | 17.0 | 7.0 |
| sf_cold | 24.5 | 15.0 |
| sf_hot | 20.0 | 8.5 |
| fs_cold | 24.0 | 12.5 |
| fs_hot | 24.0 | 11.5 |
| tt_0v8 | 50.0 | 20.0 |

## Mismatch, 50 samples a corner (seeds 1 to 50), each a read and a write

SE before the wordline counts samples with t_SE < t_WL. Pulse - flip is the time from the
cell's flip (Q at 0.5 VDD) to the wordline's fall at 0.5 VDD; written counts samples whose
cell holds the new data at the end of the access. The figures are over the samples whose run
completed; a failed run (listed below) is a miss, and a sample not run was left out when
the run was stopped.

| Corner | Least split (mV) | Mean | Sigma | SE before WL | t_SE - t_WL mean, sigma (ns) | Least pulse - flip (ns) | Latest WE latch (ns) | Written | Runs failed | Not run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 197.4 | 259.9 | 31.1 | 0 | 2.47, 0.095 | 4.57 | 2.68 | 50 of 50 | 0 | 0 |
| tt_cold | 197.9 | 280.0 | 43.3 | 0 | 3.18, 0.155 | 4.55 | 2.94 | 50 of 50 | 0 | 0 |
| tt_hot | 158.2 | 225.4 | 24.6 | 0 | 2.22, 0.075 | 4.74 | 2.48 | 50 of 50 | 0 | 0 |
| ss_cold | 187.8 | 285.9 | 52.9 | 0 | 4.45, 0.263 | 6.42 | 4.28 | 50 of 50 | 0 | 0 |
| ss_hot | 164.2 | 214.9 | 23.3 | 0 | 2.61, 0.101 | 6.26 | 3.07 | 50 of 50 | 0 | 0 |
| ff_cold | 216.8 | 291.7 | 48.7 | 0 | 2.33, 0.096 | 3.44 | 2.17 | 50 of 50 | 0 | 0 |
| ff_hot | 177.8 | 236.0 | 22.4 | 0 | 1.95, 0.064 | 3.65 | 2.08 | 50 of 50 | 0 | 0 |
| sf_cold | 184.9 | 334.3 | 88.7 | 0 | 3.46, 0.198 | 4.84 | 4.09 | 50 of 50 | 0 | 0 |
| sf_hot | 198.0 | 268.0 | 33.4 | 0 | 2.22, 0.073 | 4.59 | 2.73 | 50 of 50 | 0 | 0 |
| fs_cold | 167.9 | 221.7 | 27.1 | 0 | 2.86, 0.167 | 5.13 | 5.43 | 50 of 50 | 0 | 0 |
| fs_hot | 116.7 | 153.6 | 15.0 | 0 | 2.18, 0.102 | 5.10 | 2.57 | 50 of 50 | 0 | 0 |
| tt_0v8 | 144.0 | 230.8 | 41.8 | 0 | 9.48, 0.737 | 6.85 | 8.54 | 50 of 50 | 0 | 0 |

Corner of least split at 1.0 V among those run: fs_hot, 116.7 mV.

## Budget of Section 5.2 of the plan, measured

Slope, DC trip and cell against replica come from the small decks above, t_fix and f
from the nominal run's stages, and the spread of t_SE - t_WL and of the split from the
mismatch runs. The spread of t_SE - t_WL holds the replica's own discharge as well as
the gate copy's.

| Corner | Slope (mV/ps) | VDD - V_trip (mV) | Cell against replica | t_fix nominal (ns) | f | t_SE - t_WL sigma (ns) | Split sigma / mean |
|---|---|---|---|---|---|---|---|
| tt | 0.154 | 445 | 4.9% | -0.40 | 1.16 | 0.095 | 12.0% |
| tt_cold | 0.159 | 461 | 6.0% | -0.06 | 1.02 | 0.155 | 15.5% |
| tt_hot | 0.147 | 431 | 4.1% | -0.61 | 1.27 | 0.075 | 10.9% |
| ss_cold | 0.124 | 480 | 6.8% | 0.03 | 0.99 | 0.263 | 18.5% |
| ss_hot | 0.119 | 437 | 4.4% | -0.77 | 1.29 | 0.101 | 10.8% |
| ff_cold | 0.204 | 445 | 5.4% | -0.17 | 1.07 | 0.096 | 16.7% |
| ff_hot | 0.182 | 430 | 3.9% | -0.48 | 1.24 | 0.064 | 9.5% |
| sf_cold | 0.214 | 557 | 4.9% | -0.26 | 1.07 | 0.198 | 26.5% |
| sf_hot | 0.181 | 513 | 3.7% | -0.54 | 1.24 | 0.073 | 12.5% |
| fs_cold | 0.115 | 366 | 8.6% | -0.24 | 1.09 | 0.167 | 12.2% |
| fs_hot | 0.120 | 353 | 4.9% | -0.81 | 1.37 | 0.102 | 9.8% |
| tt_0v8 | 0.036 | 321 | 15.4% | 0.35 | 0.96 | 0.737 | 18.1% |
