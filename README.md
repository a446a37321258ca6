# ORTAB

ORTAB is a sub-1 V bandgap reference IP for the readout ASIC of a particle-physics tracking
detector, on IHP SG13G2 at 1.2 V. It gives a reference near 0.4 V into a 10 pF load from 1.08 to
1.32 V and -20 to 85 C: 0.4505 V at tt, 27 C, drawing 22.9 uA (core drawn and extracted, the
whole circuit in the CI run below), and rejects supply ripple by 67 dB or more at 1 kHz. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives
what you need to place it: pins, conditions, sequence, results, curves and output impedance.

The diodes of its voltage-summing core are DTMOSTs: sg13_lv PMOS devices with gate, drain and
n-well tied together, whose low exponential-region voltage lets the core fit under a 1.08 V rail.
Two equal PTAT currents feed D1 (one unit) through R2 and D2 (eight units) through R1, and the
op-amp forces the two branch tops equal, so that Vref = V_D1 + I R2. The spread of Vref is set by
the op-amp's input offset, so at power-on a successive-approximation search nulls that offset
through a 6-bit current trim in the op-amp's first-stage load, then closes the loop, stops its
clock and raises `ready`.

```
                 vdd                                              vddd
                  |                                                |
   +--------------+--------------------------+            +-------+--------+
   | ortab_core                               |            | ortab_cal      |
   |  cascoded PTAT sources on vg             |   trim5..0 | (SystemVerilog)|
   |   |             |                        |<-----------|  WAIT 64       |
   |  R2 taps       R1                        |   cal, eq  |  CAL 6 x 4     |
   |   |  na         |  nb                    |<-----------|  SETTLE 32     |
   |  D1 (1)       D2 (8)    two-stage op-amp |   sl_en    |  clock gate    |
   |                          na, nb -> vg    |<-----------|                |
   +---+------------+-------------+-----------+            +--+----+---+----+
       |            |             |                           ^    ^   ^
   ortab_ptatsel  ortab_trimdac  ortab_calsw, ortab_keeper    |    |   |
   (ptat4..0)     (ld1, ld2)     ortab_slicer --- cmpo -------+   clk rst_n
       |                         ortab_startup (pulls vg down)
      vref
```

Every digital net between the logic and the analog blocks passes a kit standard cell
(sg13g2_buf_1 or sg13g2_inv_1) on vddd; `cells/ortab_ip.spice` holds the analog top with those
cells.

## Results

