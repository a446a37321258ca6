# ORTAB datasheet

ORTAB is a sub-1 V bandgap voltage reference for the readout ASIC of a particle-physics tracking
detector, on IHP SG13G2 at 1.2 V. It gives a reference near 0.41 to 0.48 V over the corners into
a 10 pF load, from a 1.08 to 1.32 V supply over -20 to 85 C. Its diodes are DTMOSTs (sg13_lv PMOS
with gate, drain and n-well tied), whose low forward voltage lets a voltage-summing bandgap fit
under the 1.08 V rail. At power-on a successive-approximation search nulls the op-amp's input
offset through a 6-bit current trim, so that the spread of Vref is set by the core's own devices
rather than by the op-amp.

Every figure here names where it comes from: the CI run is `signoff run signoff/ortab.toml` in
`.ci/run` on a clean clone of commit 5325b60 (2026-12-25), with the core drawn and extracted and
the other blocks as schematics; the records are `make records` on the real-number model. Radiation
response is not simulated.

## Block diagram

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

The core (`ortab_core`) is drawn; the trim DAC, keeper, switches, slicer, start-up and tap select
are schematics, and every digital net between them and the logic passes a kit standard cell on
`vddd`.

## Pins

| pin | direction | description |
|---|---|---|
| `vdd` | supply | analog supply |
| `vddd` | supply | logic supply, tied to the same level as `vdd` |
| `vss` | supply | ground |
| `vref` | out | reference; high impedance, see Output |
| `clk` | in | calibration clock, 1 MHz; it is gated off inside once `ready` is high |
| `rst_n` | in | reset, active low; releasing it starts the calibration |
| `ptat4..ptat0` | in | static R2 tap code, 10000 by default |
| `ready` | out | high once the calibrated reference has settled; low again after the core has lost its current or the supplies have fallen to 0 V |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| analog supply `vdd` | 1.08 | 1.2 | 1.32 | V |
| logic supply `vddd` | | = `vdd` | | V |
| temperature | -20 | 27 | 85 | C |
| load on `vref` | | 10 | | pF, and no DC load |
| `clk` | | 1 | | MHz |
| `ptat4..ptat0` | | 10000 | | static |

Hold `rst_n` low until both supplies are within 1.08 to 1.32 V. A search that runs on a ramping
supply can freeze a wrong code: at 0.88 V and ss, -20 C it ended one code lower in 11 of 30
samples (design review S2).

## Power-on sequence

| phase | clock cycles | what happens |
|---|---|---|
| ramp | | the start-up circuit pulls `vg` down and the loop closes uncalibrated |
| WAIT | 2 of the reset synchroniser, then 64 | the core settles |
| CAL | 6 bits of 4 | the op-amp's inputs are shorted, a keeper holds the core, each trim bit is set, develops for two cycles and is kept or cleared on the fourth edge |
| SETTLE | 32 | the op-amp takes the loop back |
| READY | | `ready` rises and the clock is gated off |

`ready` rises on the 122nd clock edge after `rst_n` is released: 136 us after the start of a
10 us supply ramp with `rst_n` released at 15 us (CI run). At ss_cold `ready` rose at 142 us: the core
was still starting there and its dead-core flag pulsed until 19.8 us, so the logic held before
CAL until the flag cleared. Vref moves while the
search runs, so use it once `ready` is high.

![Vref, the supplies, ready and the trim code at tt](whole_tt.png)

The whole circuit at tt from the supply ramp, the logic in d_cosim (CI run, `whole` at tt): code
30, Vref 0.45046 V, a residual offset of 0.035 mV, `ready` at 136 us; then the step of both
supplies to 1.08 V and back, the sag to 0.7 V and the fall to 0 V, after which the logic searches
again and raises `ready` on the same code.

### Loss of the reference

