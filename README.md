# ORTAB

ORTAB is a sub-1 V bandgap reference IP for the readout ASIC of a particle-physics tracking
detector, on IHP SG13G2 at 1.2 V. It gives a reference near 0.4 V into a 10 pF load from 1.08 to
1.32 V and -20 to 85 C: 0.449 V at tt, 27 C, drawing 21.8 uA (schematic, `make run` on
2026-12-24).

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

Every figure below is from the schematic, with mismatch from the kit's statistical models, and
comes from one run: `signoff run signoff/ortab.toml` in `.ci/run` on a clean clone, 2026-12-24
(SIGNOFF OPEN; 19 of 25 rows met, and the 6 rows not measured are on the pending list). The
corners are tt at 27 C and 1.2 V, ss_cold at -20 C and 1.08 V and ff_hot at 85 C and 1.32 V.
The last four rows are the project's own. Nothing is drawn or extracted yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual op-amp input offset after calibration, magnitude, worst of 30 fixed-seed samples | at most 1 | 0.10909 | mV | tt sample 3 | 0.0059849 | 0.10909 | met on the schematic |
| Vref sigma after calibration, 30 fixed-seed samples | at most 5 | 1.7636 | mV | tt, sigma of 30 samples | 1.7636 | 1.7636 | met on the schematic |
| Vref sigma before calibration (reported, no limit) | no limit | 2.1144 | mV | tt, sigma of 30 samples | 2.1144 | 2.1144 | measured on the schematic (stretch) |
| Output noise 100 Hz to 100 kHz by .noise after calibration, 10 pF load | at most 100 | 81.607 | uVrms | ff_hot | 70.845 | 81.607 | met on the schematic |
| Temperature coefficient, box method over -20 to 85 C, default PTAT code | at most 200 | 84.243 | ppm/C | ff_hot | 49.56 | 84.243 | met on the schematic |
| Line sensitivity over 1.08 to 1.32 V, magnitude | at most 5 | 0.57208 | mV/V | ff_hot | 0.17583 | 0.57208 | met on the schematic |
| Lowest supply at which Vref stays within 1 mV of its value at 1.2 V | at most 1.08 | 0.83 | V | ss_cold | 0.8 | 0.83 | met on the schematic |
| Analog supply current after ready | at most 40 | 21.79 | uA | tt | 21.79 | 21.79 | met on the schematic |
| Vref within 1% of its final value, from the start of the supply ramp | at most 300 | 80.9 | us | ff_hot | 10.9 | 80.9 | met on the schematic |
| Ready flag rises, from the start of the supply ramp | at most 300 | 136 | us | tt | 136 | 136 | met on the schematic |
| Whole circuit at typical, 5 fixed-seed samples: op-amp input error after ready, magnitude | at most 1 | 0.1092 | mV | tt sample 3 | 0.01787 | 0.1092 | met on the schematic |
| Whole circuit at every corner: op-amp input error after ready, magnitude | at most 1 | 0.04669 | mV | ff_hot | 0.02653 | 0.04669 | met on the schematic |
| Phase margin of the reference loop, 10 pF load | at least 45 | 98.06 | deg | ss_cold | 98.06 | 99.92 | met on the schematic |
| Gain margin of the reference loop, 10 pF load | at least 10 | 14.4 | dB | ff_hot | 14.4 | 16.91 | met on the schematic |
| Phase margin of the calibration keeper loop, which holds the core while the op-amp is measured | at least 45 | 97.9 | deg | ss_cold | 97.9 | 98.79 | met on the schematic |
| Core with its start-up circuit: Vref within 1% of final, from the end of a 1 us or 1 ms supply ramp | at most 40 | 4.278 | us | ss_cold tramp=1e-06 | 0 | 4.278 | met on the schematic |
| Untrimmed op-amp input offset sigma (reported; the goal below uses it) | no limit | 0.57173 | mV | tt, sigma of 30 samples | 0.57173 | 0.57173 | measured on the schematic (stretch) |
| Smaller side of the trim range, input-referred, worst of 30 samples (the goal below uses it) | at least 0 | 3.8432 | mV | tt sample 15 | 3.8432 | 4.172 | met on the schematic (stretch) |
| Real-number model against the transistors on Vref, worst over temperature and trim code | at most 2 |  | mV |  |  |  | not measured |
| Self-checking bench of the calibration logic: failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing, antenna and DRC violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Temperature coefficient at typical with the best PTAT code (stretch) | at most 60 | 54.978 | ppm/C | tt | 54.978 | 54.978 | met on the schematic (stretch) |
| Vref sigma after calibration (stretch) | at most 3 | 1.7636 | mV | tt, sigma of 30 samples | 1.7636 | 1.7636 | met on the schematic (stretch) |
| Vref at the end of the start-up run against the running state of the same die, magnitude | at most 1 | 0.001286 | % | ss_cold tramp=1e-06 | 0.001073 | 0.001286 | met on the schematic |
| Vref at the end of the whole-circuit run against the running state of the same die and code, magnitude | at most 1 | 0.00135 | % | ss_cold | 0.001146 | 0.00135 | met on the schematic |
| Vref within 1% of the running state, from the zero-current state (vg held at vdd, then let go) | at most 40 | 17.79 | us | ss_cold | 12.08 | 17.79 | met on the schematic |
| Vref at the end of the wake run against the running state, magnitude | at most 1 | 9.436e-05 | % | tt | 2.185e-05 | 9.436e-05 | met on the schematic |