Every figure below comes from one run: `signoff run signoff/ortab.toml` in `.ci/run` on a clean
clone of commit 5325b60, 2026-12-25 (SIGNOFF PASS; CI took 17.5 minutes of wall time on 8 cores and
118.4 CPU-minutes, so a 2-core machine needs about 64 minutes). The core is drawn and extracted
(capacitance only) and the other blocks are schematics, with mismatch from the kit's statistical models: each
run's netlist holds `ortab_core, extracted by Magic`. signoff's own table, spec/table.md, labels
these rows "met on the schematic", because the trim DAC, keeper, switches, slicer, start-up and
tap select stay schematics. The corners are tt at 27 C and 1.2 V, ss_cold at -20 C and 1.08 V with
slow passives, and ff_hot at 85 C and 1.32 V with fast passives. The rows after the stretch rows
are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual op-amp input offset after calibration, magnitude, worst of 30 fixed-seed samples | at most 1 | 0.10318 | mV | tt sample 11 | 0.0017678 | 0.10318 | met, extracted core |
| Vref sigma after calibration, 30 fixed-seed samples | at most 5 | 1.4084 | mV | tt, sigma of 30 samples | 1.4084 | 1.4084 | met, extracted core |
| Vref sigma before calibration (reported, no limit) | no limit | 2.8438 | mV | tt, sigma of 30 samples | 2.8438 | 2.8438 | measured, extracted core (stretch) |
| Output noise 100 Hz to 100 kHz by .noise after calibration, 10 pF load | at most 100 | 77.828 | uVrms | ff_hot | 68.47 | 77.828 | met, extracted core |
| Temperature coefficient, box method over -20 to 85 C, default PTAT code | at most 200 | 89.667 | ppm/C | ff_hot | 55.357 | 89.667 | met, extracted core |
| Line sensitivity over 1.08 to 1.32 V, magnitude | at most 5 | 0.37083 | mV/V | ff_hot | 0.22083 | 0.37083 | met, extracted core |
| Lowest supply at which Vref stays within 1 mV of its value at 1.2 V | at most 1.08 | 0.83575 | V | ss_cold | 0.75525 | 0.83575 | met, extracted core |
| Analog supply current after ready | at most 40 | 22.91 | uA | tt | 22.91 | 22.91 | met, extracted core |
| Vref within 1% of its final value, from the start of the supply ramp | at most 300 | 81.21 | us | ff_hot | 19.49 | 81.21 | met, extracted core |
| Ready flag rises, from the start of the supply ramp | at most 300 | 142 | us | ss_cold | 136 | 142 | met, extracted core |
| Whole circuit at typical, 5 fixed-seed samples: op-amp input error after ready, magnitude | at most 1 | 0.06425 | mV | tt sample 1 | 0.002727 | 0.06425 | met, extracted core |
| Whole circuit at every corner: op-amp input error after ready, magnitude | at most 1 | 0.0353 | mV | tt | 0.0209 | 0.0353 | met, extracted core |
| Phase margin of the reference loop, 10 pF load | at least 45 | 83.47 | deg | ff_hot | 83.47 | 87.47 | met, extracted core |
| Gain margin of the reference loop, 10 pF load | at least 10 | 15.75 | dB | tt | 15.75 | 15.88 | met, extracted core |
| Phase margin of the calibration keeper loop, which holds the core while the op-amp is measured | at least 45 | 96.46 | deg | ff_hot | 96.46 | 97.37 | met, extracted core |
| Core with its start-up circuit: Vref within 1% of final, from the end of a 1 us or 1 ms supply ramp | at most 40 | 16.38 | us | ss_cold tramp=1e-06 | 0 | 16.38 | met, extracted core |
| Untrimmed op-amp input offset sigma (reported; the goal below uses it) | no limit | 0.56797 | mV | tt, sigma of 30 samples | 0.56797 | 0.56797 | measured, extracted core (stretch) |
| Smaller side of the trim range, input-referred, worst of 30 samples (the goal below uses it) | at least 0 | 3.2406 | mV | tt sample 21 | 3.2406 | 3.5724 | met, extracted core (stretch) |
| Real-number model against the transistors on Vref, worst over temperature and trim code | at most 2 | 0.3834 | mV | tt | 0.3739 | 0.3834 | met, extracted core |
| Self-checking bench of the calibration logic: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow Liberty corner, 5% derate | at least 0 | 0.3143 | ns | tt | 0.3143 | 0.3143 | met |
| Worst setup or hold slack at the fast Liberty corner, 5% derate | at least 0 | 0.1029 | ns | tt | 0.1029 | 0.1029 | met |
| Routing, antenna and DRC violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Temperature coefficient at typical with the best PTAT code (stretch) | at most 60 | 56.948 | ppm/C | tt | 56.948 | 56.948 | met, extracted core (stretch) |
| Vref sigma after calibration (stretch) | at most 3 | 1.4084 | mV | tt, sigma of 30 samples | 1.4084 | 1.4084 | met, extracted core (stretch) |
| Real-number model against the transistors on Vref at typical, worst over temperature and trim code | at most 2 | 0.3834 | mV | tt | 0.3834 | 0.3834 | met, extracted core |
| Vref at the end of the start-up run against the running state of the same die, magnitude | at most 1 | 0.001092 | % | ss_cold tramp=1e-06 | 0.0009092 | 0.001092 | met, extracted core |
| Vref at the end of the whole-circuit run against the running state of the same die and code, magnitude | at most 1 | 0.001342 | % | ss_cold | 0.000972 | 0.001342 | met, extracted core |
| Supply step of 0.12 V in 1 us inside 1.08 to 1.32 V, vdd and vddd together: peak deviation of Vref from its value before the edge, magnitude, worse of both edges | at most 20 | 0.6242 | mV | ss_cold | 0.5989 | 0.6242 | met, extracted core |
| Supply step: from the start of an edge until Vref stays within 1 mV of its value before the edge, worse of both edges | at most 10 | 0 | us | tt | 0 | 0 | met, extracted core |
| Supply step: edges of ready, read against half of vddd, from the first edge to 20 us after the second | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| Power-up and calibration: edges of ready besides its one rise, up to 170 us | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| Brown-out, vdd and vddd at 0 V for 20 us: from the start of the fall until the logic's own ready falls (the pin has no supply in the dip) | at most 10 | 0.8268 | us | ss_cold | 0.7538 | 0.8268 | met, extracted core |
| Brown-out to 0 V: time with ready high, against half of vddd, while Vref is more than 1 % from its value before, from the dip to the end of the run | at most 10 | 0.6364 | us | ff_hot | 0 | 0.6364 | met, extracted core |
| Sag of vdd and vddd to 0.7 V for 20 us: time with ready high while Vref is more than 1 % from its value before, up to 6 us after the sag | at most 10 | 1.514 | us | ss_cold | 0 | 1.514 | met, extracted core |
| Sag to 0.7 V: largest Vref error against its value before, up to 6 us after the sag (reported) | no limit | 0.5915 | % | tt | 0.5915 | 2.259 | measured, extracted core (stretch) |
| Brown-out: Vref when ready rises again, against the running state of the same die at the code found again, magnitude | at most 1 | 0.001517 | % | ss_cold | 0.0009721 | 0.001517 | met, extracted core |
| Vref within 1% of the running state, from the zero-current state (vg held at vdd, then let go) | at most 40 | 15.61 | us | ss_cold | 8.54 | 15.61 | met, extracted core |
| Vref at the end of the wake run against the running state, magnitude | at most 1 | 9.764e-05 | % | tt | 1.833e-05 | 9.764e-05 | met, extracted core |
| Core current, as a fraction of its running value, below which the start-up pull-down on vg is on | at least 10 | 17.2 | % | ff_hot | 17.2 | 25.61 | met, extracted core |
| Output impedance at vref at 100 Hz, calibrated die (reported) | no limit | 64.686 | kOhm | tt | 59.132 | 77.236 | measured, extracted core (stretch) |
| Largest DC current drawn from or fed into vref that keeps Vref within 1 mV (reported) | no limit | 15.439 | nA | tt | 12.933 | 16.884 | measured, extracted core (stretch) |
| Gain of the reference loop at DC (reported) | no limit | 32.8 | dB | tt | 29.49 | 34.21 | measured, extracted core (stretch) |
| Temperature coefficient, box method over -20 to 85 C, default PTAT code, code found at 27 C held, worst of 30 fixed-seed samples | at most 200 | 72.917 | ppm/C | tt sample 30 | 61.297 | 72.917 | met, extracted core |
| Op-amp input error over -20 to 85 C with the code found at 27 C held, magnitude, worst of 30 fixed-seed samples, against the residual limit (stretch) | at most 1 | 0.15851 | mV | tt sample 11 | 0.0031069 | 0.15851 | met, extracted core (stretch) |
| Phase margin of the trim reference loop, the OTA with its follower onto R_Y | at least 45 | 71.53 | deg | ff_hot | 71.53 | 74.29 | met, extracted core |
| Gain margin of the trim reference loop | at least 10 | 35.95 | dB | ss_cold | 35.95 | 37.46 | met, extracted core |
| cal: largest change of an operating point reached again in twice the steps | at most 20 | 5.5962 | uV | ff_hot | 1.6473 | 5.5962 | met, extracted core |
| cal: largest change of an operating point reached again in twice the steps, worst of 30 fixed-seed samples | at most 20 | 1.7141 | uV | tt sample 22 | 0.97598 | 1.7141 | met, extracted core |
| tc: largest change of an operating point reached again in twice the steps, worst of 30 fixed-seed samples | at most 20 | 1.7141 | uV | tt sample 22 | 0.97598 | 1.7141 | met, extracted core |
| noise: largest change of an operating point reached again in twice the steps, or found afresh for noise | at most 20 | 5.5962 | uV | ff_hot | 2.0694 | 5.5962 | met, extracted core |
| tc: largest change of an operating point reached again in twice the steps | at most 20 | 5.5962 | uV | ff_hot | 1.6473 | 5.5962 | met, extracted core |
| tcbest: largest change of an operating point reached again in twice the steps | at most 20 | 1.6473 | uV | tt | 1.6473 | 1.6473 | met, extracted core |
| line: largest change of an operating point reached again in twice the steps | at most 20 | 5.5962 | uV | ff_hot | 1.6473 | 5.5962 | met, extracted core |
| zout: largest change of an operating point reached again in twice the steps, or found afresh for AC | at most 20 | 5.5962 | uV | ff_hot | 2.0694 | 5.5962 | met, extracted core |
| stab: largest change of an operating point repeated with a fallback twice as long | at most 20 | 1.7365 | uV | ss_cold | 1.0261 | 1.7365 | met, extracted core |
| trimref: largest change of an operating point repeated with a fallback twice as long | at most 20 | 13.758 | uV | ss_cold | 7.5785 | 13.758 | met, extracted core |
| Calibration transient: wrong decisions, less those within a quarter trim step of the DC threshold (listed misses) | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| Calibration transient: slowest decision after the equaliser lets go, of five steps | at most 2 | 0.9277 | us | ss_cold | 0.5919 | 0.9277 | met, extracted core |
| Calibration transient: s2in against ld1 at the replayed code, magnitude | at most 10 | 6.5946 | mV | ss_cold | 3.8605 | 6.5946 | met, extracted core |
| Code of the first search, whose known answer is 101101 | at least 45, at most 45 | 45 |  | tt | 45 | 45 | met, extracted core |
| Code of the search after a second reset, whose known answer is 010010 | at least 18, at most 18 | 18 |  | tt | 18 | 18 | met, extracted core |
| Output edges while ready is high | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| Edges of the gated clock while ready is high | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| Equaliser pulses in the first search, one a bit | at least 6, at most 6 | 6 |  | tt | 6 | 6 | met, extracted core |
| Width of CAL, 24 cycles of the 1 MHz clock | at least 23.9, at most 24.1 | 24 | us | tt | 24 | 24 | met, extracted core |
| From the end of CAL to ready, 32 cycles of the 1 MHz clock | at least 31.9, at most 32.1 | 32 | us | tt | 32 | 32 | met, extracted core |
| Supply rejection at vref at 1 kHz, calibrated die, 10 pF load | at least 60 | 67.298 | dB | ff_hot | 67.298 | 72.944 | met, extracted core |
| Supply rejection at vref at 100 kHz, calibrated die, 10 pF load | at least 20 | 48.672 | dB | ss_cold | 48.672 | 49.295 | met, extracted core |
| psrr: largest change of an operating point reached again in twice the steps, or found afresh for AC | at most 20 | 5.5962 | uV | ff_hot | 2.0694 | 5.5962 | met, extracted core |
| Phase margin of the reference loop in RUN, 10 pF on vref, against 60 deg | at least 60 | 83.47 | deg | ff_hot | 83.47 | 87.47 | met, extracted core |
| Gain margin of the reference loop in RUN, 10 pF on vref, against 12 dB | at least 12 | 15.75 | dB | tt | 15.75 | 15.88 | met, extracted core |
| Phase margin of the keeper loop in CAL, against 60 deg | at least 60 | 96.46 | deg | ff_hot | 96.46 | 97.37 | met, extracted core |
| Output noise 100 Hz to 100 kHz after calibration, 10 pF load, against 80 uVrms | at most 80 | 77.828 | uVrms | ff_hot | 68.47 | 77.828 | met, extracted core |

