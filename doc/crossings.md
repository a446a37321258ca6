# ORTAB at the crossings of the ranges

CI signs ORTAB off at three corners (tt at 27 C and 1.2 V, ss at -20 C and 1.08 V with slow passives, ff at
85 C and 1.32 V with fast passives). This page holds the nominal die at the crossings of the specification's
ranges that CI does not run: every MOS section of the kit (tt, ss, ff, sf, fs) at -20 and 85 C at 1.08 V, the
lower supply, with the resistor and capacitor corners at both ends against the transistors, ff at -20 C and
1.32 V with fast passives, and CI's ss_cold and ff_hot for the mismatch samples. Every figure is from the
extracted core with the other blocks as
schematics, except the saturation margins, which are from the schematic. The benches are each block's
shortest: line, the saturation margins, noise, stab, tc, cal, zout, start-up after a 1 us ramp and wake. The
whole-circuit transient is left out; CI runs it at its three corners.

Run `make crossings` to renew it. It runs `signoff run crossings/ortab_crossings.toml -j 3`, then the
saturation margins with `signoff sim crossings/ortab_crossings.toml margins --schematic -j 2` (that bench
probes devices by name, which an extracted netlist does not keep), then `crossings/report.py`, which writes
this page from signoff's values.csv and report.json and from each run's own log. The last run took 30 minutes on commit c827b87 (signoff at -j 8 on an otherwise idle machine), and ended SIGNOFF
FAIL.

The configuration includes no locked limits file, so that CI's corners and the rows of the whole-circuit,
model and logic benches stay out. signoff's lock check lets it stand and notes that its limits are its own.
Every row that shares a name with a locked row keeps that row's figure and bound, and the script stops
before writing if one differs (offset_residual, vref_sigma_cal, vref_sigma_raw, noise, tc, line, headroom, phase_margin, gain_margin, phase_margin_cal, startup, offset_raw_sigma, trim_half_range).

## Corners

| corner | MOS | temperature | supply | res, cap |
|---|---|---|---|---|
| ss_cold | ss | -20 C | 1.08 V | wcs |
| ff_hot | ff | 85 C | 1.32 V | bcs |
| tt_cold | tt | -20 C | 1.08 V | typ |
| tt_hot | tt | 85 C | 1.08 V | typ |
| ss_cold_rbcs | ss | -20 C | 1.08 V | bcs |
| ss_hot_rbcs | ss | 85 C | 1.08 V | bcs |
| ss_hot_rwcs | ss | 85 C | 1.08 V | wcs |
| ff_cold_rbcs | ff | -20 C | 1.08 V | bcs |
| ff_cold_rwcs | ff | -20 C | 1.08 V | wcs |
| ff_cold_rbcs_1v32 | ff | -20 C | 1.32 V | bcs |
| ff_hot_rbcs | ff | 85 C | 1.08 V | bcs |
| ff_hot_rwcs | ff | 85 C | 1.08 V | wcs |
| sf_cold_rbcs | sf | -20 C | 1.08 V | bcs |
| sf_cold_rwcs | sf | -20 C | 1.08 V | wcs |
| sf_hot_rbcs | sf | 85 C | 1.08 V | bcs |
| sf_hot_rwcs | sf | 85 C | 1.08 V | wcs |
| fs_cold_rbcs | fs | -20 C | 1.08 V | bcs |
| fs_cold_rwcs | fs | -20 C | 1.08 V | wcs |
| fs_hot_rbcs | fs | 85 C | 1.08 V | bcs |
| fs_hot_rwcs | fs | 85 C | 1.08 V | wcs |

## Rows

