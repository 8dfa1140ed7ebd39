# Crossing runs

The front end is closed at four locked corners (tt, ss_cold, ss_hot and ff_hot). The specification's ranges (VDD 1.62 to 1.98 V, VEX 3.0 to 3.6 V, -20 to 85 C) also allow points that none of those corners takes, such as a skewed process, a low VDD with a high VEX, or passives that move against the transistors. We ran the shortest benches (event, sweep, burst and gated) at twelve of these crossings, and in the fourth run also the gateshort bench, at fourteen crossings, against the same limits as the locked rows.

## Runs

The first three runs were made with `make crossings`, which builds the front end and runs `signoff run benches/crossings.toml`.

- The first run, on 2026-12-20 at revision 5efb807, simulated the schematic netlists with the estimated wire loads, before the front end was drawn. It took 5 min 46 s on the machine's 8 cores and ended SIGNOFF FAIL, with 5 of 8 rows met. All three misses were at ff_cold_high, and came from the benches' operating point (see First run below).
- The second run, on 2026-12-20 on the revision that adds the layout, simulated the netlist that Magic extracts from the drawn front end (capacitance only), with the kit's own layout of the inverter that loads OUT. It took 9 min 24 s and ended SIGNOFF PASS, with all 8 rows met at all twelve crossings. Its figures are under Second run below.
- The third run, on 2026-12-21 on the revision before this one, simulated the extracted layout after the dead time was shortened and the reset was made to free QG, with the gated bench taking GATE and CRST from the routed sequencer's netlist, whose kit cells are loaded from the kit's own layout. Its first attempt took 23 min and ended SIGNOFF FAIL. Every row was met at eleven crossings, but at ff_cold_high the event and sweep benches gave no figure, because the operating point came out halfway through a reset (see Third run at ff_cold_high, below). The benches now steer the reset NMOS gate, HOLD and RST as well, and the run was repeated on that revision. It took 32 min 21 s and ended SIGNOFF PASS, with all 8 rows met at all twelve crossings. Its figures are under Third run.
- The fourth run, on 2026-12-21 on this revision, simulated the extracted layout after the gate-OFF pull-down and the quench PMOS were enlarged so that a one-bit gate-OFF gives no false pulse. It added the gateshort bench and two crossings, ss at VDD 1.62 V with VEX 3.0 V at -20 C and with VEX 3.6 V at 85 C, where a one-bit gate-OFF had given pulses with no photon before the change. Each of the five benches was run once with `signoff sim benches/crossings.toml BENCH` at all fourteen crossings, not with `make crossings`, so the lock check of the configuration was not run. Every row was met at every crossing. Its figures are the Results below.

The configuration is kept out of signoff/, so CI does not run it. It includes neither limits file, because their corners would add up with the crossings. Its rows are copies of the locked rows onset, reset_recovery, deadtime_0v2, deadtime_ratio, function and gated, and of the project rows release, undershoot, gateshort_dark and gateshort, with the same limits. Its lock check passed, with the note that the configuration includes no locked limits file and that its limits are therefore its own. The copies must be kept equal to the locked rows by hand.

## Crossings

Where a crossing names no passives, res and cap follow the transistors (high with ss, low with ff, typical with tt, sf and fs, which is how the kit pairs its own sf and fs sections).

| Crossing | Process | VDD (V) | VEX (V) | Temp (C) | res and cap |
|---|---|---|---|---|---|
| sf_cold | sf | 1.62 | 3.6 | -20 | typical |
| fs_cold | fs | 1.62 | 3.6 | -20 | typical |
| sf_hot_low | sf | 1.62 | 3.0 | 85 | typical |
| fs_hot_low | fs | 1.62 | 3.0 | 85 | typical |
| sf_hot_high | sf | 1.98 | 3.6 | 85 | typical |
| fs_hot_high | fs | 1.98 | 3.6 | 85 | typical |
| ff_hot_low | ff | 1.62 | 3.0 | 85 | low |
| ff_cold_high | ff | 1.98 | 3.6 | -20 | low |
| ss_rc_low | ss | 1.62 | 3.0 | 85 | low |
| ff_rc_high | ff | 1.98 | 3.6 | 85 | high |
| ss_cold_low | ss | 1.62 | 3.0 | -20 | high |
| ss_hot_high | ss | 1.62 | 3.6 | 85 | high |
| tt_low_high | tt | 1.62 | 3.6 | 27 | typical |
| tt_high_low | tt | 1.98 | 3.0 | 27 | typical |