`signoff run signoff/ortab_core.toml`, the core alone as drawn, passed DRC (the kit's deck), LVS
and extraction in the same CI run, with its own loop's phase margin of at least 45 deg at the three
corners; see Layout below.

![Vref, the supplies, ready and the trim code of the whole circuit at tt](doc/whole_tt.png)

The whole circuit at tt, 27 C, from the 10 us supply ramp with the logic in d_cosim (extracted
core; the `whole` run at tt of the CI run above, which `make run` repeats, plotted by
`doc/plot_whole.py`). It ended on code 30 with Vref 0.45046 V, a residual offset of 0.035 mV and
`ready` at 136 us; through the step and the sag `ready` stayed high, and after the fall to 0 V the
logic searched again and raised `ready` on the same code.

## Using it

You need ngspice 45 with Verilator's d_cosim support (`ngspice vlnggen`), Verilator, Yosys,
Icarus Verilog, Python 3 with NumPy and pytest, a Python with KLayout's module named by
`$PYTHON_EXE`, Magic and netgen, the OpenROAD flow under `$FLOW_HOME`, the IHP SG13G2 0.3.0 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the locked
limits, DRC, LVS and extraction included. Only a run whose last line
is `SIGNOFF PASS` is signed off. The CI run above ended `SIGNOFF PASS` for both configurations;
`signoff/pending` holds the project's own records and any row not met yet, each with its reason.

Run the nominal die at typical, from a 10 us supply ramp with the logic in d_cosim, then through
a supply step of 0.12 V and back, a sag to 0.7 V for 20 us and a fall to 0 V for 5 us:

    make run

It prints a line for every 5 us of simulated time, with the logic's phase (ramp until reset is
released, then WAIT, CAL, SETTLE and READY, and WAIT again once the brown-out clears `ready`),
the trim code and ngspice's CPU time so far. It ends with Vref, the trim code, the ready time and
the residual offset at 170 us, and the code on which `ready` rose again after the brown-out:

    whole:  85.0 us of 359 us, CAL    trim 010000, 90 s CPU
    whole: 140.0 us of 359 us, READY  trim 011110, 151 s CPU
    whole: 230.0 us of 359 us, WAIT   trim 100000, 225 s CPU
    whole: 300.0 us of 359 us, CAL    trim 100000, 282 s CPU
    whole: 355.0 us of 359 us, READY  trim 011110, 342 s CPU
    whole: Vref 0.45046 V at 170 us, trim code 30 (011110), ready at 136 us, residual 0.0353 mV
    whole: after the brown-out ready re-rose with Vref 0.450461 V, trim code 30 (011110)