Worst of every corner, or of the 30 samples at each of ss_cold and ff_hot.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| Output noise 100 Hz to 100 kHz by .noise after calibration, 10 pF load | at most 100 | 82.2 | uVrms | ss_hot_rwcs | 64.73 | 82.2 | met |
| Temperature coefficient, box method over -20 to 85 C, default PTAT code | at most 200 | 94.62 | ppm/C | ss_cold_rbcs | 54.15 | 94.62 | met |
| Line sensitivity over 1.08 to 1.32 V, magnitude | at most 5 | 0.3708 | mV/V | ff_hot | 0.1833 | 0.3708 | met |
| Lowest supply at which Vref stays within 1 mV of its value at 1.2 V | at most 1.08 | 0.8578 | V | ss_cold_rbcs | 0.6823 | 0.8578 | met |
| Phase margin of the reference loop, 10 pF load | at least 45 | 79.05 | deg | ff_cold_rbcs | 79.05 | 90.62 | met |
| Gain margin of the reference loop, 10 pF load | at least 10 | 14.9 | dB | ff_cold_rbcs_1v32 | 14.9 | 16.64 | met |
| Phase margin of the calibration keeper loop, which holds the core while the op-amp is measured | at least 45 | 95.1 | deg | ss_cold_rbcs | 95.1 | 97.85 | met |
| Core with its start-up circuit: Vref within 1% of final, from the end of a 1 us supply ramp | at most 40 | 17.02 | us | ss_hot_rwcs | 8.602 | 17.02 | met |
| Residual op-amp input offset after calibration, magnitude, nominal die | at most 1 | 0.06854 | mV | fs_hot_rbcs | 0.003025 | 0.06854 | met |
| Residual op-amp input offset after calibration, magnitude, worst of 30 fixed-seed samples | at most 1 | | mV | | | | not measured |
| Vref sigma after calibration, 30 fixed-seed samples | at most 5 | | mV | | | | not measured |
| Vref sigma before calibration (reported, no limit) | reported | | mV | | | | not measured |
| Untrimmed op-amp input offset sigma (reported; the goal below uses it) | reported | | mV | | | | not measured |
| Smaller side of the trim range, input-referred, worst of 30 samples (the goal below uses it) | at least 0 | | mV | | | | not measured |
| Vref at the end of the start-up run against the running state of the same die, magnitude | at most 1 | 0.001846 | % | sf_hot_rbcs | 0.0007563 | 0.001846 | met |
| Vref within 1% of the running state, from the zero-current state (vg held at vdd, then let go) | at most 40 | 16.73 | us | ss_hot_rwcs | 8.032 | 16.73 | met |
| Vref at the end of the wake run against the running state, magnitude | at most 1 | 0.0009165 | % | sf_hot_rbcs | 7.917e-06 | 0.0009165 | met |
| Output impedance at vref at 100 Hz, calibrated die (reported) | reported |  | kOhm |  | 58.98 | 77.24 | reported |
| Largest DC current drawn from or fed into vref that keeps Vref within 1 mV (reported) | reported |  | nA |  | 12.93 | 16.92 | reported |
| Gain of the reference loop at DC (reported) | reported |  | dB |  | 29.25 | 34.21 | reported |
| cal: largest change of an operating point reached again in twice the steps | at most 20 | 6.247 | uV | fs_hot_rwcs | 1.992 | 6.247 | met |
| cal: largest change of an operating point reached again in twice the steps, worst of 30 fixed-seed samples | at most 20 | | uV | | | | not measured |
| noise: largest change of an operating point reached again in twice the steps, or found afresh for noise | at most 20 | 7.638 | uV | sf_hot_rbcs | 1.992 | 7.638 | met |
| tc: largest change of an operating point reached again in twice the steps | at most 20 | 6.247 | uV | fs_hot_rwcs | 1.992 | 6.247 | met |
| line: largest change of an operating point reached again in twice the steps | at most 20 | 6.506 | uV | tt_hot | 2.431 | 6.506 | met |
| zout: largest change of an operating point reached again in twice the steps, or found afresh for AC | at most 20 | 7.638 | uV | sf_hot_rbcs | 1.992 | 7.638 | met |
| stab: largest change of an operating point repeated with a fallback twice as long | at most 20 | 1.736 | uV | ss_cold | 0.4927 | 1.736 | met |
| Supply rejection at vref at 1 kHz, calibrated die, 10 pF load | at least 60 | 67.3 | dB | ff_hot | 67.3 | 73.49 | met |
| Supply rejection at vref at 100 kHz, calibrated die, 10 pF load | at least 20 | 47.65 | dB | fs_hot_rwcs | 47.65 | 49.9 | met |
| psrr: largest change of an operating point reached again in twice the steps, or found afresh for AC | at most 20 | 7.638 | uV | sf_hot_rbcs | 1.992 | 7.638 | met |
| Phase margin of the reference loop in RUN, 10 pF on vref, against 60 deg | at least 60 | 79.05 | deg | ff_cold_rbcs | 79.05 | 90.62 | met |
| Gain margin of the reference loop in RUN, 10 pF on vref, against 12 dB | at least 12 | 14.9 | dB | ff_cold_rbcs_1v32 | 14.9 | 16.64 | met |
| Phase margin of the keeper loop in CAL, against 60 deg | at least 60 | 95.1 | deg | ss_cold_rbcs | 95.1 | 97.85 | met |
| Output noise 100 Hz to 100 kHz after calibration, 10 pF load, against 80 uVrms | at most 80 | 82.2 | uVrms | ss_hot_rwcs | 64.73 | 82.2 | missed |