The core's second stage drives the sources' gate `vg` from a PMOS diode, so `vg` follows `vdd` and
Vref holds through supply steps and sags. In a 0.12 V step of both supplies in 1 us inside the
range, Vref moved by less than 1 mV, and `ready` made no edge. In a sag of both supplies to 0.7 V
for 20 us, Vref stays within a few per cent and `ready` stays high (rows `sag_error`, `sag_lost`;
figures under Electrical characteristics).

The start-up circuit flags a dead core while the core carries less than about a fifth of its
running current (17.2 to 25.6 % over the corners, row `start_release`). The flag reaches the
logic through a kit buffer, a flop that the flag sets and the next clock edge clears, so that a
pulse shorter than a clock cycle is kept, and two synchroniser flops. It opens the clock gate by
itself, so the logic sees it while `ready` is high. A flag seen on 4 edges after the synchroniser
clears `ready`, returns the trim code to mid-scale and holds the logic before CAL. Once the flag
clears, the logic runs WAIT, CAL and SETTLE exactly as after a reset and raises `ready` again.
`rst_n` passes a kit buffer on `vddd`, so a supply that falls to 0 V clears the logic as a reset
does, and the calibration runs again once the supplies are back.

| event | `ready` |
|---|---|
| flag shorter than 2 us | stays high, and the clock gate closes again |
| flag, or a train of flag pulses in every clock cycle, for more than 3 us | falls 5 to 6 clock cycles after the flag rises |
| flag clears | rises again 122 to 123 clock cycles later, on a fresh search |
| flag high after `rst_n` is released | stays low, and CAL waits until the flag clears |
| supplies fall to 0 V | falls with the supplies, and rises again 122 clock cycles after they return |

Treat `ready` low as "do not use Vref". A supply held between about 0.3 and 0.5 V is not covered:
the core loses its current there while the start-up circuit, on the same low supply, raises no
flag, and the tap switches hold Vref on its load. At 0.4 V and ff_hot Vref fell 9.5 % with
`ready` high (design review P3, `signoff/pending`). Hold `rst_n` low from your own supply monitor
if your supply can stay in that window.

## Electrical characteristics

Worst over tt (27 C, 1.2 V), ss_cold (-20 C, 1.08 V, slow passives) and ff_hot (85 C, 1.32 V,
fast passives), extracted core, CI run, unless the row says otherwise.