Note that the kit's sf section gives fast NMOS and slow PMOS, although the header of the kit's library file describes sf as slow NMOS and fast PMOS. In sf the parameters move the pfet_01v8_lvt threshold by -0.149 V (further than ss, at -0.09 V) and cut its mobility by 10%, while the nfet_01v8 threshold moves by -0.027 V. We checked the drive at 27 C with the kit's sections.

| Device and bias | tt | sf | fs |
|---|---|---|---|
| nfet_01v8 W 1 L 0.15, VGS 1.8 V, VDS 0.9 V (uA) | 426 | 462 | 390 |
| pfet_01v8_lvt W 2 L 4, VSG 1.6 V, VSD 0.9 V (uA) | 19.3 | 14.6 | 23.8 |

The names above are the kit's. Because each skewed point is run in both skews, no combination is left out.

## Results

Fourth run, extracted layout, this revision. Event bench, burst, gated and gateshort counts, and the ratio from the sweep.

| Crossing | Onset (ns), max 1.5 | Reset recovery (ns), max 3 | Release (ns), max 0.5 | Dead time at VCON 0.2 V (ns), max 10 | Undershoot (%), max 5 | Dead-time ratio, min 3 | Burst count error, 0 | Gated false pulses, 0 | Gateshort dark pulses, 0 | Gateshort false pulses, 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.959 | 0.729 | 0.274 | 5.46 | 3.19 | 400 | 0 | 0 | 0 | 0 |
| fs_cold | 0.870 | 0.872 | 0.365 | 4.98 | 2.85 | 15.9 | 0 | 0 | 0 | 0 |
| sf_hot_low | 0.984 | 0.871 | 0.273 | 5.86 | 3.72 | 26.7 | 0 | 0 | 0 | 0 |
| fs_hot_low | 0.965 | 0.991 | 0.336 | 6.08 | 3.67 | 6.81 | 0 | 0 | 0 | 0 |
| sf_hot_high | 0.768 | 0.674 | 0.194 | 4.09 | 3.52 | 4.91 | 0 | 0 | 0 | 0 |
| fs_hot_high | 0.773 | 0.743 | 0.223 | 4.18 | 3.57 | 3.11 | 0 | 0 | 0 | 0 |
| ff_hot_low | 0.867 | 0.835 | 0.255 | 5.19 | 3.75 | 8.63 | 0 | 0 | 0 | 0 |
| ff_cold_high | 0.642 | 0.553 | 0.176 | 2.92 | 3.65 | 4.84 | 0 | 0 | 0 | 0 |
| ss_rc_low | 1.09 | 1.03 | 0.349 | 6.19 | 3.72 | 17.0 | 0 | 0 | 0 | 0 |
| ff_rc_high | 0.706 | 0.656 | 0.183 | 3.91 | 3.56 | 3.52 | 0 | 0 | 0 | 0 |
| ss_cold_low | 1.06 | 0.915 | 0.344 | 6.06 | 3.69 | 152 | 0 | 0 | 0 | 0 |
| ss_hot_high | 1.05 | 0.978 | 0.368 | 6.56 | 3.03 | 17.7 | 0 | 0 | 0 | 0 |
| tt_low_high | 0.915 | 0.819 | 0.306 | 5.31 | 3.08 | 22.2 | 0 | 0 | 0 | 0 |
| tt_high_low | 0.751 | 0.726 | 0.217 | 3.75 | 4.24 | 4.55 | 0 | 0 | 0 | 0 |

Fourth run, sweep bench, dead time against VCON (ns).