These lines come from the `whole` run at tt of the CI run above, the bench that `make run` runs,
which took 346 s of CPU in its transient beside the rest of CI; `make run` itself was not timed on
this commit. The five mismatch samples of the same bench run only in `make check`.

Build everything, run the tests and sign off every configuration in `signoff/` (what CI runs):

    make check

CI runs it through `.ci/run`, which ends with its wall time, the CPU time of its children (bash's
`times`) and a table of CPU time by bench, by bench and corner, by fault and by step of `make
check`. `.ci/cputime.py` samples every process under CI from /proc and names it by its signoff run
folder, so a fault's runs count for the fault. CI fails when that table can't be made. Keep CI
within 120 CPU-minutes, and `whole` within 8 a run, so that a machine with 2 cores finishes it
inside CI's 120-minute limit; the CI run above took 118.4, and 6.8 for the longest `whole` run
(ff_hot, with the step, the sag and the fall).

`make char` alone runs the DTMOST characterisation (doc/dtmost.md). `make model-params` runs the
model bench at tt and refreshes `tests/cases/ortab_model_tt.params`, the parameters that the tests
and the logic bench read without a transistor run; CI never runs it.
`signoff sim signoff/ortab.toml BENCH --corner CORNER` runs one bench at one corner.

`make flow` takes the calibration logic through the kit's OpenROAD flow (ORFS at `$FLOW_HOME`,
platform ihp-sg13g2) into build/flow, times the routed block with OpenSTA at the slow and fast
Liberty corners with a 5% derate, and runs the kit's DRC deck on it, in about 2 minutes. Its
figure leaves out only the kit's density and fill coverage rules (AFil.g, AFil.g1 to AFil.g3,
GFil.g, the .j and .k rules of Metal1 to Metal5, and TM1.c, TM1.d, TM2.c and TM2.d), which a
block this small can't meet alone. They are settled by the chip-level fill and judged only on a
finished tile, and every other rule of the deck, antenna and extra rules included, is counted.