## Figures by corner

Nominal die; start-up after a 1 us supply ramp. Each figure is the one signoff judged, or where signoff
judged none for the row (a run failed elsewhere) the one that the corner's own run printed; "none" marks a
corner whose run gave no figure, named under Misses.

| corner | noise uVrms | TC ppm/C | line mV/V | vdd min V | PM deg | GM dB | keeper PM deg | loop gain dB | residual mV | start-up us | wake us | Zout kOhm | max load nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 68.47 | 55.36 | 0.2208 | 0.8357 | 87.47 | 15.85 | 97.37 | 34.21 | 0.02066 | 16.38 | 15.61 | 77.24 | 12.93 |
| ff_hot | 77.83 | 89.67 | 0.3708 | 0.7552 | 83.47 | 15.88 | 96.46 | 29.49 | 0.02772 | 8.817 | 8.54 | 59.13 | 16.88 |
| tt_cold | 66.71 | 69.11 | 0.2042 | 0.7662 | 83.97 | 15.43 | 96.8 | 33.67 | 0.033 | 12.73 | 12.12 | 66.37 | 15.05 |
| tt_hot | 80.06 | 69.11 | 0.2625 | 0.7927 | 87.13 | 16.32 | 96.77 | 31.37 | 0.01443 | 13.14 | 12.85 | 65.87 | 15.14 |
| ss_cold_rbcs | 66.33 | 94.62 | 0.2458 | 0.8578 | 79.63 | 15.61 | 95.1 | 33.7 | 0.02223 | 14.01 | 13.26 | 68.57 | 14.56 |
| ss_hot_rbcs | 79.65 | 94.62 | 0.2917 | 0.8508 | 83.48 | 16.34 | 95.66 | 31.7 | 0.00416 | 14.58 | 14.36 | 64.17 | 15.57 |
| ss_hot_rwcs | 82.2 | 55.36 | 0.2583 | 0.8337 | 90.45 | 16.64 | 97.27 | 32.21 | 0.00548 | 17.02 | 16.73 | 73.72 | 13.51 |
| ff_cold_rbcs | 64.73 | 89.37 | 0.2458 | 0.6967 | 79.05 | 14.93 | 95.69 | 33.02 | 0.04425 | 10.06 | 9.497 | 59.78 | 16.7 |
| ff_cold_rwcs | 67.1 | 81.56 | 0.2167 | 0.6823 | 86.95 | 15.2 | 97.84 | 33.59 | 0.05205 | 12.01 | 11.46 | 69.8 | 14.3 |
| ff_cold_rbcs_1v32 | 64.74 | 89.73 | 0.2167 | 0.6937 | 79.2 | 14.9 | 95.78 | 33.03 | 0.0491 | 8.602 | 8.032 | 58.98 | 16.92 |
| ff_hot_rbcs | 77.88 | 89.37 | 0.3708 | 0.7552 | 83.3 | 15.9 | 96.35 | 29.47 | 0.01198 | 10.43 | 10.05 | 59.81 | 16.71 |
| ff_hot_rwcs | 80.66 | 81.51 | 0.3708 | 0.7462 | 90.23 | 16.23 | 97.83 | 30.3 | 0.01882 | 12.25 | 11.99 | 70.04 | 14.26 |
| sf_cold_rbcs | 65.23 | 89.7 | 0.2 | 0.7362 | 79.7 | 15.2 | 95.61 | 33.24 | 0.003924 | 12.4 | 11.98 | 61.51 | 16.24 |
| sf_cold_rwcs | 67.47 | 66.92 | 0.1833 | 0.7173 | 87.5 | 15.48 | 97.7 | 33.8 | 0.003025 | 14.73 | 14.28 | 71.3 | 14.01 |
| sf_hot_rbcs | 78.36 | 89.7 | 0.2958 | 0.7762 | 83.89 | 16.14 | 96.39 | 29.25 | 0.0492 | 12.81 | 12.44 | 60.9 | 16.35 |
| sf_hot_rwcs | 81.04 | 66.92 | 0.2583 | 0.7642 | 90.62 | 16.47 | 97.77 | 30.28 | 0.03793 | 15.02 | 14.82 | 70.98 | 14.08 |
| fs_cold_rbcs | 65.98 | 93.07 | 0.2083 | 0.8137 | 80.09 | 15.21 | 95.77 | 33.44 | 0.0559 | 11.21 | 10.33 | 61.38 | 16.27 |
| fs_cold_rwcs | 68.18 | 54.15 | 0.1958 | 0.7947 | 87.88 | 15.46 | 97.85 | 33.96 | 0.04952 | 13.23 | 12.33 | 71.2 | 14.03 |
| fs_hot_rbcs | 79.16 | 93.07 | 0.275 | 0.8257 | 83.49 | 16.05 | 95.9 | 31.38 | 0.06854 | 11.6 | 11.26 | 60.81 | 16.41 |
| fs_hot_rwcs | 81.78 | 54.15 | 0.2583 | 0.8113 | 90.45 | 16.36 | 97.47 | 31.86 | 0.05873 | 13.51 | 13.18 | 70.9 | 14.09 |