| Crossing | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V | Smallest step |
|---|---|---|---|---|---|---|
| sf_cold | 5.46 | 8.58 | 19.6 | 93.0 | 2180 | 3.12 |
| fs_cold | 4.98 | 6.68 | 11.0 | 23.8 | 79.1 | 1.70 |
| sf_hot_low | 5.87 | 8.25 | 14.4 | 34.9 | 157 | 2.38 |
| fs_hot_low | 6.07 | 7.62 | 11.0 | 18.9 | 41.4 | 1.55 |
| sf_hot_high | 4.09 | 4.89 | 6.56 | 10.3 | 20.1 | 0.805 |
| fs_hot_high | 4.18 | 4.75 | 5.86 | 8.13 | 13.0 | 0.568 |
| ff_hot_low | 5.19 | 6.67 | 10.0 | 18.5 | 44.8 | 1.48 |
| ff_cold_high | 2.92 | 3.42 | 4.53 | 7.14 | 14.1 | 0.502 |
| ss_rc_low | 6.18 | 8.30 | 13.6 | 29.5 | 105 | 2.12 |
| ff_rc_high | 3.91 | 4.51 | 5.71 | 8.21 | 13.7 | 0.603 |
| ss_cold_low | 6.06 | 9.10 | 18.7 | 67.9 | 923 | 3.04 |
| ss_hot_high | 6.55 | 8.93 | 14.8 | 32.5 | 116 | 2.38 |
| tt_low_high | 5.31 | 7.35 | 12.6 | 29.4 | 118 | 2.05 |
| tt_high_low | 3.75 | 4.40 | 5.78 | 8.92 | 17.1 | 0.648 |

Fourth run, burst and gated benches, counts, with the gated bench's longest wait from gate-ON to ready. The burst has 40 photons at every crossing.

| Crossing | Burst avalanches | Burst pulses | Missed | Extra | Gated due | Optional | Forbidden | Gated pulses | Wait after gate-ON (ns) |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 21 | 21 | 0 | 0 | 23 | 1 | 35 | 23 | 1.36 |
| fs_cold | 23 | 23 | 0 | 0 | 23 | 1 | 35 | 24 | 1.52 |
| sf_hot_low | 20 | 20 | 0 | 0 | 23 | 1 | 35 | 23 | 1.46 |
| fs_hot_low | 20 | 20 | 0 | 0 | 23 | 1 | 35 | 23 | 1.61 |
| sf_hot_high | 26 | 26 | 0 | 0 | 22 | 14 | 23 | 36 | 1.06 |
| fs_hot_high | 25 | 25 | 0 | 0 | 23 | 13 | 23 | 36 | 1.19 |
| ff_hot_low | 23 | 23 | 0 | 0 | 23 | 1 | 35 | 23 | 1.35 |
| ff_cold_high | 29 | 29 | 0 | 0 | 23 | 13 | 23 | 36 | 0.88 |
| ss_rc_low | 20 | 20 | 0 | 0 | 23 | 1 | 35 | 23 | 1.74 |
| ff_rc_high | 28 | 28 | 0 | 0 | 23 | 13 | 23 | 36 | 1.04 |
| ss_cold_low | 20 | 20 | 0 | 0 | 23 | 1 | 35 | 23 | 1.64 |
| ss_hot_high | 20 | 20 | 0 | 0 | 23 | 1 | 35 | 23 | 1.70 |
| tt_low_high | 23 | 23 | 0 | 0 | 23 | 1 | 35 | 23 | 1.43 |
| tt_high_low | 29 | 29 | 0 | 0 | 23 | 13 | 23 | 36 | 1.16 |

Fourth run, gateshort bench, counts over the dark runs at 4 and 5 ns bits and the photon sweep at 4 ns bits (26 photons), with the longest wait from gate-ON to ready after a one-bit gate-OFF.

| Crossing | Avalanches | Pulses | Due | Dark pulses | Gate-OFF pulses | Missed due | Wait after gate-ON (ns) |
|---|---|---|---|---|---|---|---|
| sf_cold | 16 | 13 | 13 | 0 | 0 | 0 | 1.86 |
| fs_cold | 16 | 13 | 13 | 0 | 0 | 0 | 1.88 |
| sf_hot_low | 26 | 13 | 13 | 0 | 0 | 0 | 1.88 |
| fs_hot_low | 25 | 13 | 13 | 0 | 0 | 0 | 1.97 |
| sf_hot_high | 19 | 13 | 13 | 0 | 0 | 0 | 1.11 |
| fs_hot_high | 17 | 13 | 13 | 0 | 0 | 0 | 1.18 |
| ff_hot_low | 19 | 13 | 13 | 0 | 0 | 0 | 1.67 |
| ff_cold_high | 15 | 13 | 13 | 0 | 0 | 0 | 0.92 |
| ss_rc_low | 26 | 13 | 13 | 0 | 0 | 0 | 2.22 |
| ff_rc_high | 16 | 13 | 13 | 0 | 0 | 0 | 1.04 |
| ss_cold_low | 25 | 13 | 13 | 0 | 0 | 0 | 2.20 |
| ss_hot_high | 25 | 13 | 13 | 0 | 0 | 0 | 2.19 |
| tt_low_high | 17 | 13 | 13 | 0 | 0 | 0 | 1.83 |
| tt_high_low | 19 | 13 | 13 | 0 | 0 | 0 | 1.16 |