| parameter | condition | value | limit | unit |
|---|---|---|---|---|
| Vref after calibration | tt / ss_cold / ff_hot, nominal die | 450.5 / 481.1 / 414.4 | not bound | mV |
| Vref sigma after calibration | tt, 30 dies | 1.41 | at most 5 (3 stretch) | mV |
| Vref sigma before calibration | tt, 30 dies | 2.84 | reported | mV |
| residual op-amp offset after calibration | tt, worst of 30 dies | 0.103 | at most 1 | mV |
| untrimmed op-amp offset sigma | tt, 30 dies | 0.568 | reported | mV |
| trim range, smaller side | tt, worst of 30 dies | 3.24 (5.7 sigma) | at least 4 sigma | mV |
| temperature coefficient, box, -20 to 85 C | default PTAT code, worst corner (ff_hot) | 89.7 | at most 200 | ppm/C |
| temperature coefficient, 30 calibrated dies | tt, worst | 72.9 | at most 200 | ppm/C |
| temperature coefficient, best PTAT code | tt | 56.9 | at most 60 (stretch) | ppm/C |
| line sensitivity, 1.08 to 1.32 V | worst (ff_hot) | 0.37 | at most 5 | mV/V |
| lowest supply within 1 mV of Vref at 1.2 V | worst (ss_cold) | 0.836 | at most 1.08 | V |
| supply rejection at 1 kHz, 10 pF | worst (ff_hot); tt 72.9, ss_cold 70.2 | 67.3 | at least 60 | dB |
| supply rejection at 100 kHz, 10 pF | worst (ss_cold); tt 49.0, ff_hot 49.3 | 48.7 | at least 20 | dB |
| output noise, 100 Hz to 100 kHz, 10 pF | worst (ff_hot); tt 72.9, ss_cold 68.5 | 77.8 | at most 100 (80 of this design) | uVrms |
| analog supply current after `ready` | tt; ss_cold 17.8, ff_hot 29.8 | 22.9 | at most 40 (tt) | uA |
| Vref within 1 % of final, from the ramp's start | worst (ff_hot) | 81.2 | at most 300 | us |
| `ready`, from the ramp's start | worst (ss_cold); tt and ff_hot 136 | 142 | at most 300 | us |
| start-up, Vref within 1 % after a 1 us or 1 ms ramp | worst (ss_cold, 1 us) | 16.4 | at most 40 | us |
| start-up from the zero-current state | worst (ss_cold) | 15.6 | at most 40 | us |
| Vref peak in a 0.12 V step of both supplies in 1 us inside the range | worst (ss_cold); tt 0.61, ff_hot 0.60 | 0.62 | at most 20 | mV |
| Vref back within 1 mV after that step | every corner | 0 (never leaves) | at most 10 | us |
| Vref error in a sag of both supplies to 0.7 V for 20 us | worst (ss_cold); tt 0.59, ff_hot 0.99 | 2.26 | reported | % |
| `ready` high while Vref is more than 1 % off, in that sag | worst (ss_cold); tt and ff_hot 0 | 1.5 | at most 10 | us |
| `ready` of the logic low, from the start of a fall of both supplies to 0 V | worst (ss_cold); tt 0.76, ff_hot 0.75 | 0.83 | at most 10 | us |
| `ready` high while Vref is more than 1 % off, in and after that fall | worst (ff_hot); tt and ss_cold 0 | 0.64 | at most 10 | us |
| Vref at the re-rise of `ready` after the fall, against its running state | worst (ss_cold) | 0.0015 | at most 1 | % |
| phase margin / gain margin of the reference loop, 10 pF | worst | 83.5 / 15.8 | at least 45 / 10 (60 / 12 of this design) | deg / dB |
| phase margin of the calibration keeper loop | worst | 96.5 | at least 45 (60 of this design) | deg |
| loop gain at DC | tt / ss_cold / ff_hot | 32.8 / 34.2 / 29.5 | reported | dB |
| model against transistors on Vref | worst (tt) | 0.38 | at most 2 | mV |
| output impedance at 100 Hz | tt / ss_cold / ff_hot | 64.7 / 77.2 / 59.1 | reported | kOhm |

In the step and the sag `ready` made no edge at any corner; after the fall to 0 V it rose again
120 us after the supplies came back, on the code of the power-up search (30 at every corner).
The core's slower start-up than before the supply rejection was mended (3.9 us at worst) comes from
the compensation capacitor at s2in, which the first stage charges from its tail current.

The noise is from `.noise` on the calibrated operating point: ngspice has no periodic noise
analysis and its devices are silent in a transient, so the clocked part (which is stopped after
`ready`) adds nothing here. At the slow, hot crossing (ss, 85 C, slow passives, 1.08 V), which CI
does not run, the core before its supply rejection was mended gave 83.8 uVrms (`make crossings` on
commit 9d98d59, doc/crossings.md; design review V4). On the mended core (`make crossings`
on commit c827b87) the worst is 82.2 uVrms at that crossing, over the design's 80 at five hot
crossings and within the specification's 100 everywhere (`signoff/pending`).

## Output

`vref` is a tap of R2 taken out through the PTAT multiplexer, so its output impedance is high:
59.9 to 90.0 kOhm at 100 Hz over the corners (row `zout`, CI run). A DC current of 11.1 nA
(ss_cold; 15.0 at tt, 16.7 at ff_hot) drawn from or fed into `vref` moves it by 1 mV (row
`load_max`). Buffer `vref` before any DC load, leakage or switched capacitance; a gate or a
MIM of a few pF is fine, and the 10 pF of the specification is included in every figure.

## Curves

All from the CI run, drawn by `doc/plot_curves.py` (`make plots`).

