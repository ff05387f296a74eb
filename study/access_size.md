# Access device size of the bitcell on extracted frames

Written by `tclsh study/access_size.tcl`. Each candidate was built in a copy of the project
with the bitcell's parameter file and schematics at its sizes, and measured on the
extracted bitcell_frame, bitcell_replica_frame, bitcell_array2x2 and column_slice. The
pull-down keeps L = 0.15 um and the pull-up 0.42/0.50 um.

## Cell

| Access W/L (um) | Pull-down W/L (um) | Pitch (um) | Area (um2) | BL per cell, tt (fF) | WL per cell, tt (fF) | Wordline rise, tt (ns) |
|---|---|---|---|---|---|---|
| 0.42 / 0.45 | 0.64 / 0.15 | 4.86 x 1.880 | 9.14 | 1.020 | 3.127 | 0.936 |
| 0.63 / 0.675 | 0.96 / 0.15 | 5.45 x 2.105 | 11.47 | 1.176 | 4.389 | 1.133 |
| 0.63 / 0.90 | 0.96 / 0.15 | 5.45 x 2.330 | 12.70 | 1.212 | 5.139 | 1.250 |
| 0.84 / 0.45 | 1.28 / 0.15 | 6.09 x 1.880 | 11.45 | 1.260 | 4.374 | 1.126 |
| 0.84 / 0.675 | 1.28 / 0.15 | 6.09 x 2.105 | 12.82 | 1.295 | 5.195 | 1.259 |
| 0.84 / 0.90 | 1.28 / 0.15 | 6.09 x 2.330 | 14.19 | 1.331 | 6.053 | 1.393 |

## Read current under mismatch

