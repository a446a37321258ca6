# ORTAB at the crossings of the ranges

CI signs ORTAB off at three corners (tt at 27 C and 1.2 V, ss at -20 C and 1.08 V with slow passives, ff at
85 C and 1.32 V with fast passives). This page holds the nominal die at the crossings of the specification's
ranges that CI does not run: every MOS section of the kit (tt, ss, ff, sf, fs) at -20 and 85 C at 1.08 V, the
lower supply, with the resistor and capacitor corners at both ends against the transistors, and CI's ss_cold
and ff_hot for the mismatch samples. Every figure is from the schematic. The benches are each block's
shortest: line, the saturation margins, noise, stab, tc, cal, zout, start-up after a 1 us ramp and wake. The
whole-circuit transient is left out; CI runs it at its three corners.

Run `make crossings` to renew it. It runs `signoff run crossings/ortab_crossings.toml -j 2`, then the
saturation margins with `signoff sim crossings/ortab_crossings.toml margins --schematic -j 2` (that bench
probes devices by name, which an extracted netlist does not keep), then `crossings/report.py`, which writes
this page from signoff's values.csv and report.json. The last run took 35 minutes with -j 2 and ended SIGNOFF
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
| Output noise 100 Hz to 100 kHz by .noise after calibration, 10 pF load | at most 100 | 83.59 | uVrms | ss_hot_rwcs | 66.11 | 83.59 | met |
| Temperature coefficient, box method over -20 to 85 C, default PTAT code | at most 200 | 87.88 | ppm/C | ff_cold_rwcs | 50.06 | 87.88 | met |
| Line sensitivity over 1.08 to 1.32 V, magnitude | at most 5 | 0.8352 | mV/V | ff_hot_rwcs | 0.02192 | 0.8352 | met |
| Lowest supply at which Vref stays within 1 mV of its value at 1.2 V | at most 1.08 | 0.8313 | V | ss_cold_rbcs | 0.6538 | 0.8313 | met |
| Phase margin of the reference loop, 10 pF load | at least 45 | 92.29 | deg | ss_cold_rbcs | 92.29 | 99.25 | met |
| Gain margin of the reference loop, 10 pF load | at least 10 | 12.6 | dB | ff_hot_rbcs | 12.6 | 15.26 | met |
| Phase margin of the calibration keeper loop, which holds the core while the op-amp is measured | at least 45 | 96.46 | deg | ss_hot_rbcs | 96.46 | 98.55 | met |
| Core with its start-up circuit: Vref within 1% of final, from the end of a 1 us supply ramp | at most 40 | 4.589 | us | ff_hot_rwcs tramp=1e-06 | 1.191 | 4.589 | met |
| Residual op-amp input offset after calibration, magnitude, nominal die | at most 1 | 0.08758 | mV | ss_hot_rbcs | 0.009266 | 0.08758 | met |
| Residual op-amp input offset after calibration, magnitude, worst of 30 fixed-seed samples | at most 1 | | mV | | | | not measured |
| Vref sigma after calibration, 30 fixed-seed samples | at most 5 | | mV | | | | not measured |
| Vref sigma before calibration (reported, no limit) | reported | | mV | | | | not measured |
| Untrimmed op-amp input offset sigma (reported; the goal below uses it) | reported | | mV | | | | not measured |
| Smaller side of the trim range, input-referred, worst of 30 samples (the goal below uses it) | at least 0 | | mV | | | | not measured |
| Vref at the end of the start-up run against the running state of the same die, magnitude | at most 1 | 0.00135 | % | ss_hot_rwcs tramp=1e-06 | 0.001008 | 0.00135 | met |
| Vref within 1% of the running state, from the zero-current state (vg held at vdd, then let go) | at most 40 | 21.12 | us | ss_hot_rwcs | 11.43 | 21.12 | met |
| Vref at the end of the wake run against the running state, magnitude | at most 1 | 0.0001194 | % | ff_cold_rwcs | 1.526e-06 | 0.0001194 | met |
| Output impedance at vref at 100 Hz, calibrated die (reported) | reported |  | kOhm |  | 59.77 | 89.55 | reported |
| Largest DC current drawn from or fed into vref that keeps Vref within 1 mV (reported) | reported |  | nA |  | 11.14 | 16.71 | reported |
| Gain of the reference loop at DC (reported) | reported |  | dB |  | 30.43 | 34.96 | reported |

## Figures by corner

