# ORTAB at the crossings of the ranges

CI signs ORTAB off at three corners (tt at 27 C and 1.2 V, ss at -20 C and 1.08 V with slow passives, ff at
85 C and 1.32 V with fast passives). This page holds the nominal die at the crossings of the specification's
ranges that CI does not run: every MOS section of the kit (tt, ss, ff, sf, fs) at -20 and 85 C at 1.08 V, the
lower supply, with the resistor and capacitor corners at both ends against the transistors, and CI's ss_cold
and ff_hot for the mismatch samples. Every figure is from the extracted core with the other blocks as
schematics, except the saturation margins, which are from the schematic. The benches are each block's
shortest: line, the saturation margins, noise, stab, tc, cal, zout, start-up after a 1 us ramp and wake. The
whole-circuit transient is left out; CI runs it at its three corners.

Run `make crossings` to renew it. It runs `signoff run crossings/ortab_crossings.toml -j 3`, then the
saturation margins with `signoff sim crossings/ortab_crossings.toml margins --schematic -j 2` (that bench
probes devices by name, which an extracted netlist does not keep), then `crossings/report.py`, which writes
this page from signoff's values.csv and report.json. The last run took 115 minutes with -j 3, beside CI and other runs, and ended SIGNOFF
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
| Output noise 100 Hz to 100 kHz by .noise after calibration, 10 pF load | at most 100 | | uVrms | | | | not measured |
| Temperature coefficient, box method over -20 to 85 C, default PTAT code | at most 200 | | ppm/C | | | | not measured |
| Line sensitivity over 1.08 to 1.32 V, magnitude | at most 5 | | mV/V | | | | not measured |
| Lowest supply at which Vref stays within 1 mV of its value at 1.2 V | at most 1.08 | | V | | | | not measured |
| Phase margin of the reference loop, 10 pF load | at least 45 | 90.42 | deg | ss_cold_rbcs | 90.42 | 97.45 | met |
| Gain margin of the reference loop, 10 pF load | at least 10 | 12.68 | dB | ff_hot_rbcs | 12.68 | 15.1 | met |
| Phase margin of the calibration keeper loop, which holds the core while the op-amp is measured | at least 45 | 95.87 | deg | ss_hot_rbcs | 95.87 | 97.96 | met |
| Core with its start-up circuit: Vref within 1% of final, from the end of a 1 us supply ramp | at most 40 | 4.516 | us | ff_hot_rwcs tramp=1e-06 | 0.5536 | 4.516 | met |
| Residual op-amp input offset after calibration, magnitude, nominal die | at most 1 | | mV | | | | not measured |
| Residual op-amp input offset after calibration, magnitude, worst of 30 fixed-seed samples | at most 1 | | mV | | | | not measured |
| Vref sigma after calibration, 30 fixed-seed samples | at most 5 | | mV | | | | not measured |
| Vref sigma before calibration (reported, no limit) | reported | | mV | | | | not measured |
| Untrimmed op-amp input offset sigma (reported; the goal below uses it) | reported | | mV | | | | not measured |
| Smaller side of the trim range, input-referred, worst of 30 samples (the goal below uses it) | at least 0 | | mV | | | | not measured |
| Vref at the end of the start-up run against the running state of the same die, magnitude | at most 1 | 0.001307 | % | ss_hot_rwcs tramp=1e-06 | 0.0009883 | 0.001307 | met |
| Vref within 1% of the running state, from the zero-current state (vg held at vdd, then let go) | at most 40 | 22.25 | us | ss_hot_rwcs | 11.88 | 22.25 | met |
| Vref at the end of the wake run against the running state, magnitude | at most 1 | 0.0001369 | % | ff_cold_rwcs | 3.942e-06 | 0.0001369 | met |
| Output impedance at vref at 100 Hz, calibrated die (reported) | reported | | kOhm | | | | not measured |
| Largest DC current drawn from or fed into vref that keeps Vref within 1 mV (reported) | reported | | nA | | | | not measured |
| Gain of the reference loop at DC (reported) | reported |  | dB |  | 29.75 | 35.36 | reported |
| cal: largest change of an operating point repeated with a fallback twice as long | at most 20 | | uV | | | | not measured |
| noise: largest change of an operating point repeated with a fallback twice as long | at most 20 | | uV | | | | not measured |
| tc: largest change of an operating point repeated with a fallback twice as long | at most 20 | | uV | | | | not measured |
| line: largest change of an operating point repeated with a fallback twice as long | at most 20 | | uV | | | | not measured |
| zout: largest change of an operating point repeated with a fallback twice as long | at most 20 | | uV | | | | not measured |
| stab: largest change of an operating point repeated with a fallback twice as long | at most 20 | 9.564 | uV | fs_hot_rwcs | 5.441 | 9.564 | met |

