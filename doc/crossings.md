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
this page from signoff's values.csv and report.json and from each run's own log. The last run took 110 minutes with -j 3 on commit 9d98d59, beside CI and other runs, and ended SIGNOFF
PASS.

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
| Output noise 100 Hz to 100 kHz by .noise after calibration, 10 pF load | at most 100 | 83.84 | uVrms | ss_hot_rwcs | 66.23 | 83.84 | met |
| Temperature coefficient, box method over -20 to 85 C, default PTAT code | at most 200 | 95.49 | ppm/C | ss_cold_rbcs | 54.05 | 95.49 | met |
| Line sensitivity over 1.08 to 1.32 V, magnitude | at most 5 | 0.7792 | mV/V | ff_hot_rwcs | 0.01667 | 0.7792 | met |
| Lowest supply at which Vref stays within 1 mV of its value at 1.2 V | at most 1.08 | 0.8267 | V | ss_hot_rbcs | 0.6528 | 0.8267 | met |
| Phase margin of the reference loop, 10 pF load | at least 45 | 90.43 | deg | ss_cold_rbcs | 90.43 | 97.48 | met |
| Gain margin of the reference loop, 10 pF load | at least 10 | 12.68 | dB | ff_hot_rbcs | 12.68 | 15.12 | met |
| Phase margin of the calibration keeper loop, which holds the core while the op-amp is measured | at least 45 | 95.9 | deg | ss_hot_rbcs | 95.9 | 98.06 | met |
| Core with its start-up circuit: Vref within 1% of final, from the end of a 1 us supply ramp | at most 40 | 4.519 | us | ff_hot_rwcs | 0.5688 | 4.519 | met |
| Residual op-amp input offset after calibration, magnitude, nominal die | at most 1 | 0.06867 | mV | ff_hot_rwcs | 0.02489 | 0.06867 | met |
| Residual op-amp input offset after calibration, magnitude, worst of 30 fixed-seed samples | at most 1 | 0.0991 | mV | ss_cold sample 26 | 0.002326 | 0.0991 | met |
| Vref sigma after calibration, 30 fixed-seed samples | at most 5 | 1.369 | mV | ff_hot, sigma of 30 samples | 1.269 | 1.369 | met |
| Vref sigma before calibration (reported, no limit) | reported |  | mV |  | 2.255 | 2.339 | reported |
| Untrimmed op-amp input offset sigma (reported; the goal below uses it) | reported |  | mV |  | 0.4768 | 0.5167 | reported |
| Smaller side of the trim range, input-referred, worst of 30 samples (the goal below uses it) | at least 0 | 3.871 | mV | ff_hot sample 23 | 3.871 | 4.303 | reported |
| Vref at the end of the start-up run against the running state of the same die, magnitude | at most 1 | 0.001343 | % | ff_hot_rwcs | 0.001004 | 0.001343 | met |
| Vref within 1% of the running state, from the zero-current state (vg held at vdd, then let go) | at most 40 | 22.33 | us | ss_hot_rwcs | 10.48 | 22.33 | met |
| Vref at the end of the wake run against the running state, magnitude | at most 1 | 0.0001369 | % | ff_cold_rwcs | 4.107e-06 | 0.0001369 | met |
| Output impedance at vref at 100 Hz, calibrated die (reported) | reported |  | kOhm |  | 59.72 | 90.01 | reported |
| Largest DC current drawn from or fed into vref that keeps Vref within 1 mV (reported) | reported |  | nA |  | 11.08 | 16.71 | reported |
| Gain of the reference loop at DC (reported) | reported |  | dB |  | 29.94 | 35.3 | reported |
| cal: largest change of an operating point reached again in twice the steps | at most 20 | 6.106 | uV | fs_hot_rwcs | 2.196 | 6.106 | met |
| cal: largest change of an operating point reached again in twice the steps, worst of 30 fixed-seed samples | at most 20 | 7.041 | uV | ff_hot sample 26 | 2.673 | 7.041 | met |
| noise: largest change of an operating point reached again in twice the steps, or found afresh for noise | at most 20 | 6.106 | uV | fs_hot_rwcs | 2.196 | 6.106 | met |
| tc: largest change of an operating point reached again in twice the steps | at most 20 | 6.106 | uV | fs_hot_rwcs | 2.196 | 6.106 | met |
| line: largest change of an operating point reached again in twice the steps | at most 20 | 6.23 | uV | fs_hot_rwcs | 2.196 | 6.23 | met |
| zout: largest change of an operating point reached again in twice the steps, or found afresh for AC | at most 20 | 6.106 | uV | fs_hot_rwcs | 2.196 | 6.106 | met |
| stab: largest change of an operating point repeated with a fallback twice as long | at most 20 | 12.85 | uV | ss_hot_rwcs | 1.388 | 12.85 | met |