![Vref over temperature at the three corners and with the best PTAT code](vref_temperature.png)

Vref over -20 to 85 C with the code found at 27 C held, at the default PTAT code at each corner,
and with the best PTAT code (14) at tt (rows `tc`, `tc_best`).

![Vref against the supply](vref_supply.png)

Vref while `vdd`, `vddd` and the pins tied high ramp down from 1.2 V at 50 V/s (row `headroom`).

![Supply rejection at vref](psrr.png)

Rejection of a ripple on `vdd`, `vddd` and the pins tied high, at `vref` with its 10 pF, after
calibration (rows `psrr_1k`, `psrr_100k`). Below about 5 kHz it is set by the loop gain and the
second stage's cascode; above, `vg` follows `vdd` through the diode load and the output's RC
through the tap switches filters the rest.

![Output noise spectrum](noise.png)

Output noise density at `vref` with its 10 pF, after calibration (row `noise`).

![Loop gain and phase of the reference loop](loop.png)

Gain and phase of the reference loop with the 10 pF, from the Tian probe between `ld2` and `s2in`
(rows `phase_margin`, `gain_margin`, `dc_gain`).

## Calibration spread

![Vref of 30 dies before and after calibration](vref_spread.png)

Vref of the 30 fixed-seed dies at tt before and after calibration (CI run, `cal`). These dies hold
every mismatch of the kit's statistical models: the op-amp, the DTMOSTs, the sources and the
resistor ratio.

`make records` runs the logic with the real-number model over 1000 dies at each corner
(doc/records.md, run on 2026-12-25 with the figures of the CI run of commit ef11bcc, before the
DTMOST units and the input pair were drawn in 10 um fingers, and not run since): yield 100 %
against the 1.0 mV residual limit at every corner, worst residual 0.067 mV, Vref sigma 2.24 mV
before and 1.39 mV after calibration at tt. Its dies draw the untrimmed offset and the core's own spread from `cal`'s
30 samples at tt; ss_cold and ff_hot use tt's sigmas, as records.md says. The Vref histograms there
hold both errors, the residual histograms the offset alone.

## Layout

![The drawn core](ortab_core_layout.png)

The core is 335.9 um by 138.6 um (46571 um2). It passes the kit's DRC deck and LVS
(`signoff run signoff/ortab_core.toml`, CI run); its ports are labelled on Metal4, the taps t0 to
t31 in order along the top edge. The README's Layout section lists the matched groups.

## Model

`model/ortab_model.sv` is a real-number SystemVerilog model of Vref against temperature, supply,
trim code, PTAT code and the op-amp's input offset, written as the circuit's equations, with
parameters from block simulations at each corner (`model` bench, build/model/CORNER.params). It
agrees with the transistors of the whole IP on Vref within 0.38 mV over -20 to 85 C, codes 0, 32
and 63 and 1.08 to 1.32 V at every corner (row `model_agreement`, CI run). Its trim step is linear,
so it holds no DNL of the trim DAC, and in CAL it leaves out the keeper's own offset.

## Limits and open items

- Radiation response is not simulated.
- D1 sits above the top of its exponential window at ss, -20 C (design review R4); the TC rows
  hold at every corner.
- The trim DAC, keeper, switches, slicer, start-up and tap select are not drawn; their wires are
  estimated loads.
- A supply held between about 0.3 and 0.5 V takes the core's current away while the start-up
  circuit, on the same supply, raises no flag; at 0.4 V and ff_hot Vref fell 9.5 % with `ready`
  high (design review P3). Hold `rst_n` low through such an event, from a supply monitor of your
  own.
- At the crossings (doc/crossings.md, commit c827b87) noise exceeds the design's own 80 uVrms at
  five hot crossings (82.2 at worst), the second stage, cascode A and source A sit under 100 mV over Vdsat at 1.08 V at 17
  device-crossings (32 mV at least), and one cal sample at ss_cold lost its operating point.
- The open items of `signoff/pending` are listed there with their reasons.