## Third run

Third run, extracted layout, the revision before this one. Event bench, burst and gated counts, and the ratio from the sweep.

| Crossing | Onset (ns), max 1.5 | Reset recovery (ns), max 3 | Release (ns), max 0.5 | Dead time at VCON 0.2 V (ns), max 10 | Undershoot (%), max 5 | Dead-time ratio, min 3 | Burst count error, 0 | Gated false pulses, 0 |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.942 | 0.720 | 0.270 | 5.43 | 3.20 | 402 | 0 | 0 |
| fs_cold | 0.853 | 0.862 | 0.362 | 4.95 | 2.86 | 16.0 | 0 | 0 |
| sf_hot_low | 0.963 | 0.855 | 0.270 | 5.82 | 3.75 | 26.9 | 0 | 0 |
| fs_hot_low | 0.944 | 0.974 | 0.333 | 6.04 | 3.70 | 6.85 | 0 | 0 |
| sf_hot_high | 0.752 | 0.661 | 0.192 | 4.05 | 3.55 | 4.94 | 0 | 0 |
| fs_hot_high | 0.756 | 0.729 | 0.221 | 4.15 | 3.60 | 3.13 | 0 | 0 |
| ff_hot_low | 0.847 | 0.819 | 0.253 | 5.16 | 3.79 | 8.68 | 0 | 0 |
| ff_cold_high | 0.629 | 0.542 | 0.174 | 2.90 | 3.62 | 4.87 | 0 | 0 |
| ss_rc_low | 1.07 | 1.01 | 0.346 | 6.14 | 3.75 | 17.1 | 0 | 0 |
| ff_rc_high | 0.690 | 0.642 | 0.182 | 3.88 | 3.59 | 3.54 | 0 | 0 |
| tt_low_high | 0.897 | 0.807 | 0.304 | 5.28 | 3.10 | 22.4 | 0 | 0 |
| tt_high_low | 0.734 | 0.712 | 0.214 | 3.72 | 4.27 | 4.59 | 0 | 0 |

Third run, sweep bench, dead time against VCON (ns).

| Crossing | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V | Smallest step |
|---|---|---|---|---|---|---|
| sf_cold | 5.43 | 8.55 | 19.6 | 93.0 | 2181 | 3.12 |
| fs_cold | 4.95 | 6.65 | 11.0 | 23.7 | 79.1 | 1.70 |
| sf_hot_low | 5.82 | 8.21 | 14.4 | 34.9 | 157 | 2.38 |
| fs_hot_low | 6.03 | 7.58 | 10.9 | 18.9 | 41.3 | 1.55 |
| sf_hot_high | 4.05 | 4.86 | 6.53 | 10.3 | 20.0 | 0.804 |
| fs_hot_high | 4.15 | 4.72 | 5.83 | 8.10 | 13.0 | 0.569 |
| ff_hot_low | 5.15 | 6.63 | 10.0 | 18.5 | 44.8 | 1.47 |
| ff_cold_high | 2.89 | 3.40 | 4.51 | 7.12 | 14.1 | 0.502 |
| ss_rc_low | 6.13 | 8.26 | 13.5 | 29.4 | 105 | 2.13 |
| ff_rc_high | 3.88 | 4.48 | 5.68 | 8.18 | 13.7 | 0.600 |
| tt_low_high | 5.27 | 7.32 | 12.6 | 29.4 | 118 | 2.05 |
| tt_high_low | 3.71 | 4.36 | 5.75 | 8.89 | 17.0 | 0.649 |

Third run, burst and gated benches, counts, with the gated bench's longest wait from gate-ON to ready. The burst has 40 photons at every crossing. The gated photons fall into due, optional and forbidden classes by the pixel's own arming and release, so the split of optional and forbidden photons follows how fast the anode comes down after gate-ON.