## Figures by corner

Nominal die; start-up after a 1 us supply ramp.

| corner | noise uVrms | TC ppm/C | line mV/V | vdd min V | PM deg | GM dB | keeper PM deg | loop gain dB | residual mV | start-up us | wake us | Zout kOhm | max load nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold |  |  |  |  | 94.32 | 15.1 | 96.72 | 35.36 |  | 3.17 | 18.56 |  |  |
| ff_hot |  |  |  |  | 94.96 | 12.76 | 97.51 | 29.79 |  | 3.899 | 12.1 |  |  |
| tt_cold |  |  |  |  | 95.09 | 13.83 | 97.3 | 34.82 |  | 0.6542 | 14.57 |  |  |
| tt_hot |  |  |  |  | 94.54 | 13.62 | 96.63 | 32.46 |  | 2.201 | 17.89 |  |  |
| ss_cold_rbcs |  |  |  |  | 90.42 | 13.9 | 95.94 | 34.91 |  | 3.829 | 15.39 |  |  |
| ss_hot_rbcs |  |  |  |  | 91.57 | 13.21 | 95.87 | 32.91 |  | 3.524 | 18.6 |  |  |
| ss_hot_rwcs |  |  |  |  | 94.64 | 14.7 | 96.27 | 33.37 |  | 2.414 | 22.25 |  |  |
| ff_cold_rbcs |  |  |  |  | 94.23 | 12.76 | 97.58 | 34.16 |  | 2.728 | 11.88 |  |  |
| ff_cold_rwcs |  |  |  |  | 97.45 | 13.9 | 97.96 | 34.66 |  | 4.18 | 14.53 |  |  |
| ff_hot_rbcs |  |  |  |  | 94.08 | 12.68 | 97.18 | 29.97 |  | 3.061 | 14.52 |  |  |
| ff_hot_rwcs |  |  |  |  | 96.7 | 14.15 | 97.37 | 30.85 |  | 4.516 | 17.63 |  |  |
| sf_cold_rbcs |  |  |  |  | 93.02 | 13.01 | 97.05 | 34.41 |  | 1.193 | 14.17 |  |  |
| sf_cold_rwcs |  |  |  |  | 96.39 | 14.28 | 97.48 | 34.9 |  | 3.378 | 17.32 |  |  |
| sf_hot_rbcs |  |  |  |  | 93.41 | 12.81 | 96.91 | 29.75 |  | 0.5536 | 17.47 |  |  |
| sf_hot_rwcs |  |  |  |  | 95.99 | 14.31 | 97.07 | 30.82 |  | 3.97 | 21.33 |  |  |
| fs_cold_rbcs |  |  |  |  | 93.59 | 13.2 | 97.14 | 34.64 |  | 1.777 | 12.78 |  |  |
| fs_cold_rwcs |  |  |  |  | 96.83 | 14.39 | 97.54 | 35.09 |  | 2.969 | 15.44 |  |  |
| fs_hot_rbcs |  |  |  |  | 93.17 | 12.89 | 96.42 | 32.57 |  | 1.658 | 15.37 |  |  |
| fs_hot_rwcs |  |  |  |  | 95.93 | 14.39 | 96.73 | 33.01 |  | 3.283 | 18.43 |  |  |

## Mismatch samples

30 fixed seeds at each corner (`cal`). A row with samples is judged only when every run gives a value, so
where a run failed the figures below are those printed by the runs that converged, read from their logs,
and signoff judged none of them.

| corner | runs | failed | worst residual mV | sigma Vref after cal mV | sigma Vref before mV | sigma raw offset mV | least trim half-range mV |
|---|---|---|---|---|---|---|---|
| ff_hot | 30 | 0 | 0.1262 | 1.419 | 1.972 | 0.4551 | 3.868 |
| ss_cold | 30 | 0 | 0.1022 | 1.349 | 2.011 | 0.4872 | 4.037 |