`make layout` draws the core into build/layout/ortab_core.gds, and `make kit-rules` measures the
kit's LU.b tie distance and wide-metal spacing on it with the project's own script
(layout/kit_rules.py). `make crossings` runs each block's shortest bench at the crossings of the
ranges that CI leaves out and writes doc/crossings.md. `make records` runs the logic with the
model over 1000 dies at each corner and writes doc/records.md. `make plots` draws the datasheet's
curves from the last `make check` (and the whole-circuit plot from the last `make run`).

## Ports

| port | direction | description |
|---|---|---|
| `vdd` | supply | analog supply, 1.08 to 1.32 V |
| `vddd` | supply | logic supply, equal to `vdd` |
| `vss` | supply | ground |
| `vref` | out | reference, 10 pF load, no DC load |
| `clk` | in | 1 MHz calibration clock |
| `rst_n` | in | reset, active low; release it only after both `vdd` and `vddd` are within 1.08 to 1.32 V |
| `ptat4..ptat0` | in | static R2 tap code, 10000 by default |
| `ready` | out | high once the calibrated reference is settled; low again after the core loses its current or the supplies fall to 0 V, until a new calibration ends |

A power-on reset that lets go while the supplies are still ramping makes the search run with the
op-amp short of headroom, and its code is then frozen. At 0.88 V and ss, -20 C the search ended
one code lower in 11 of 30 mismatch samples (doc/design_review.rst, S2), so hold `rst_n` low until
both supplies are in range.