## Mismatch samples

30 fixed seeds at each corner (`cal`). A row with samples is judged only when every run gives a value, so
where a run failed the figures below are those printed by the runs that converged, read from their logs,
and signoff judged none of them.

| corner | runs | failed | worst residual mV | sigma Vref after cal mV | sigma Vref before mV | sigma raw offset mV | least trim half-range mV |
|---|---|---|---|---|---|---|---|
| ff_hot | 30 | 0 | 0.1339 | 1.468 | 2.839 | 0.5455 | 3.058 |
| ss_cold | 30 | 1 (sample 15) | | | 2.835 | 0.5803 | 3.231 |

Sample 15's replay at ss_cold lost its operating point during the search, so the residual and calibrated Vref
that it printed are not counted and those two cells are left empty; the row's other three cells hold the
figures that all 30 runs printed, sample 15's among them.

## Saturation margins

Vsd less Vdsat at 1.08 V with vddd and the pins tied high at 1.08 V, in mV (`benches/margins.sp`, schematic).
Every source, cascode and tail must keep 100 mV.

| corner | source A | source B | cascode A | cascode B | tail | vbn copy | 2nd stage | 2nd-stage cascode |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 136 | 137 | 206 | 376 | 163 | 592 | 246 | 73 |
| ff_hot | 129 | 130 | 166 | 412 | 360 | 615 | 57 | 231 |
| tt_cold | 127 | 128 | 245 | 417 | 239 | 623 | 214 | 142 |
| tt_hot | 146 | 147 | 120 | 363 | 284 | 589 | 94 | 157 |
| ss_cold_rbcs | 100 | 101 | 227 | 400 | 143 | 575 | 243 | 53 |
| ss_hot_rbcs | 117 | 118 | 97 | 343 | 181 | 534 | 120 | 60 |
| ss_hot_rwcs | 157 | 158 | 80 | 322 | 210 | 561 | 127 | 89 |
| ff_cold_rbcs | 113 | 113 | 290 | 464 | 316 | 652 | 178 | 217 |
| ff_cold_rwcs | 152 | 153 | 265 | 437 | 336 | 669 | 181 | 237 |
| ff_cold_rbcs_1v32 | 113 | 113 | 290 | 464 | 316 | 652 | 178 | 217 |
| ff_hot_rbcs | 129 | 130 | 166 | 412 | 360 | 615 | 57 | 231 |
| ff_hot_rwcs | 172 | 173 | 145 | 387 | 389 | 641 | 63 | 259 |
| sf_cold_rbcs | 106 | 107 | 277 | 451 | 272 | 595 | 154 | 214 |
| sf_cold_rwcs | 145 | 145 | 254 | 425 | 292 | 612 | 157 | 234 |
| sf_hot_rbcs | 123 | 124 | 151 | 397 | 314 | 557 | 32 | 226 |
| sf_hot_rwcs | 165 | 166 | 132 | 373 | 343 | 583 | 39 | 254 |
| fs_cold_rbcs | 106 | 107 | 239 | 413 | 186 | 632 | 269 | 52 |
| fs_cold_rwcs | 144 | 144 | 217 | 387 | 206 | 649 | 272 | 72 |
| fs_hot_rbcs | 122 | 124 | 111 | 357 | 225 | 593 | 147 | 61 |
| fs_hot_rwcs | 164 | 165 | 92 | 334 | 254 | 619 | 154 | 90 |