| Crossing | Burst avalanches | Burst pulses | Missed | Extra | Gated due | Optional | Forbidden | Gated pulses | Wait after gate-ON (ns) |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 21 | 21 | 0 | 0 | 22 | 2 | 35 | 23 | 1.34 |
| fs_cold | 23 | 23 | 0 | 0 | 23 | 1 | 35 | 24 | 1.49 |
| sf_hot_low | 20 | 20 | 0 | 0 | 23 | 1 | 35 | 23 | 1.43 |
| fs_hot_low | 20 | 20 | 0 | 0 | 23 | 1 | 35 | 23 | 1.58 |
| sf_hot_high | 26 | 26 | 0 | 0 | 22 | 14 | 23 | 36 | 1.07 |
| fs_hot_high | 26 | 26 | 0 | 0 | 23 | 13 | 23 | 36 | 1.15 |
| ff_hot_low | 23 | 23 | 0 | 0 | 23 | 1 | 35 | 23 | 1.32 |
| ff_cold_high | 29 | 29 | 0 | 0 | 23 | 13 | 23 | 36 | 0.86 |
| ss_rc_low | 20 | 20 | 0 | 0 | 23 | 1 | 35 | 23 | 1.70 |
| ff_rc_high | 28 | 28 | 0 | 0 | 23 | 13 | 23 | 36 | 1.01 |
| tt_low_high | 23 | 23 | 0 | 0 | 23 | 1 | 35 | 23 | 1.40 |
| tt_high_low | 29 | 29 | 0 | 0 | 23 | 13 | 23 | 36 | 1.09 |

### Third run at ff_cold_high

The first attempt of the third run met every row at eleven crossings. At ff_cold_high the operating point had RST, HOLD and DET high, the reset NMOS gate at 0.97 V and the anode at 1.87 V, a balance of the reset against its own release that the new qoff pull-down on the reset gate made reachable. The nodesets on ANODE, QG, DET and the timer were lost when ngspice fell back to gmin stepping. The transient left that point in about 2.5 ns and then ran a normal cycle, but the event and sweep benches refuse a run that does not start idle, so they gave no figure and the rows that they feed were not measured there. With the reset NMOS gate, HOLD and RST steered to 0 V as well, the operating point converges directly, and the repeated run above met every row at ff_cold_high. The event bench at tt gives the same figures to five digits with and without the added nodesets.

## Second run

Second run, extracted layout, on the revision that added the layout. Event bench, burst and gated counts, and the ratio from the sweep.

| Crossing | Onset (ns), max 1.5 | Reset recovery (ns), max 3 | Release (ns), max 0.5 | Dead time at VCON 0.2 V (ns), max 10 | Undershoot (%), max 5 | Dead-time ratio, min 3 | Burst count error, 0 | Gated false pulses, 0 |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.937 | 0.770 | 0.241 | 6.57 | 3.33 | 437 | 0 | 0 |
| fs_cold | 0.848 | 0.941 | 0.308 | 5.75 | 3.06 | 17.4 | 0 | 0 |
| sf_hot_low | 0.957 | 0.905 | 0.243 | 7.03 | 3.85 | 28.8 | 0 | 0 |
| fs_hot_low | 0.937 | 1.04 | 0.292 | 7.03 | 3.84 | 7.29 | 0 | 0 |
| sf_hot_high | 0.746 | 0.701 | 0.170 | 4.85 | 3.63 | 5.31 | 0 | 0 |
| fs_hot_high | 0.750 | 0.774 | 0.194 | 4.80 | 3.71 | 3.35 | 0 | 0 |
| ff_hot_low | 0.841 | 0.861 | 0.224 | 6.02 | 3.90 | 9.21 | 0 | 0 |
| ff_cold_high | 0.625 | 0.569 | 0.156 | 3.32 | 3.79 | 5.33 | 0 | 0 |
| ss_rc_low | 1.06 | 1.08 | 0.308 | 7.20 | 3.87 | 18.4 | 0 | 0 |
| ff_rc_high | 0.685 | 0.674 | 0.161 | 4.58 | 3.69 | 3.79 | 0 | 0 |
| tt_low_high | 0.892 | 0.869 | 0.264 | 6.25 | 3.27 | 24.1 | 0 | 0 |
| tt_high_low | 0.729 | 0.753 | 0.196 | 4.34 | 4.33 | 4.99 | 0 | 0 |