100 cells and 100 replica cells at one operating point with the wordline and
bitline at VDD (the read path study's spread deck, seed 1). Cell against replica is the sigma
of one cell's current over one replica cell's (n = 1). C_bl is sixteen frames on the column
slice at VDD - 0.1 V, and the slope is the mean current over C_bl.

### tt

| Access W/L (um) | I_cell mean (uA) | Sigma | Least (uA) | Cell against replica | C_bl (fF) | Slope (mV/ps) |
|---|---|---|---|---|---|---|
| 0.42 / 0.45 | 10.62 | 9.07% | 8.72 | 13.62% | 57.0 | 0.186 |
| 0.63 / 0.675 | 12.32 | 4.67% | 10.86 | 6.56% | 61.0 | 0.202 |
| 0.63 / 0.90 | 10.34 | 3.67% | 9.38 | 4.95% | 61.6 | 0.168 |
| 0.84 / 0.45 | 20.95 | 4.63% | 18.92 | 6.62% | 63.3 | 0.331 |
| 0.84 / 0.675 | 16.82 | 3.58% | 15.29 | 4.99% | 64.0 | 0.263 |
| 0.84 / 0.90 | 14.26 | 2.87% | 13.39 | 4.11% | 64.6 | 0.221 |

### fs_cold

| Access W/L (um) | I_cell mean (uA) | Sigma | Least (uA) | Cell against replica | C_bl (fF) | Slope (mV/ps) |
|---|---|---|---|---|---|---|
| 0.42 / 0.45 | 6.10 | 19.61% | 2.81 | 33.00% | 57.9 | 0.105 |
| 0.63 / 0.675 | 8.87 | 7.98% | 7.13 | 12.13% | 62.1 | 0.143 |
| 0.63 / 0.90 | 7.73 | 6.48% | 6.27 | 8.61% | 62.7 | 0.123 |
| 0.84 / 0.45 | 14.99 | 6.84% | 12.71 | 9.81% | 64.8 | 0.231 |
| 0.84 / 0.675 | 12.77 | 5.50% | 10.99 | 7.89% | 65.4 | 0.195 |
| 0.84 / 0.90 | 11.19 | 4.27% | 10.09 | 6.12% | 66.0 | 0.169 |

### fs_hot

| Access W/L (um) | I_cell mean (uA) | Sigma | Least (uA) | Cell against replica | C_bl (fF) | Slope (mV/ps) |
|---|---|---|---|---|---|---|
| 0.42 / 0.45 | 7.59 | 9.59% | 6.12 | 14.47% | 53.7 | 0.141 |
| 0.63 / 0.675 | 9.61 | 4.66% | 8.46 | 6.57% | 57.9 | 0.166 |
| 0.63 / 0.90 | 8.19 | 3.63% | 7.40 | 4.86% | 58.6 | 0.140 |
| 0.84 / 0.45 | 16.35 | 4.52% | 14.77 | 6.46% | 60.7 | 0.270 |
| 0.84 / 0.675 | 13.44 | 3.46% | 12.25 | 4.83% | 61.3 | 0.219 |
| 0.84 / 0.90 | 11.53 | 2.71% | 10.85 | 3.87% | 62.0 | 0.186 |

### ss_cold

| Access W/L (um) | I_cell mean (uA) | Sigma | Least (uA) | Cell against replica | C_bl (fF) | Slope (mV/ps) |
|---|---|---|---|---|---|---|
| 0.42 / 0.45 | 7.41 | 13.35% | 5.13 | 20.52% | 57.6 | 0.129 |
| 0.63 / 0.675 | 9.64 | 6.46% | 8.07 | 9.36% | 61.7 | 0.156 |
| 0.63 / 0.90 | 8.27 | 5.11% | 7.09 | 6.81% | 62.3 | 0.133 |
| 0.84 / 0.45 | 16.34 | 6.09% | 14.16 | 8.71% | 64.3 | 0.254 |
| 0.84 / 0.675 | 13.68 | 4.85% | 11.99 | 6.86% | 64.9 | 0.211 |
| 0.84 / 0.90 | 11.85 | 3.79% | 10.84 | 5.42% | 65.5 | 0.181 |

### sf_cold

| Access W/L (um) | I_cell mean (uA) | Sigma | Least (uA) | Cell against replica | C_bl (fF) | Slope (mV/ps) |
|---|---|---|---|---|---|---|
| 0.42 / 0.45 | 15.34 | 8.42% | 12.89 | 12.60% | 55.2 | 0.278 |
| 0.63 / 0.675 | 16.42 | 4.58% | 14.52 | 6.40% | 58.7 | 0.280 |
| 0.63 / 0.90 | 13.61 | 3.62% | 12.41 | 4.92% | 59.3 | 0.229 |
| 0.84 / 0.45 | 27.72 | 4.63% | 25.08 | 6.63% | 60.6 | 0.458 |
| 0.84 / 0.675 | 21.89 | 3.60% | 19.89 | 5.01% | 61.3 | 0.357 |
| 0.84 / 0.90 | 18.38 | 2.93% | 17.27 | 4.20% | 61.9 | 0.297 |

### ff_cold

| Access W/L (um) | I_cell mean (uA) | Sigma | Least (uA) | Cell against replica | C_bl (fF) | Slope (mV/ps) |
|---|---|---|---|---|---|---|
| 0.42 / 0.45 | 14.38 | 9.84% | 11.54 | 14.84% | 55.5 | 0.259 |
| 0.63 / 0.675 | 15.93 | 5.04% | 13.88 | 7.10% | 59.2 | 0.269 |
| 0.63 / 0.90 | 13.32 | 3.97% | 11.96 | 5.35% | 59.8 | 0.223 |
| 0.84 / 0.45 | 26.57 | 4.97% | 23.82 | 7.10% | 61.3 | 0.434 |
| 0.84 / 0.675 | 21.16 | 3.87% | 19.08 | 5.40% | 61.9 | 0.342 |
| 0.84 / 0.90 | 17.88 | 3.12% | 16.71 | 4.46% | 62.6 | 0.286 |

### tt_0v8

| Access W/L (um) | I_cell mean (uA) | Sigma | Least (uA) | Cell against replica | C_bl (fF) | Slope (mV/ps) |
|---|---|---|---|---|---|---|
| 0.42 / 0.45 | 2.06 | 25.35% | 0.81 | 43.50% | 57.3 | 0.036 |
| 0.63 / 0.675 | 2.64 | 13.02% | 1.87 | 21.00% | 61.3 | 0.043 |
| 0.63 / 0.90 | 2.38 | 11.32% | 1.59 | 15.41% | 62.0 | 0.038 |
| 0.84 / 0.45 | 4.09 | 10.99% | 3.13 | 16.00% | 63.8 | 0.064 |
| 0.84 / 0.675 | 3.69 | 9.23% | 2.89 | 13.80% | 64.4 | 0.057 |
| 0.84 / 0.90 | 3.38 | 7.35% | 2.82 | 10.84% | 65.1 | 0.052 |

## Read SNM and write trip

Worst over the eleven process and temperature corners, with its corner, from
`signoff sim signoff/sram16x16.toml snm write` in each copy (extracted frame).

| Access W/L (um) | Read SNM 1.0 V (mV) | Write trip 1.0 V (mV) | Read SNM 0.8 V (mV) | Write trip 0.8 V (mV) |
|---|---|---|---|---|
| 0.42 / 0.45 | 161.6 at sf_cold | 231.6 at fs_hot | 82.1 at sf_cold | 153.5 at fs_hot |
| 0.63 / 0.675 | 175.0 at sf_cold | 242.6 at fs_hot | 88.3 at sf_cold | 168.5 at fs_hot |
| 0.63 / 0.90 | 183.3 at sf_cold | 230.6 at fs_hot | 91.0 at sf_cold | 165.5 at fs_hot |
| 0.84 / 0.45 | 164.8 at sf_cold | 266.6 at fs_hot | 87.1 at sf_cold | 178.5 at fs_hot |
| 0.84 / 0.675 | 175.5 at sf_cold | 260.6 at fs_hot | 90.0 at sf_cold | 181.5 at fs_hot |
| 0.84 / 0.90 | 183.3 at sf_cold | 252.6 at fs_hot | 92.4 at sf_cold | 181.5 at fs_hot |