Nominal die; start-up after a 1 us supply ramp.

| corner | noise uVrms | TC ppm/C | line mV/V | vdd min V | PM deg | GM dB | keeper PM deg | loop gain dB | residual mV | start-up us | wake us | Zout kOhm | max load nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 69.32 | 50.06 | 0.2583 | 0.8137 | 96.04 | 15.26 | 97.28 | 34.96 | 0.01847 | 2.768 | 17.64 | 89.55 | 11.14 |
| ff_hot | 79.47 | 85.13 | 0.5578 | 0.7332 | 96.77 | 12.71 | 98 | 30.43 | 0.009266 | 3.921 | 11.71 | 59.77 | 16.71 |
| tt_cold | 67.92 | 62.69 | 0.1918 | 0.7392 | 96.93 | 13.95 | 97.94 | 34.47 | 0.03345 | 1.804 | 13.9 | 70.44 | 14.19 |
| tt_hot | 81.62 | 64.83 | 0.08405 | 0.7632 | 96.4 | 13.61 | 97.17 | 32.3 | 0.05861 | 2.579 | 17.18 | 68.68 | 14.55 |
| ss_cold_rbcs | 67.37 | 87.47 | 0.26 | 0.8313 | 92.29 | 14.01 | 96.59 | 34.52 | 0.02411 | 3.826 | 14.62 | 82.67 | 12.05 |
| ss_hot_rbcs | 81.23 | 87.47 | 0.2566 | 0.8243 | 93.5 | 13.14 | 96.46 | 32.6 | 0.08758 | 3.424 | 17.7 | 71.13 | 14.04 |
| ss_hot_rwcs | 83.59 | 50.06 | 0.2364 | 0.7987 | 96.41 | 14.72 | 96.78 | 33.05 | 0.08144 | 1.835 | 21.12 | 80.01 | 12.49 |
| ff_cold_rbcs | 66.11 | 81.73 | 0.1844 | 0.6707 | 96.23 | 12.85 | 98.29 | 33.87 | 0.04649 | 2.768 | 11.43 | 61.72 | 16.19 |
| ff_cold_rwcs | 68.17 | 87.88 | 0.3024 | 0.6538 | 99.25 | 14.01 | 98.55 | 34.37 | 0.04159 | 4.211 | 14.01 | 71.58 | 13.95 |
| ff_hot_rbcs | 79.6 | 84.4 | 0.5578 | 0.7332 | 95.9 | 12.6 | 97.68 | 30.53 | 0.04318 | 3.155 | 13.93 | 61.39 | 16.28 |
| ff_hot_rwcs | 82.17 | 83.72 | 0.8352 | 0.7113 | 98.35 | 14.19 | 97.81 | 31.24 | 0.03706 | 4.589 | 17.02 | 71.53 | 13.98 |
| sf_cold_rbcs | 66.56 | 83.12 | 0.2518 | 0.7198 | 94.98 | 13.09 | 97.77 | 34.12 | 0.02223 | 1.191 | 13.62 | 65.79 | 15.2 |
| sf_cold_rwcs | 68.59 | 68.78 | 0.2319 | 0.7057 | 98.15 | 14.4 | 98.08 | 34.61 | 0.01738 | 3.503 | 16.6 | 75.27 | 13.27 |
| sf_hot_rbcs | 80.11 | 83.12 | 0.2759 | 0.7482 | 95.07 | 12.69 | 97.3 | 30.77 | 0.07594 | 1.505 | 16.57 | 63.82 | 15.67 |
| sf_hot_rwcs | 82.6 | 68.78 | 0.1991 | 0.7248 | 97.58 | 14.31 | 97.44 | 31.55 | 0.07485 | 4.11 | 20.29 | 73.72 | 13.56 |
| fs_cold_rbcs | 67.22 | 85.13 | 0.1201 | 0.7907 | 95.53 | 13.3 | 97.81 | 34.26 | 0.04796 | 1.734 | 12.1 | 65.32 | 15.31 |
| fs_cold_rwcs | 69.19 | 52.83 | 0.08018 | 0.7732 | 98.6 | 14.52 | 98.11 | 34.71 | 0.04267 | 3.122 | 14.68 | 74.85 | 13.35 |
| fs_hot_rbcs | 80.73 | 87.87 | 0.02192 | 0.8013 | 95.16 | 12.84 | 97.04 | 32.27 | 0.04383 | 1.389 | 14.73 | 63.63 | 15.72 |
| fs_hot_rwcs | 83.14 | 50.22 | 0.1182 | 0.7768 | 97.71 | 14.44 | 97.25 | 32.71 | 0.04078 | 3.527 | 17.68 | 73.52 | 13.59 |