Second run, sweep bench, dead time against VCON (ns).

| Crossing | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| sf_cold | 6.56 | 10.8 | 25.3 | 122 | 2870 |
| fs_cold | 5.74 | 7.97 | 13.5 | 29.8 | 99.7 |
| sf_hot_low | 7.03 | 10.2 | 18.3 | 44.9 | 203 |
| fs_hot_low | 7.03 | 9.03 | 13.3 | 23.3 | 51.2 |
| sf_hot_high | 4.84 | 5.92 | 8.13 | 13.0 | 25.7 |
| fs_hot_high | 4.80 | 5.55 | 7.00 | 9.90 | 16.1 |
| ff_hot_low | 6.02 | 7.93 | 12.2 | 22.8 | 55.4 |
| ff_cold_high | 3.32 | 3.98 | 5.43 | 8.80 | 17.7 |
| ss_rc_low | 7.20 | 9.96 | 16.7 | 36.9 | 132 |
| ff_rc_high | 4.58 | 5.39 | 6.98 | 10.2 | 17.4 |
| tt_low_high | 6.24 | 8.94 | 15.8 | 37.4 | 150 |
| tt_high_low | 4.34 | 5.20 | 7.02 | 11.1 | 21.6 |

## First run, on the schematic

Misses are in bold.


Event bench, burst and gated counts, and the ratio from the sweep. Misses are in bold.

| Crossing | Onset (ns), max 1.5 | Reset recovery (ns), max 3 | Release (ns), max 0.5 | Dead time at VCON 0.2 V (ns), max 10 | Undershoot (%), max 5 | Dead-time ratio, min 3 | Burst count error, 0 | Gated false pulses, 0 |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 1.04 | 0.539 | 0.316 | 5.46 | 3.20 | 450 | 0 | 0 |
| fs_cold | 0.815 | 0.613 | 0.401 | 4.69 | 2.83 | 18.4 | 0 | 0 |
| sf_hot_low | 0.964 | 0.705 | 0.340 | 5.95 | 3.94 | 29.7 | 0 | 0 |
| fs_hot_low | 0.854 | 0.780 | 0.396 | 5.91 | 3.74 | 7.55 | 0 | 0 |
| sf_hot_high | 0.665 | 0.556 | 0.253 | 4.11 | 3.82 | 5.51 | 0 | 0 |
| fs_hot_high | 0.639 | 0.602 | 0.281 | 4.07 | 3.74 | 3.46 | 0 | 0 |
| ff_hot_low | 0.790 | 0.668 | 0.317 | 5.07 | 3.95 | 9.49 | 0 | 0 |
| ff_cold_high | 0.543 | 0.442 | 0.222 | 2.80 | 3.77 | **1.08** | **1** | **2** |
| ss_rc_low | 1.03 | 0.816 | 0.415 | 5.99 | 3.79 | 19.0 | 0 | 0 |
| ff_rc_high | 0.590 | 0.533 | 0.240 | 3.92 | 3.85 | 3.91 | 0 | 0 |
| tt_low_high | 0.892 | 0.605 | 0.351 | 5.19 | 3.13 | 25.2 | 0 | 0 |
| tt_high_low | 0.634 | 0.615 | 0.281 | 3.68 | 4.38 | 5.17 | 0 | 0 |

Sweep bench, dead time against VCON (ns). The smallest step is judged only at tt in the locked rows, and is printed here for reference. The values in bold at ff_cold_high are void, for the reason given under Failure at ff_cold_high.