## Figures by corner

Nominal die; start-up after a 1 us supply ramp. Each figure is the one signoff judged, or where signoff
judged none for the row (a run failed elsewhere) the one that the corner's own run printed; "none" marks a
corner whose run gave no figure, named under Misses.

| corner | noise uVrms | TC ppm/C | line mV/V | vdd min V | PM deg | GM dB | keeper PM deg | loop gain dB | residual mV | start-up us | wake us | Zout kOhm | max load nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 69.53 | 55.63 | 0.2625 | 0.8097 | 94.32 | 15.12 | 96.74 | 35.3 | 0.04217 | 3.189 | 18.61 | 90.01 | 11.08 |
| ff_hot | 79.7 | 90.66 | 0.5292 | 0.7352 | 94.95 | 12.76 | 97.53 | 29.97 | 0.02489 | 3.902 | 12.11 | 59.86 | 16.68 |
| tt_cold | 68.14 | 69.43 | 0.1917 | 0.7348 | 95.13 | 13.84 | 97.33 | 34.76 | 0.04446 | 0.6573 | 14.61 | 70.65 | 14.15 |
| tt_hot | 81.92 | 69.43 | 0.1 | 0.7638 | 94.58 | 13.63 | 96.66 | 32.43 | 0.05219 | 2.201 | 17.92 | 68.86 | 14.52 |
| ss_cold_rbcs | 67.59 | 95.49 | 0.2625 | 0.8263 | 90.43 | 13.93 | 95.95 | 34.85 | 0.04228 | 3.851 | 15.43 | 83.22 | 11.96 |
| ss_hot_rbcs | 81.49 | 95.49 | 0.2417 | 0.8267 | 91.6 | 13.23 | 95.9 | 32.86 | 0.0425 | 3.54 | 18.64 | 71.43 | 13.98 |
| ss_hot_rwcs | 83.84 | 55.63 | 0.225 | 0.8013 | 94.66 | 14.71 | 96.3 | 33.31 | 0.04597 | 2.426 | 22.33 | 80.28 | 12.45 |
| ff_cold_rbcs | 66.32 | 89.99 | 0.1875 | 0.6693 | 94.29 | 12.77 | 97.61 | 34.1 | 0.04459 | 2.737 | 11.92 | 61.86 | 16.15 |
| ff_cold_rwcs | 68.36 | 78.01 | 0.3083 | 0.6528 | 97.48 | 13.91 | 97.99 | 34.6 | 0.04444 | 4.195 | 14.58 | 71.72 | 13.93 |
| ff_cold_rbcs_1v32 | 66.23 | 90.74 | 0.1875 | 0.6693 | 95.51 | 12.75 | 98.06 | 34.06 | 0.06587 | 3.655 | 10.48 | 59.72 | 16.71 |
| ff_hot_rbcs | 79.9 | 89.99 | 0.4958 | 0.7338 | 94.07 | 12.68 | 97.2 | 30.12 | 0.06588 | 3.052 | 14.53 | 61.53 | 16.23 |
| ff_hot_rwcs | 82.44 | 78.01 | 0.7792 | 0.7123 | 96.68 | 14.15 | 97.39 | 30.97 | 0.06867 | 4.519 | 17.65 | 71.69 | 13.94 |
| sf_cold_rbcs | 66.78 | 90.84 | 0.2583 | 0.7268 | 93.06 | 13.02 | 97.08 | 34.35 | 0.03624 | 1.205 | 14.21 | 66.01 | 15.14 |
| sf_cold_rwcs | 68.79 | 62.43 | 0.2333 | 0.7153 | 96.4 | 14.29 | 97.51 | 34.84 | 0.03643 | 3.387 | 17.34 | 75.48 | 13.24 |
| sf_hot_rbcs | 80.4 | 90.84 | 0.3375 | 0.7512 | 93.39 | 12.81 | 96.92 | 29.94 | 0.04837 | 0.5688 | 17.49 | 63.98 | 15.63 |
| sf_hot_rwcs | 82.87 | 62.43 | 0.2417 | 0.7278 | 95.97 | 14.31 | 97.09 | 30.96 | 0.05085 | 3.963 | 21.34 | 73.88 | 13.53 |
| fs_cold_rbcs | 67.44 | 93.35 | 0.1167 | 0.7867 | 93.64 | 13.21 | 97.17 | 34.58 | 0.0516 | 1.786 | 12.82 | 65.51 | 15.26 |
| fs_cold_rwcs | 69.39 | 54.05 | 0.075 | 0.7692 | 96.85 | 14.4 | 97.57 | 35.03 | 0.05138 | 2.981 | 15.49 | 75.04 | 13.32 |
| fs_hot_rbcs | 81.04 | 93.35 | 0.01667 | 0.8027 | 93.22 | 12.9 | 96.46 | 32.52 | 0.0586 | 1.664 | 15.41 | 63.8 | 15.67 |
| fs_hot_rwcs | 83.44 | 54.05 | 0.1083 | 0.7782 | 95.95 | 14.4 | 96.76 | 32.96 | 0.06251 | 3.292 | 18.46 | 73.69 | 13.56 |

