# Detector and delay-copy mismatch

## 1. Circuit

The replica-bitline detector with its SE buffer is modelled as a chain of three inverters, and the delay copy in the decoder-enable path as a second, identical chain. Each stage drives the next stage and three dummy inverters of its own size. The third stage has no next stage and drives four dummies, so every stage sees a fan-out of four. Both chains take the same input, a PWL step with 50 ps edges at VDD = 1.0 V. A chain delay runs from the input at VDD/2 to the third stage output at VDD/2. The difference d is the copy delay less the detector delay of the same pair, so a positive d means the main wordline comes late against SE.

Two device sets were simulated, as listed below. Every inverter in a deck, stage or load, has the same size.

| Set   | nfet W/L (µm) | pfet W/L (µm) | nfet area over a 0.42/0.15 device |
|-------|---------------|---------------|-----------------------------------|
| large | 1.0/0.15      | 2.0/0.15      | 2.4                               |
| small | 0.5/0.15      | 1.0/0.15      | 1.2                               |

## 2. Simulation

The figures were made by `tclsh study/chain_mismatch.tcl`. It writes one ngspice deck per device set and corner into its own folder under `build/study/chain_mismatch/`, copies `.spiceinit` there and runs the four decks at the same time, each as a single-threaded `ngspice -b`. A deck holds 50 pairs of chains in one transient, and each pair is one sample. Mismatch comes from the kit's `tt_mm` and `sf_mm` sections with `.option seed=1`, which give every device instance its own threshold offset. These sections vary the threshold voltage only. The input rises at 0.1 ns and falls one window later, so both edge directions come from the same run. A rising input is passed on by the nfet of the first stage, the pfet of the second and the nfet of the third, and a falling input by the opposite devices.

The corners are given in the following table.

| Corner | Model section | Temperature | Window |
|--------|---------------|-------------|--------|
| tt     | tt_mm         | 27 C        | 4 ns   |
| sf     | sf_mm         | -40 C       | 20 ns  |

The sf parameter file lowers the nfet threshold and cuts the pfet mobility and saturation velocity, so sf is a fast-nfet, slow-pfet corner, although the comment at the head of `sky130.lib.spice` names it the other way round. The same seed is used in every deck, and the four decks therefore share their normalized draws device by device (d of the large and small sets at tt correlate with a coefficient of 0.96). The time step is limited to 5 ps. Rerunning the large decks with 1 ps at tt and 2 ps at sf moved no difference by more than 0.3 ps and 1.6 ps. The four decks take about six minutes together.

## 3. Results

The script printed the figures below. Times are in ps, σ is the sample standard deviation over the 50 pairs, and the last column counts the pairs with d above 120 ps, the t_rbl that the review gives for sf at -40 C.

| Set   | Corner  | Input | Mean delay | σ delay | Mean d | σ d   | σ d / mean delay | Lowest d | Highest d | d > 120 ps |
|-------|---------|-------|-----------:|--------:|-------:|------:|-----------------:|---------:|----------:|-----------:|
| large | tt 27   | rise  | 839.8      | 47.3    | -1.2   | 67.4  | 8.0 %            | -164.6   | 203.2     | 1/50       |
| large | tt 27   | fall  | 952.1      | 47.0    | -0.1   | 63.1  | 6.6 %            | -135.8   | 198.5     | 1/50       |
| large | sf -40  | rise  | 3781.7     | 548.4   | 95.6   | 725.5 | 19.2 %           | -2371.4  | 1496.4    | 26/50      |
| large | sf -40  | fall  | 5512.4     | 650.4   | 180.7  | 728.7 | 13.2 %           | -1983.8  | 1932.0    | 30/50      |
| small | tt 27   | rise  | 853.2      | 109.2   | -0.9   | 158.5 | 18.6 %           | -308.7   | 550.3     | 11/50      |
| small | tt 27   | fall  | 942.5      | 104.5   | -8.6   | 147.4 | 15.6 %           | -370.3   | 520.1     | 5/50       |
| small | sf -40  | rise  | 3195.9     | 683.3   | 128.6  | 939.0 | 29.4 %           | -3203.1  | 2017.5    | 28/50      |
| small | sf -40  | fall  | 4783.1     | 804.1   | 172.7  | 947.3 | 19.8 %           | -2523.4  | 2906.3    | 26/50      |

The two chains of a pair are identical, and the mean d at sf lies within two standard errors of zero (σ d over the square root of 50, which is 103 to 134 ps).

## 4. Conclusion

The review's case is confirmed, and the kit's mismatch makes it worse than the review estimated. At tt and 27 C the large chains take 0.84 to 0.95 ns, close to the 0.74 to 0.98 ns in the review, but σ of d is 63 to 67 ps rather than 43 ps, and the worst of the 50 pairs has the copy 203 ps late. At the review's 1 mV/ps this removes about 200 mV of split, more than the 170 mV mean, before any cell spread is counted. At sf and -40 C the chains take 3.8 ns as the review said, but σ of d is about 730 ps, six times t_rbl, and SE comes before the main wordline in 26 to 30 of the 50 pairs, about half of all parts rather than a quarter. Halving the widths raises σ of d by a factor of 2.3 at tt and by about 30 % at sf. Because the slow pfet at -40 C and 1.0 V works near its threshold, threshold mismatch acts on delay almost exponentially there, and device area buys little. A separate delay copy cannot keep SE behind the main wordline at sf and -40 C with these devices, so the order of the two must be set by the circuit rather than by matching two chains. Note that these are bare FO4 inverter chains and not the detector and SE buffer cells, and that the kit's mismatch sections vary the threshold only.
