# Calibration records

The calibration logic (`rtl/ortab_cal.sv`) runs its search on the real-number model
(`model/ortab_model.sv`) in Icarus, once for each of 1000 dies (seeds 1 to 1000)
at each of CI's corners, and the code it reaches is compared with the ideal one, the code whose
error in RUN is smallest. Each seed draws a normal pair with NumPy's `default_rng(seed)`, the same
pair at every corner: the untrimmed op-amp offset, scaled by the sigma of `cal.offset_raw_mv`, and
the core's own Vref spread, scaled by the calibrated Vref sigma of `cal` (`vref_sigma_cal`) with
the residual's share taken out. That share is the Vref sigma that the model gives after calibration
for the same offsets and no core spread. Both figures are from 30 transistor-level samples of
`cal`, read from the files below. Each corner's model parameters are
`build/model/CORNER.params`, written by the model bench (`make model-params`). The run is
`make records`, outside CI.

| corner | temperature, supply | figures from | offset sigma | Vref sigma, cal | residual's share | core sigma |
|---|---|---|---|---|---|---|
| tt | 27 C, 1.20 V | build/signoff/ortab/spec/values.csv | 0.474 mV | 1.375 mV | 0.137 mV | 1.368 mV |
| ss_cold | -20 C, 1.08 V | tt's figures stand in (build/signoff/ortab_crossings/spec/values.csv lacks ss_cold) | 0.474 mV | 1.375 mV | 0.140 mV | 1.367 mV |
| ff_hot | 85 C, 1.32 V | tt's figures stand in (build/signoff/ortab_crossings/spec/values.csv lacks ff_hot) | 0.474 mV | 1.375 mV | 0.137 mV | 1.368 mV |

## Results

The residual is the op-amp input error in RUN after `ready`, half-LSB unit included. Vref is
given against the model's nominal die (no offset, no core spread, mid-code), before calibration
at mid-code and after it at the code reached. A failure is a die whose `ready` did not rise, whose
code is not the ideal one, or whose residual exceeds the 1.0 mV limit.

| corner | dies | yield, residual within 1.0 mV | residual sigma | worst residual | Vref sigma before | Vref sigma after | worst Vref after | failures | time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 100.0 % | 0.0377 mV | 0.0659 mV (seed 820, offset 0.198 mV, code 33) | 2.242 mV | 1.394 mV | 4.763 mV | 0 | 30.0 s |
| ss_cold | 1000 | 100.0 % | 0.0388 mV | -0.0672 mV (seed 62, offset -0.485 mV, code 29) | 2.231 mV | 1.388 mV | 4.745 mV | 0 | 26.9 s |
| ff_hot | 1000 | 100.0 % | 0.0374 mV | -0.0642 mV (seed 432, offset 0.336 mV, code 35) | 2.253 mV | 1.389 mV | 4.789 mV | 0 | 28.7 s |

The model's Vref sigma before calibration can be set against the one of the same 30 samples of
`cal` (`vref_sigma_raw`), which neither draw uses:

| corner | cal, 30 samples | model, its dies |
|---|---|---|
| tt | 1.998 mV | 2.242 mV |
| ss_cold | 1.998 mV | 2.231 mV |
| ff_hot | 1.998 mV | 2.253 mV |

No die failed at tt.

No die failed at ss_cold.

No die failed at ff_hot.

The whole run took 87.7 s, each corner's time being its two passes in Icarus, with
`build/plot-venv/bin/python` running the script and the plots.

## Histograms

Each figure holds one corner. The left panel holds the op-amp input error in RUN at mid-code
(before calibration, the untrimmed offset) and after `ready` at the code reached (the residual),
with the 1.0 mV limit dashed. The middle panel holds the residual alone. The right panel holds the
Vref error against the nominal die before and after calibration, in which the core's own spread and
the offset's share (the residual's, after calibration) add up. Plotted by `doc/plot_records.py`.

![Residual and Vref at tt](records_tt.png)

![Residual and Vref at ss_cold](records_ss_cold.png)

![Residual and Vref at ff_hot](records_ff_hot.png)
