# Read bench figures against second simulations

Written by `tclsh study/macro_check.tcl`, from runs of the macro schematic at tt without
mismatch in build/study/macro_check. The read bench's deck (bench/read/run.tcl) is
run once (macro), then the second simulations:

- column: slice 0 and the 64 cells of its columns, every input copied from the macro
  run's waveforms (PRE, SEL3, SELB3, SE, ACC, WEN, LE, CLK, WL15), gives the split at SE
  and the time from SE to Q;
- control: the macro without its array gives the time from CLK to SE;
- capacitance: the imaginary part of each switched net's admittance at 1 MHz in the idle
  macro, times the net's swing in the macro run and VDD, summed over the nets below.

| Figure | Read bench | Second simulation | Ratio | Bounds |
|---|---|---|---|---|
| split_mv | 260.8 | 260.7 | 0.999 | 0.9 to 1.1 |
| access_ns | 7.308 | 7.303 | 0.999 | 0.9 to 1.1 |
| energy_pj | 2.157 | 1.327 | 0.615 | 0.6 to 1.2 |

Access: CLK to SE 6.158 ns in the control copy, SE to Q 1.144 ns in the column copy.
The energy bounds are wide because the hand sum leaves out the control block's inner
nets and the amplifiers' own nodes, so it falls short of the whole.

| Net | Count | C (fF) | Swing (mV) | C V dV (pJ) |
|---|---|---|---|---|
| bl3 | 4 | 14.76 | 246 | 0.0145 |
| blb3 | 4 | 14.45 | 1009 | 0.0583 |
| bl7 | 4 | 14.45 | 1009 | 0.0583 |
| blb7 | 4 | 14.76 | 246 | 0.0145 |
| bl11 | 4 | 14.76 | 246 | 0.0145 |
| blb11 | 4 | 14.45 | 1009 | 0.0583 |
| bl15 | 4 | 14.45 | 1009 | 0.0583 |
| blb15 | 4 | 14.76 | 246 | 0.0145 |
| xs0.dl | 1 | 18.38 | 233 | 0.0043 |
| xs0.dlb | 1 | 18.06 | 993 | 0.0179 |
| xs1.dl | 1 | 18.06 | 992 | 0.0179 |
| xs1.dlb | 1 | 18.38 | 233 | 0.0043 |
| xs2.dl | 1 | 18.38 | 233 | 0.0043 |
| xs2.dlb | 1 | 18.06 | 993 | 0.0179 |
| xs3.dl | 1 | 18.06 | 992 | 0.0179 |
| xs3.dlb | 1 | 18.38 | 233 | 0.0043 |
| wl15 | 1 | 51.73 | 1005 | 0.0520 |
| pre | 1 | 389.57 | 1028 | 0.4006 |
| se | 1 | 97.12 | 1074 | 0.1043 |
| le | 1 | 21.03 | 1085 | 0.0228 |
| acc | 1 | 38.32 | 1076 | 0.0412 |
| wlen | 1 | 46.87 | 1129 | 0.0529 |
| wen | 1 | 43.41 | 0 | 0.0000 |
| sel3 | 1 | 10.27 | 1074 | 0.0110 |
| selb3 | 1 | 22.40 | 1106 | 0.0248 |
| rbl | 1 | 20.45 | 1039 | 0.0212 |
| xctl.rwl | 1 | 65.30 | 1009 | 0.0659 |
| xctl.wlx | 1 | 71.52 | 1012 | 0.0724 |
| xctl.xlogic.wl_en | 1 | 56.64 | 1116 | 0.0632 |
| xs0.out | 1 | 4.11 | 1085 | 0.0045 |
| xs0.outb | 1 | 2.26 | 27 | 0.0001 |
| xs1.out | 1 | 4.11 | 17 | 0.0001 |
| xs1.outb | 1 | 2.26 | 1111 | 0.0025 |
| xs2.out | 1 | 4.11 | 1085 | 0.0045 |
| xs2.outb | 1 | 2.26 | 27 | 0.0001 |
| xs3.out | 1 | 4.11 | 17 | 0.0001 |
| xs3.outb | 1 | 2.26 | 1111 | 0.0025 |