![Vref, the supplies, ready and the trim code of the whole circuit at tt](doc/whole_tt.png)

The whole circuit at tt, 27 C, from the 10 us supply ramp with the logic in d_cosim (schematic;
`make run`, plotted by `doc/plot_whole.py`). That run, on 2026-12-24, ended on code 31 with
Vref 0.44915 V, a residual offset of 0.027 mV and `ready` at 136 us. Vref overshoots to about
0.52 V near the end of the ramp before the loop settles.

## Using it

You need ngspice 45 with Verilator's d_cosim support (`ngspice vlnggen`), Verilator, Yosys,
Python 3 with NumPy and pytest, the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges every figure against the locked limits. Only a run whose last line
is `SIGNOFF PASS` is signed off; this release ends `SIGNOFF OPEN`, with the open items in
`signoff/pending`.

Run the whole circuit at typical, from a 10 us supply ramp with the logic in d_cosim, printing
Vref, the trim code and the ready time:

    make run

Build everything, run the tests and sign off every configuration in `signoff/` (what CI runs):

    make check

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

`make crossings` runs each block's shortest bench at the crossings of the ranges that CI leaves
out, about 35 minutes with two threads, and writes doc/crossings.md.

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
| `ready` | out | high once the calibrated reference is settled |

A power-on reset that lets go while the supplies are still ramping makes the search run with the
op-amp short of headroom, and its code is then frozen. At 0.88 V and ss, -20 C the search ended
one code lower in 11 of 30 mismatch samples (doc/design_review.rst, S2), so hold `rst_n` low until
both supplies are in range.

## Operation

| phase | clock cycles | what happens |
|---|---|---|
| ramp | | the start-up circuit pulls `vg` down and the loop closes uncalibrated; the row `wake` shows it from the zero-current state as well |
| WAIT | 64 after `rst_n` | the core settles |
| CAL | 6 bits of 4 | the keeper holds the core through the op-amp's second stage, the op-amp inputs are shorted, and the slicer compares the first stage's output `ld2` with `s2in`; each bit is set with the equaliser on, develops for two cycles and is kept or cleared on the fourth edge |
| SETTLE | 32 | the op-amp takes the loop back |
| READY | | `ready` rises and the logic's clock is gated off |

With a 10 us ramp and `rst_n` released at 15 us, `ready` rises 136 us from the start of the
ramp (schematic, `make run` on 2026-12-24). The search ends on the code whose threshold lies just below the offset, and a fixed
half-LSB unit centres the residual. Vref moves during CAL, by up to 1.0 % at ff_hot in the CI
run above (which is why `settle` reads 80.9 us there), so use it once `ready` is high.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `ortab_rchain.spice` is typed out by `ortab_rchain.py` |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `flow/` | the logic's OpenROAD configuration, constraints, clock-gate swap and timing script |
| `benches/` | ngspice decks and the scripts of the command benches and their measurements |
| `benches/dev/` | block benches run while each block was sized, some with ideal sources at the block's inputs; CI does not run them and their figures are not results |
| `char/` | DTMOST characterisation deck and extraction |
| `model/` | the real-number SystemVerilog model of Vref and a runner that evaluates it at a list of points |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the project's own cases and the planted faults |
| `doc/` | DTMOST figures, the design review table and the design failures |

Radiation response is not simulated. Noise is from `.noise` on the calibrated operating point,
as ngspice has no periodic noise analysis.