## Operation

| phase | clock cycles | what happens |
|---|---|---|
| ramp | | the start-up circuit pulls `vg` down and the loop closes uncalibrated; the row `wake` shows it from the zero-current state as well |
| WAIT | 64, after 2 of the reset synchroniser | the core settles |
| CAL | 6 bits of 4 | the keeper holds the core through the op-amp's second stage, the op-amp inputs are shorted, and the slicer compares the first stage's output `ld2` with `s2in`; each bit is set with the equaliser on, develops for two cycles and is kept or cleared on the fourth edge |
| SETTLE | 32 | the op-amp takes the loop back |
| READY | | `ready` rises and the logic's clock is gated off |

With a 10 us ramp and `rst_n` released at 15 us, `ready` rises 136 us from the start of the
ramp, on the 122nd clock edge after the release (CI run above). The search ends on the code whose
threshold lies just below the offset, and a fixed half-LSB unit centres the residual. Vref moves
while the search runs, so use it once `ready` is high.

## Layout

The core (`ortab_core`: DTMOSTs, R1/R2, the sources and cascodes, the op-amp with its
compensation capacitor) is drawn by `layout/ortab_core.py` from the kit's PCells, with every wire placed by
coordinates; the trim DAC, start-up, switches, keeper, slicer and tap select stay schematics. It
is 335.9 um by 138.6 um (46571 um2, `ortab_core.area_um2` of `signoff run
signoff/ortab_core.toml` in the CI run above), and passes the kit's DRC deck and LVS there.

![The drawn core, its matched groups outlined](doc/ortab_core_layout.png)

| group | arrangement |
|---|---|
| DTMOSTs | 3 x 3, D1 in the centre, single-finger dummies at the row ends, one n-well at vss with ties round it, a substrate ring outside |
| R1, R2 | one row of 110 rppd units (1u/1.6u), R1's 25 spread through R2's 85 with their centroids 0.26 um apart, two dummies at each end tied to vss, taps t0 to t31 out in order on Metal4 |
| input pair | cross-quad of half devices in their own n-well tied to the tail, substrate ring |
| NMOS | xm3 and xm4 as 2.65u/10u units in common centroid, xm6 as six 2u/10u units beside them, dummies at the ends, then xm6's cascode and the bias sinks |
| PMOS | sources, tail and vbn copy interdigitated on one vg bar in common centroid; cascodes as a common-centroid pair; the diode load xm7 as four 8.1u/6u units beside the vcp diode; one n-well at vdd |
| compensation capacitor | two 84 um by 42 um MIMs stacked beside the PMOS block, bottom plates on vss, zero resistor at s2in, nothing routed over them |

Nets run on Metal4 buses in two channels, with vg and its bias nets kept apart from `na`, `nb`,
`inp`, `ld1`, `ld2` and `s2in` by vss. Ports are labelled on Metal4 with the schematic's names. The
core's LU.b distance is 5.5 um at most and no wide-metal spacing is broken (`make kit-rules`). The
R2 section from `na` to the default tap has its centroid 19 um from R1's; a sheet-resistance
gradient of 1 % per mm would move their ratio by 0.02 %. The planted fault
tests/faults/dtmost_well_at_vdd.patch ties the DTMOSTs' n-well to vdd, and LVS reports it.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `ortab_rchain.spice` is typed out by `ortab_rchain.py` |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `layout/` | the core's layout script and the project's own check of two kit rules |
| `flow/` | the logic's OpenROAD configuration, constraints, clock-gate swap and timing script |
| `benches/` | ngspice decks and the scripts of the command benches and their measurements |
| `benches/dev/` | block benches run while each block was sized, some with ideal sources at the block's inputs; CI does not run them and their figures are not results |
| `char/` | DTMOST characterisation deck and extraction |
| `model/` | the real-number SystemVerilog model of Vref and a runner that evaluates it at a list of points |
| `signoff/` | sign-off configurations (the IP, and the drawn core alone), the locked limits and the pending list |
| `crossings/` | the configuration and report script of `make crossings` |
| `tests/` | pytest tests, the project's own cases and the planted faults |
| `doc/` | the datasheet, DTMOST figures, crossings, records, the design review table, the design failures, and the plot scripts with their PNGs |

Radiation response is not simulated. Noise is from `.noise` on the calibrated operating point,
as ngspice has no periodic noise analysis.