| Crossing | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V | Smallest step |
|---|---|---|---|---|---|---|
| sf_cold | 5.46 | 8.96 | 21.3 | 104 | 2457 | 3.49 |
| fs_cold | 4.69 | 6.59 | 11.4 | 25.5 | 86.5 | 1.90 |
| sf_hot_low | 5.95 | 8.67 | 15.7 | 38.9 | 177 | 2.72 |
| fs_hot_low | 5.92 | 7.64 | 11.3 | 20.1 | 44.7 | 1.72 |
| sf_hot_high | 4.12 | 5.06 | 7.01 | 11.3 | 22.7 | 0.945 |
| fs_hot_high | 4.07 | 4.73 | 6.01 | 8.58 | 14.1 | 0.659 |
| ff_hot_low | 5.07 | 6.71 | 10.4 | 19.7 | 48.2 | 1.64 |
| ff_cold_high | 2.76 | 3.23 | 4.60 | 7.55 | **2.99** | **-4.56** |
| ss_rc_low | 5.99 | 8.33 | 14.1 | 31.6 | 114 | 2.34 |
| ff_rc_high | 3.93 | 4.64 | 6.06 | 8.98 | 15.4 | 0.714 |
| tt_low_high | 5.19 | 7.50 | 13.4 | 32.2 | 131 | 2.30 |
| tt_high_low | 3.68 | 4.43 | 6.04 | 9.66 | 19.0 | 0.754 |

Burst and gated benches, counts. The burst has 40 photons at every crossing.

| Crossing | Burst avalanches | Burst pulses | Missed | Extra | Gated due | Optional | Forbidden | Gated pulses |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 22 | 22 | 0 | 0 | 23 | 12 | 23 | 34 |
| fs_cold | 24 | 24 | 0 | 0 | 23 | 12 | 23 | 34 |
| sf_hot_low | 20 | 20 | 0 | 0 | 23 | 12 | 23 | 34 |
| fs_hot_low | 20 | 20 | 0 | 0 | 23 | 12 | 23 | 34 |
| sf_hot_high | 26 | 26 | 0 | 0 | 23 | 12 | 23 | 35 |
| fs_hot_high | 27 | 27 | 0 | 0 | 23 | 12 | 23 | 35 |
| ff_hot_low | 23 | 23 | 0 | 0 | 23 | 12 | 23 | 34 |
| ff_cold_high | 29 | 30 | 0 | **1** | 23 | 12 | 23 | **37** |
| ss_rc_low | 20 | 20 | 0 | 0 | 23 | 1 | 34 | 23 |
| ff_rc_high | 28 | 28 | 0 | 0 | 23 | 12 | 23 | 35 |
| tt_low_high | 23 | 23 | 0 | 0 | 23 | 12 | 23 | 34 |
| tt_high_low | 29 | 29 | 0 | 0 | 23 | 12 | 23 | 35 |

### Failure at ff_cold_high

The three misses at ff_cold_high (ff, VDD 1.98 V, VEX 3.6 V, -20 C) come from the benches' operating point and not from the circuit. Each bench at this crossing started its transient halfway through a detection.

The quench loop and the self-timed reset loop together have a balanced DC solution, with ANODE at 1.53 V, QG at 0.88 V, DET at 0.95 V, the hold-off timer at 1.28 V and the reset NMOS gate at 0.97 V. The decks steer away from it with a `.nodeset` on ANODE (0 V) and QG (VEX). At ff_cold_high that is not enough. Newton's first attempt fails, ngspice falls back to gmin stepping (and in the five-pixel sweep to source stepping), and the operating point lands on the balanced solution, with OUT at VDD from time zero. This was the only crossing where any bench needed gmin or source stepping.

- Burst: OUT is high from time zero until 2.36 ns, which counts as one extra pulse.
- Gated: OUT is high at time zero, dips at 0.98 ns and rises again at 1.29 ns as the pixel falls into a detection, which gives two false pulses.
- Sweep: the pixel at VCON 1.0 V sat on the balanced point until its photon at 5 ns. Its timer was already near the trip, so the hold-off ended almost at once, and the dead time came out at 2.99 ns against 7.55 ns at VCON 0.8 V. That gives the ratio of 1.08 and the negative step. The pixel at VCON 0.4 V also started away from idle, with ANODE at 1.42 V.
- Event: the spurious cycle was over by 3 ns, so the photon at 5 ns gave a normal event and every event row was met. Its figures are still slightly off, because the anode was recovering from the spurious reset (-0.12 V at 4.9 ns) when the photon arrived.

The same decks with two more nodes in the `.nodeset` converge at once to the idle state at ff_cold_high, without gmin stepping. The added nodes are DET at 0 V and the hold-off timer (`xdut.xholdoff.timer`) at 0 V. Neither node is enough alone, and DET with the reset NMOS gate, or DET with HOLD, RST and the reset NMOS gate, still lands on the balanced point. With the two nodes added, all rows are met at ff_cold_high. These figures come from the schematic, from `signoff sim` of the four benches at ff_cold_high with copies of the decks that differ only in the `.nodeset` line.