## Mismatch samples

30 fixed seeds at each corner (`cal`). A row with samples is judged only when every run gives a value, so
where a run failed the figures below are those printed by the runs that converged, read from their logs,
and signoff judged none of them.

| corner | runs | failed | worst residual mV | sigma Vref after cal mV | sigma Vref before mV | sigma raw offset mV | least trim half-range mV |
|---|---|---|---|---|---|---|---|
| ff_hot | 30 | 0 | 0.09524 | 1.369 | 2.255 | 0.4768 | 3.871 |
| ss_cold | 30 | 0 | 0.0991 | 1.269 | 2.339 | 0.5167 | 4.037 |

## Saturation margins

Vsd less Vdsat at 1.08 V with vddd and the pins tied high at 1.08 V, in mV (`benches/margins.sp`, schematic).
Every source, cascode and tail must keep 100 mV.

| corner | source A | source B | cascode A | cascode B | tail | vbn copy | 2nd-stage load |
|---|---|---|---|---|---|---|---|
| ss_cold | 113 | 114 | 229 | 400 | 175 | 592 | 365 |
| ff_hot | 135 | 136 | 159 | 405 | 377 | 615 | 201 |
| tt_cold | 124 | 125 | 248 | 420 | 251 | 623 | 320 |
| tt_hot | 127 | 128 | 138 | 382 | 301 | 589 | 247 |
| ss_cold_rbcs | 104 | 105 | 223 | 396 | 156 | 575 | 370 |
| ss_hot_rbcs | 111 | 112 | 103 | 349 | 199 | 534 | 299 |
| ss_hot_rwcs | 118 | 119 | 119 | 360 | 227 | 560 | 292 |
| ff_cold_rbcs | 135 | 135 | 268 | 443 | 329 | 652 | 273 |
| ff_cold_rwcs | 146 | 147 | 272 | 444 | 348 | 669 | 268 |
| ff_cold_rbcs_1v32 | 135 | 135 | 268 | 442 | 328 | 652 | 273 |
| ff_hot_rbcs | 135 | 136 | 160 | 405 | 377 | 615 | 200 |
| ff_hot_rwcs | 144 | 145 | 173 | 415 | 405 | 641 | 193 |
| sf_cold_rbcs | 117 | 118 | 266 | 440 | 284 | 595 | 298 |
| sf_cold_rwcs | 127 | 128 | 272 | 443 | 304 | 612 | 294 |
| sf_hot_rbcs | 122 | 123 | 152 | 397 | 332 | 557 | 226 |
| sf_hot_rwcs | 130 | 131 | 166 | 408 | 359 | 583 | 219 |
| fs_cold_rbcs | 121 | 121 | 224 | 398 | 198 | 632 | 345 |
| fs_cold_rwcs | 131 | 132 | 229 | 400 | 217 | 649 | 341 |
| fs_hot_rbcs | 123 | 125 | 110 | 356 | 242 | 593 | 274 |
| fs_hot_rwcs | 131 | 132 | 125 | 367 | 271 | 619 | 267 |

The least is 102.9 mV, the cascode A at ss_hot_rbcs.

## Misses

None: every row is met at every corner, and every margin is 100 mV or more.