The least is 32.0 mV, the 2nd stage at sf_hot_rbcs.

## Misses

- offset_residual: 1 of 60 runs gave no value: at ss_cold sample 15, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 22 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_15/run.log
- vref_sigma_cal: 1 of 60 runs gave no value: at ss_cold sample 15, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 22 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_15/run.log
- vref_sigma_raw: 1 of 60 runs gave no value: at ss_cold sample 15, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 22 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_15/run.log
- offset_raw_sigma: 1 of 60 runs gave no value: at ss_cold sample 15, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 22 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_15/run.log
- trim_half_range: 1 of 60 runs gave no value: at ss_cold sample 15, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 22 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_15/run.log
- op_drift_cal_samples: 1 of 60 runs gave no value: at ss_cold sample 15, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 22 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_15/run.log
- noise_80 at tt_hot: 80.06 uVrms, at most 80
- noise_80 at ss_hot_rwcs: 82.2 uVrms, at most 80
- noise_80 at ff_hot_rwcs: 80.66 uVrms, at most 80
- noise_80 at sf_hot_rwcs: 81.04 uVrms, at most 80
- noise_80 at fs_hot_rwcs: 81.78 uVrms, at most 80
- margin of the 2nd-stage cascode at ss_cold: 72.7 mV, at least 100
- margin of the 2nd stage at ff_hot: 56.8 mV, at least 100
- margin of the 2nd stage at tt_hot: 94.4 mV, at least 100
- margin of the source A at ss_cold_rbcs: 99.9 mV, at least 100
- margin of the 2nd-stage cascode at ss_cold_rbcs: 52.8 mV, at least 100
- margin of the cascode A at ss_hot_rbcs: 97.4 mV, at least 100
- margin of the 2nd-stage cascode at ss_hot_rbcs: 60.4 mV, at least 100
- margin of the cascode A at ss_hot_rwcs: 79.9 mV, at least 100
- margin of the 2nd-stage cascode at ss_hot_rwcs: 89.2 mV, at least 100
- margin of the 2nd stage at ff_hot_rbcs: 56.8 mV, at least 100
- margin of the 2nd stage at ff_hot_rwcs: 63.1 mV, at least 100
- margin of the 2nd stage at sf_hot_rbcs: 32.0 mV, at least 100
- margin of the 2nd stage at sf_hot_rwcs: 38.7 mV, at least 100
- margin of the 2nd-stage cascode at fs_cold_rbcs: 51.8 mV, at least 100
- margin of the 2nd-stage cascode at fs_cold_rwcs: 71.6 mV, at least 100
- margin of the 2nd-stage cascode at fs_hot_rbcs: 61.1 mV, at least 100
- margin of the cascode A at fs_hot_rwcs: 92.1 mV, at least 100
- margin of the 2nd-stage cascode at fs_hot_rwcs: 89.8 mV, at least 100
- trim_range_sigmas: this run measured no figure spec.trim_half_range; it has spec.dc_gain, spec.gain_margin, spec.gain_margin_12, spec.headroom, spec.line, spec.load_max, spec.noise, spec.noise_80, spec.offset_residual_nominal, spec.op_drift_cal, spec.op_drift_line, spec.op_drift_noise, spec.op_drift_psrr, spec.op_drift_stab, spec.op_drift_tc, spec.op_drift_zout, spec.phase_margin, spec.phase_margin_60, spec.phase_margin_cal, spec.phase_margin_cal_60, spec.psrr_100k, spec.psrr_1k, spec.startup, spec.startup_end, spec.tc, spec.wake, spec.wake_end, spec.zout