| Figure at ff_cold_high | Crossing run | Decks with DET and timer set |
|---|---|---|
| Onset (ns) | 0.543 | 0.538 |
| Reset recovery (ns) | 0.442 | 0.442 |
| Release (ns) | 0.222 | 0.222 |
| Dead time at VCON 0.2 V, event (ns) | 2.80 | 2.76 |
| Undershoot (%) | 3.77 | 3.77 |
| Dead time at 0.2, 0.4, 0.6, 0.8, 1.0 V (ns) | 2.76, 3.23, 4.60, 7.55, 2.99 | 2.76, 3.33, 4.60, 7.55, 15.4 |
| Dead-time ratio | 1.08 | 5.57 |
| Smallest step (ns) | -4.56 | 0.570 |
| Burst avalanches, pulses, count error | 29, 30, 1 | 29, 29, 0 |
| Gated pulses, false pulses | 37, 2 | 35, 0 |

We ran the event bench with the changed deck at the other eleven crossings as well. The figures equal the crossing run's to five digits, because those operating points converged without help. The startup bench, which ramps the real supplies in both orders, counts 0 at ff_cold_high (12 avalanches, 12 pulses, 24 photons, schematic, `signoff sim` at that crossing), so a real power-up reaches the idle state there.

The benches now steer DET and the timing node to 0 V as well, the timing node is a net of the top level (`xdut.timer`), labelled in the layout so that the `.nodeset` finds it in the extracted netlist, and the timing measure refuses a run whose pixel is not idle at time zero. The second run needed no fallback at any crossing.

## Close margins

In the fourth run, on the extracted layout:

- The dead-time ratio is 3.11 against 3 at fs_hot_high, where the starving PMOS is fastest (13.0 ns at VCON 1.0 V). The goal of 3.3 that holds the locked corners is not set at the crossings, and fs_hot_high is under it.
- Undershoot is 4.24% against 5% at tt_high_low.
- The dead time at VCON 1.0 V is 2180 ns at sf_cold, 0.82 us short of the sweep's 3 us stop.
- Onset is at most 1.09 ns and the release at most 0.37 ns, against 1.5 and 0.5 ns.
- The wait from gate-ON to ready after a one-bit gate-OFF is at most 2.22 ns (ss_rc_low).

In the third run, on the extracted layout:

- The dead-time ratio is 3.13 against 3 at fs_hot_high (16.1 ns at VCON 1.0 V in the second run, 13.0 ns in the third).
- Undershoot is 4.27% against 5% at tt_high_low.
- The dead time at VCON 1.0 V is 2181 ns at sf_cold, 0.82 us short of the sweep's 3 us stop.
- Onset is at most 1.07 ns and the release at most 0.36 ns, against 1.5 and 0.5 ns.

In the second run, on the extracted layout:

- The dead time at VCON 1.0 V is 2870 ns at sf_cold, where the starving PMOS is slowest. The sweep stops at 3 us and fails there, so the margin is only 0.13 us. The ratio row itself is met by far (437), but a small change that slows the hold-off at this crossing would leave the sweep without a figure here.
- The dead-time ratio is 3.35 against 3 at fs_hot_high, where the starving PMOS is fastest and the hold-off at VCON 1.0 V is the shortest of the set (16.1 ns).
- Undershoot is 4.33% against 5% at tt_high_low, where VEX is 3.0 V and the reset gate falls fastest.
- Onset is at most 1.06 ns and the release at most 0.31 ns (both at ss_rc_low), against 1.5 and 0.5 ns.

## Not covered

- Only the event, sweep, burst and gated benches were run at the crossings, in every run, and the gateshort bench in the fourth. Clocked, lockup, gatefall, mismatch, power and startup were not, except startup once at ff_cold_high in the first run. The lockup case, an avalanche held by the reset, is the slowest pulse of the design (1.88 ns after its onset at ss_hot, against the 2.0 ns window of the pulse counter). Outside the configuration, the lockup bench was run once with `signoff sim` at ss_rc_low, fs_hot_low and sf_hot_low on the extracted layout, and counted 0 at each. With its photon moved to 97% of VEX, in a scratch copy of the deck, the pulse came at most 1.88 ns after its onset (ss_rc_low).