## Mismatch samples

30 fixed seeds at each corner (`cal`). A row with samples is judged only when every run gives a value, so
where a run failed the figures below are those printed by the runs that converged, read from their logs,
and signoff judged none of them.

| corner | runs | failed | worst residual mV | sigma Vref after cal mV | sigma Vref before mV | sigma raw offset mV | least trim half-range mV |
|---|---|---|---|---|---|---|---|
| ff_hot | 30 | 0 | 0.1559 | 1.772 | 2.468 | 0.526 | 5.283 |
| ss_cold | 30 | 2 (samples 12, 15) | 0.2793 | 1.577 | 2.572 | 0.5784 | 2.871 |

## Saturation margins

Vsd less Vdsat at 1.08 V with vddd and the pins tied high at 1.08 V, in mV (`benches/margins.sp`, schematic).
Every source, cascode and tail must keep 100 mV.

| corner | source A | source B | cascode A | cascode B | tail | vbn copy | 2nd-stage load |
|---|---|---|---|---|---|---|---|
| ss_cold | 113 | 114 | 230 | 400 | 177 | 592 | 365 |
| ff_hot | 135 | 136 | 162 | 407 | 381 | 615 | 200 |
| tt_cold | 124 | 125 | 249 | 421 | 253 | 623 | 320 |
| tt_hot | 127 | 128 | 139 | 383 | 304 | 589 | 247 |
| ss_cold_rbcs | 104 | 105 | 223 | 396 | 158 | 575 | 370 |
| ss_hot_rbcs | 111 | 112 | 105 | 350 | 201 | 534 | 299 |
| ss_hot_rwcs | 118 | 119 | 120 | 362 | 230 | 561 | 292 |
| ff_cold_rbcs | 135 | 135 | 270 | 444 | 332 | 652 | 273 |
| ff_cold_rwcs | 146 | 147 | 273 | 445 | 351 | 669 | 268 |
| ff_hot_rbcs | 135 | 136 | 162 | 407 | 381 | 615 | 200 |
| ff_hot_rwcs | 144 | 145 | 175 | 416 | 409 | 641 | 193 |
| sf_cold_rbcs | 117 | 118 | 267 | 441 | 287 | 595 | 298 |
| sf_cold_rwcs | 127 | 128 | 273 | 444 | 306 | 612 | 294 |
| sf_hot_rbcs | 122 | 123 | 154 | 399 | 335 | 557 | 226 |
| sf_hot_rwcs | 130 | 131 | 168 | 410 | 363 | 583 | 219 |
| fs_cold_rbcs | 120 | 121 | 226 | 399 | 201 | 633 | 345 |
| fs_cold_rwcs | 131 | 131 | 231 | 402 | 220 | 650 | 340 |
| fs_hot_rbcs | 123 | 125 | 112 | 357 | 245 | 593 | 274 |
| fs_hot_rwcs | 131 | 132 | 126 | 368 | 273 | 619 | 267 |

The least is 104.5 mV, the source A at ss_cold_rbcs.

## Misses

- offset_residual: 2 of 60 runs gave no value: at ss_cold sample 12, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_12/run.log
- vref_sigma_cal: 2 of 60 runs gave no value: at ss_cold sample 12, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_12/run.log
- vref_sigma_raw: 2 of 60 runs gave no value: at ss_cold sample 12, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_12/run.log
- offset_raw_sigma: 2 of 60 runs gave no value: at ss_cold sample 12, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_12/run.log
- trim_half_range: 2 of 60 runs gave no value: at ss_cold sample 12, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/ortab_crossings/spec/cal/ss_cold_sample_12/run.log
- cal at ss_cold sample 12: the run failed (Transient op failed, timestep too small)
- cal at ss_cold sample 15: the run failed (Transient op failed, timestep too small)
- trim_range_sigmas: this run measured no figure spec.trim_half_range; it has spec.dc_gain, spec.gain_margin, spec.headroom, spec.line, spec.load_max, spec.noise, spec.offset_residual_nominal, spec.phase_margin, spec.phase_margin_cal, spec.startup, spec.startup_end, spec.tc, spec.wake, spec.wake_end, spec.zout