## Saturation margins

Vsd less Vdsat at 1.08 V with vddd and the pins tied high at 1.08 V, in mV (`benches/margins.sp`, schematic).
Every source, cascode and tail must keep 100 mV.

| corner | source A | source B | cascode A | cascode B | tail | vbn copy | 2nd-stage load |
|---|---|---|---|---|---|---|---|
| ss_cold | 113 | 114 | 230 | 400 | 177 | 592 | 365 |
| ff_hot | 135 | 136 | 161 | 407 | 381 | 615 | 200 |
| tt_cold | 124 | 125 | 249 | 421 | 253 | 623 | 320 |
| tt_hot | 127 | 128 | 140 | 383 | 304 | 589 | 247 |
| ss_cold_rbcs | 104 | 105 | 224 | 396 | 158 | 575 | 370 |
| ss_hot_rbcs | 111 | 112 | 104 | 350 | 201 | 534 | 299 |
| ss_hot_rwcs | 118 | 119 | 120 | 361 | 229 | 561 | 292 |
| ff_cold_rbcs | 135 | 135 | 270 | 444 | 332 | 652 | 273 |
| ff_cold_rwcs | 146 | 147 | 274 | 445 | 351 | 669 | 268 |
| ff_hot_rbcs | 135 | 136 | 162 | 407 | 381 | 616 | 200 |
| ff_hot_rwcs | 144 | 145 | 175 | 416 | 409 | 641 | 193 |
| sf_cold_rbcs | 117 | 118 | 268 | 441 | 287 | 595 | 298 |
| sf_cold_rwcs | 127 | 128 | 273 | 444 | 307 | 612 | 294 |
| sf_hot_rbcs | 122 | 123 | 154 | 399 | 335 | 557 | 226 |
| sf_hot_rwcs | 130 | 131 | 168 | 410 | 363 | 583 | 219 |
| fs_cold_rbcs | 121 | 121 | 226 | 399 | 200 | 633 | 345 |
| fs_cold_rwcs | 131 | 131 | 231 | 401 | 219 | 649 | 340 |
| fs_hot_rbcs | 123 | 125 | 111 | 357 | 245 | 593 | 274 |
| fs_hot_rwcs | 131 | 132 | 126 | 368 | 274 | 619 | 267 |

The least is 104.4 mV, the cascode A at ss_hot_rbcs.

## Misses

- noise: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/noise/sf_cold_rbcs/run.log
- tc: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/tc/sf_cold_rbcs/run.log
- line: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/line/sf_cold_rbcs/run.log
- headroom: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/line/sf_cold_rbcs/run.log
- offset_residual_nominal: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/cal/sf_cold_rbcs/run.log
- offset_residual: 1 of 60 runs gave no value: at ss_cold sample 18, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_18/run.log
- vref_sigma_cal: 1 of 60 runs gave no value: at ss_cold sample 18, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_18/run.log
- vref_sigma_raw: 1 of 60 runs gave no value: at ss_cold sample 18, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_18/run.log
- offset_raw_sigma: 1 of 60 runs gave no value: at ss_cold sample 18, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_18/run.log
- trim_half_range: 1 of 60 runs gave no value: at ss_cold sample 18, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_18/run.log
- zout: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/zout/sf_cold_rbcs/run.log
- load_max: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/zout/sf_cold_rbcs/run.log
- op_drift_cal: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/cal/sf_cold_rbcs/run.log
- op_drift_noise: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/noise/sf_cold_rbcs/run.log
- op_drift_tc: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/tc/sf_cold_rbcs/run.log
- op_drift_line: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/line/sf_cold_rbcs/run.log
- op_drift_zout: 1 of 19 runs gave no value: at sf_cold_rbcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/ortab_crossings/spec/zout/sf_cold_rbcs/run.log
- trim_range_sigmas: this run measured no figure spec.trim_half_range; it has spec.dc_gain, spec.gain_margin, spec.op_drift_stab, spec.phase_margin, spec.phase_margin_cal, spec.startup, spec.startup_end, spec.wake, spec.wake_end
