# Design failures

Each failure met while building ORTAB, with its cause and its fix. Figures name the run that
showed them.

## Core bias leg left open

The first operating point of the core alone (tt, 27 C) settled with vg at 0 V, vbn at 0.3 mV and
47 uA from the supply. The PMOS that feeds the vbn diode had its drain on a net of its own, so no
NMOS bias existed, the cascode bias sat near vdd and the loop latched. Its drain now goes to vbn;
the same run then gave vg = 0.69 V, 5.0 uA a branch and 21.8 uA in all.

## Calibration replay kept every bit

The first `cal` run (30 samples at tt) ended on code 63 in every sample, with residuals of 3.2 to
5.9 mV. In ngspice's control language `let keep = v(lcmp) > x` redirects the output to a file
named after x instead of comparing, so `keep` held a small nonzero number and every trial bit was
kept. The replay now compares with `gt`, and every comparison in the benches uses `gt` or `lt`.
The next `cal` run gave a worst residual of 0.16 mV.

## Output noise near the limit

`noise` at tt gave 92.8 uVrms with a 40 um2 input pair and 64 um2 sources, against 100 uVrms,
which left nothing for 85 C. Flicker noise of the input pair and of the branch sources made most
of it. The pair went to 40u/4u (160 um2) and the sources to 24u/6u (144 um2) at the same W/L, so
the operating point did not move; `noise` at tt then gave 77.0 uVrms.

## Gain margin under 10 dB

`stab` at tt gave a phase margin of 87 deg but a gain margin of 8.8 dB with the 10 pF load (12.1 dB
without it). The nulling resistor was 5 kOhm, under 1/gm of the second stage (17 kOhm), so Cc still
fed the first stage's output straight through to vg and held the loop gain near -9 dB where its
phase crossed -180 deg (design review R6). The nulling resistor is now 21 kOhm (rppd 0.5u/40u) and
Cc 7.3 pF; `stab` gives a gain margin of 15.5, 16.9 and 14.4 dB at tt, ss_cold and ff_hot
(`signoff run` in CI, 2026-12-24).

## Slow operating points

Each operating point of the whole IP took about 5 s, because ngspice tried dynamic and true gmin
stepping, failed both, and then converged by source stepping; a `cal` sample took about 68 s of CPU.
The configuration now sets `gminsteps=0`, so ngspice goes to source stepping at once: a `cal` run at
tt takes 13 s, with the same results.

## Second stage loses its gain at low frequency

`stab` shows a loop gain of only 33 dB at DC, where the plan counted on over 60 dB. The second
stage's PMOS load takes its bias from vbp, which follows vg through the vbn and vbp mirrors, so at
low frequency that load behaves like a diode on vg. Calibration, line sensitivity (0.18 mV/V at tt)
and TC do not suffer at this gain. A load bias that does not follow vg raised the line sensitivity
to 1.63 mV/V in a diagnostic run, so the tracking load is kept (design review V5) and `stab` prints
the gain at DC: 33.6, 35.0 and 30.4 dB at tt, ss_cold and ff_hot.

## Operating points at ss_cold fell back to a transient

The first full `signoff run signoff/ortab.toml` ran with `reltol=1e-4` beside `gminsteps=0`. At
ss_cold the running-state operating points of `whole` and of `startup` (1 us ramp) failed with
"Transient op failed, timestep too small", and `noise`, `tc`, `line` and `stab` converged only
through ngspice's transient fallback, which can leave a node unsettled. With the tighter tolerance
source stepping gave up before the last step. The configuration now keeps ngspice's default
reltol with `gminsteps=0`; `signoff sim` at ss_cold then converged by source stepping in every
bench, and `whole` gave a residual of 0.039 mV, `startup` 4.28 us, `tc` 49.6 ppm/C and `stab`
98.1 deg and 16.9 dB.

## A start-up bench that could not see a dead start-up

With the start-up's pull-down gate tied to its sense node, or its sink gate at vss, `startup`
from 0 V (`uic`, tt and ss_cold, `signoff sim` runs in copies of the cells) still showed the core
running within microseconds: the supply ramp coupled the core out of its zero-current state on its
own, so the bench passed whether the start-up circuit worked or not. The bench `wake` now starts
from the zero-current state itself (the operating point holds vg at vdd, checked by the supply
current at the start) and lets go; its row `wake_end` catches the planted inverted pull-down
(82.7 % at tt), and the working circuit reaches the running state in 14.1 us at tt and 17.8 us at
ss_cold (`signoff run` in CI, 2026-12-24).

## Two taps on one Metal4 line

The first LVS of the drawn core (`signoff run signoff/ortab_core.toml`) reported the ports t30
and t31 shorted. Each tap leaves the array on a Metal4 line at the centre of the R2 unit above
its joint, and t31, the top end of R2, was given the centre of the last R2 unit, which is also
where t30's joint lies. t31 now leaves from the end of its Metal2 jog beyond the array, and the
next LVS matched.

## Channels joined without a via

The second LVS found 56 nets in the layout against 49 in the schematic: the verticals that join
the bottom channel to the top one along the left margin had their via to Metal4 only at the
bottom, so every net of the NMOS array stood apart from its name in the top channel. Both ends
now get a via, and LVS matched.

## Floating dummy resistors in the extracted core

The first run of the core's own loop on the extracted netlist (`corestab`, ff_hot) printed a
loop gain of 2.4 at 180 degrees at 10 Hz, against 31 at 0 degrees on the schematic at the same
operating point to 0.1 mV; a 2 ms transient from that point drifted to the zero-current state.
The four dummy resistors at the ends of the R1/R2 array were shorted but tied to nothing, so
their nets floated at DC; Newton and source stepping failed and ngspice settled for its transient
operating point, which is no equilibrium. The dummies are now tied to vss, and the operating
points of `corestab` converge by source stepping at all three corners (phase margin 97.6 to
99.1 deg). Each later `ac` repeats the operating point from scratch, so the benches that run
several analyses on the drawn core also start Newton near the running state with `.nodeset`.

## Calibration replay at ff_hot and 1.08 V took an operating point from the transient fallback

`signoff sim signoff/ortab.toml cal --corner ff_hot --at vdd=1.08 --samples 30` on the first cut
printed figures for 29 of 30 seeds, but in every one the operating point at trim code 63 had
failed source stepping and come from ngspice's transient fallback, which reports no error: seed 1
read a trim half-range of 5.43 mV and an LSB of 179 uV. Seed 4 failed outright ("Transient op
failed, timestep too small"). The fallback is a transient from zero that runs a fixed 10 us, so
nothing says its end is an operating point. The configuration now switches it off for every
ngspice run (design review V2), so such a point is an error and no figure of it is judged.

## Operating point at a range end lost after the trim unit stopped following the core

With the first version of the revised trim reference (V_D1 over R_Y, no limit), the operating
point at code 63, tt and -20 C did not converge: source stepping stalled with the supply at
0.79 V, where the core ran at a small fraction of its current while the unit's CTAT share stayed
near 1 uA and pulled `ld2` to 0.10 V (a 0.8 V-supply state with the op-amp inputs 44 mV apart). It
was the second operating point of design review T4 showing itself in the homotopy. An NMOS on
`vbn` in series with R_Y now caps the CTAT share at three times the `vbn` leg, so the unit scales
with the core below a third of its current; the same operating point then converged (a deck of
the harness at tt, -20 C, run by hand), and so did every DC bench at the CI corners.

## Fresh operating point at -20 C lost on one die

`tc` on 30 seeds at tt, after the revision (units then at 0.2u/96u), failed on seed 4 alone: its sweep started with a fresh
operating point at -20 C (code 34), where source stepping stalled with the supply at 0.28 V. The
replay's operating points at 27 C had all converged on that die. `tc` now sweeps from 27 C down to
-20 C and from 27 C up to 85 C, each point starting from the last, and all 30 seeds converged
(worst 72.3 ppm/C).

## Trim step still grew hot after the revised reference

With the revised reference at the plan's PTAT share (about 0.6 uA) and the 0.5u/30u unit kept, a
deck of the harness run by hand at tt gave a step of 132.3, 136.0 and 142.7 uV at -20, 32.5 and
85 C (7.9 %). The unit diode's Vds is `vu`, near 2.4 VT at ff and 85 C, while the sinks sit at
`ld`, so the sinks carry more than the diode hot (design review T1), and the share itself was too
large. Units with 4 and 8 times lower W/L lifted `vu` at ff and 85 C to 0.104 V and 0.125 V, and
with the share refitted `trimref` gave a span of 0.8 % at tt and 2.9 % at ff_hot. They were taken
out again (next entry). With the 0.5u/30u unit and the share refitted to 0.6u/4u the span is
1.0 % at tt and 9.9 % at ff_hot, where T1 stays open.

## CAL transient at ss_cold broken by the longer trim units

With the units at 0.2u/96u (three 0.2u/32u in series), `caltran` at ss_cold (`pytest tests`)
stopped at 50 us, the code step after the first decision, with "Timestep too small ... trouble
with node xip.xtop.na". Trials in copies of the project, `caltran` at ss_cold each: without the
OTA's compensation MIM it stopped at 80 us; with six 0.2u/16u in series it stopped at 80 us
(node xip.xtop.xcore.tail); with 0.25u/60u units the replay's operating point did not converge;
with the 0.5u/30u units and the rest of the revision it ran through. The longer units also slowed
`wake` at codes 0 and 63 to 30.5 and 32.9 us at ss_cold (19.6 and 16.2 us with the 0.5u/30u
units), through the larger gate load on `vu`. The units are back at 0.5u/30u. The cause of the
transient failure inside the long narrow devices was not found.

## Trim unit diode below 4 VT at ff and 85 C (cascoded unit)

The step still grew 9.8 % from 27 to 85 C at ff_hot (`trimref` 119.5, 118.6 and 130.3 uV at
-20, 27 and 85 C), because the unit diode ran at `vu` (72 mV at ff and 85 C) while the sinks sat at
`ld` (0.31 to 0.37 V over the corners). Two attempts cascoded the sinks and the diode alike.

1. A thick-oxide cascode (sg13_hv_nmos, 0.5u/2u a unit) on every sink, with its gate on `vc`, and a
   diode-connected copy of it between `xmp2` and the diode stack. Each stack then sees `vu` as its
   Vds (the bit-5 stack's drain sat 0.2 mV under `vu` at ff and 85 C). With the PTAT share left at
   0.6u/4u the step tilted the other way (span 4.8 % at ff_hot, 4.4 % at tt, 3.7 % at ss_cold),
   since that share had also taken up the diode error at tt. With the share refitted to 0.9u/4u the
   span was 0.33 %, 0.51 % and 0.88 %, but the first operating point of `caltran` and `cal` at ss_cold
   lost source stepping, and the transient fallback stopped with "timestep too small". Dropped.
2. The same with the cascodes at 0.5u/0.5u. Source stepping converged at ss_cold, and `trimref`
   gave a span of 0.63 % at ff_hot (128.5, 128.7, 127.9 uV), 0.57 % at tt (131.7, 132.4,
   131.6 uV) and 0.89 % at ss_cold (134.0, 135.2, 135.0 uV). `caltran` at ss_cold ran through with
   no wrong decision (code 31), and `cal` on the nominal die gave a trim half-range of 4.14, 4.13 and
   4.01 mV at tt, ss_cold and ff_hot (LSB 132.4, 134.0 and 127.9 uV). `caltran` at tt and
   ff_hot also passed, and `wake` at ss_cold (code 32) took 18.6 us. Kept.

No third attempt was needed. The refitted share raises the step by about 8 % at tt, which
stays far inside the residual limit.

## CAL transient at ss_cold decides one code against the DC replay

After the revision, `caltran` at ss_cold (`pytest tests`) runs through but reports one wrong
decision: at code 32, one code above the replay's threshold, the comparator keeps the trial. The
replay puts that code only 0.05 LSB past the threshold (`ld2` - `s2in` = -0.50 mV at code 32),
because the nominal die's raw offset of -0.071 mV with the half-LSB unit lands almost on a code
boundary; in the first cut it sat 0.14 LSB away. The transient's decisions lie a fraction of an
LSB from the DC replay's (design review R11), so a die this close to a threshold can go either way,
and the residual it leaves is under one LSB. The bench takes the codes either side of the
threshold as half an LSB from it, which is not so here; it is on the pending list.

## Cascode without headroom at slow and hot crossings

At 1.08 V, ss and 85 C, the branch-A cascode kept 52.6 mV over Vdsat with slow resistors and 11.7 mV
with fast ones, while its source kept 161 mV; at ss and -20 C the source kept 99 mV
(`benches/margins.sp` at the crossings, first-cut core). The vcp diode (0.5u/4u on the PTAT vbn
copy) runs in strong inversion, so vcp falls as temperature rises and the sources take the
headroom from the cascodes. Rebalancing alone could not mend it: with fast resistors at 85 C the
branch top sits at 0.535 V, and the sources' Vdsat (0.225 V at W/L 4 and 6.6 uA) with the
cascodes' (0.127 V at least, about 4 VT) left 0.19 V for two 0.1 V margins. Every vcp leg fed only
from the PTAT current (narrow or wide diodes, a series rppd, a replica source in triode) moved the
sources' margin by 40 to 60 mV from -20 to 85 C. The sources went to 36u/6u (W/L 6), the cascodes
to 64u/0.5u, and the vcp leg to an rppd drop and a 7.5u/10u diode sunk by the vbn copy and by three
0.15u/10u NMOS in series with their gates at vdd, whose current falls from 0.6 to 0.4 uA over
temperature. `signoff sim crossings/ortab_crossings.toml margins --schematic` then gave 104.5 mV or
more for every source, cascode and tail at all 19 corners. The larger source gm cut the gain margin
to 12.3 dB at ff_hot, and Cc went from 7.3 to 7.7 pF (12.6 dB or more everywhere).

## Noise above 80 uVrms at hot crossings (trade recorded)

With those sizes `noise` gives 74.3, 69.3 and 79.5 uVrms at tt, ss_cold and ff_hot, and 83.6 uVrms
at ss, 85 C, slow passives, 1.08 V (doc/crossings.md). ngspice's per-device noise densities at one
frequency add up to the total (1904.8 against 1906.6 nV/rtHz at 100 Hz there): at 1 kHz D1 gives 29
%, the two sources 32 %, the input pair 18 % and the loads 16 % of the power, and at 100 kHz the
pair 36 % and the sources 26 %. The input pair went from 40u/4u to 60u/6u at the same W/L, which
took 2.5 uVrms off at tt, 85 C, 1.08 V. Reaching 80 uVrms at every crossing needs more gm in the
first stage: a 4.5 uA tail (loads 6u/10u) gave 79.8 uVrms at ss, 85 C, slow passives, but raised the
crossover, and the gain margin stayed at 12 dB or more only with an 84u x 84u MIM (12.4 dB at ff, 85 C,
fast passives, 1.08 V). That is 1.5 uA (7 % of the supply current) and about 1900 um2 of MIM over the present
sizes, near 20 % of the core's device area by a footprint estimate, so it was not made. Halving D1's
flicker noise would take every DTMOST unit at twice its area.

## Lowest supply read from fallback operating points

Stepping the supply down with one operating point a step, `line` at ss_cold found Vref 1 mV off at
0.93 V, where source stepping had failed and ngspice had fallen back to a transient op. On a 50 V/s
ramp from the same operating point at 1.20 V the excursion comes at 0.814 V (2 mV above a 25 V/s
ramp), so `line` now ramps, and it checks that the ramp starts on the operating point at 1.20 V.

## Operating points from scratch on the drawn core

With every row on the extracted core and ngspice's transient fallback switched off, `cal` failed
at ff_hot (the code-63 point of the trim range lost source stepping) and at ss_cold (one CAL
decision), on the nominal die (`signoff sim ... cal --samples 0`); the schematic converged at both.
More nodesets, gmin stepping, a higher itl1, fixed source steps and rshunt did not mend it, and a
repeated `op` starts from zero each time. The fallback is now kept as a 200 us power-up, and every
DC bench repeats each point with a fallback of 400 us and prints the change (`op_drift_uv`, rows
`op_drift_*` at 20 uV): 7.4 to 10.2 uV over the benches and corners of the CI run of commit ef11bcc.
The code ends of the trim range are reached by a transient from code 32. In `make crossings` the
fallback itself stops with "timestep too small" at sf, -20 C, fast passives and on one ss_cold
sample; those stay on the pending list.

## Trim range read at the wrong codes

The first transient version of the trim range gave 61.8 uV a code at ss_cold on the schematic,
half the step of the DC version. The PWL of the five lower bits was set inside a `foreach` as
`alter @vt$bit[pwl]`, which ngspice accepted without substituting the variable, so the code went
from 32 to 0 and back to 32, not to 63. The five lines are now written out; the same run then gave
126.6 uV and 3.89 mV.

## Benches broken by extra operating points

Adding the checked operating points to `stab` and `trimref` broke their `wrdata` lines ("no such
function as ac1.v"): ngspice numbers plots across analyses, so the AC plots were no longer ac1 and
ac2. Each deck now keeps the name of each AC plot as it is made. In the same merge the core's own
loop bench lost its loop-gain figure, which read stab_run.txt by name; it now reads the file of the
loop that was run (`signoff run signoff/ortab_core.toml`, phase margin 94.9 to 97.0 deg).

## Operating points by continuation

At sf, -20 C, 1.08 V with fast passives, a fresh operating point of one CAL decision of the
replay (the fourth of six, nominal die) lost source stepping, and the 200 us transient fallback
stopped with "timestep too small", which voided every bench that calibrates first. A fresh `op`
starts from zero however close the last solution is: direct iteration did not converge even from
the point just found, so a repeated `op` goes to source stepping each time. A DC sweep, though,
starts each step from the last solution. Each point is now the end of a temperature sweep from
27 C, where source stepping finds the running state, to the corner's temperature in ten steps, and
the same sweep in twenty steps must end on the same point. At the default reltol of 1e-3 the two
ends differed by up to 144 uV, nearly all of it on `ld2`, the open-loop output in CAL; at reltol
1e-4 they agree to 3 uV. AC and noise analyses still find their operating point afresh, so `noise`
and `zout` compare it with the continuation's end (within 3 uV at sf_cold_rbcs).
The start of each sweep at 27 C is still a fresh operating point: with 30 samples at ss_cold, 16
dies took the transient fallback there on some decision (28 before), and on sample 24 it stopped
with "timestep too small" at the fourth decision, so that case stays on the pending list.

## Benches stopped on wall time

`benches/rundeck.py` stopped ngspice after 20 minutes of wall time (40 for `whole`). A clean clone
of commit bf7f06f, run beside other work at a load near 13 on 8 cores, saw the transient of `wake`
pass 20 minutes at every corner, so `wake` and `wake_end` gave no value, the start-up fault was
refused as catching nothing, and CI ended SIGNOFF FAIL. The same deck had always finished on an
idle machine. No bench or test sets a wall-clock limit now; signoff's own time-out covers a bench,
and a deck stops a run only by count.

## Faults that missed on the packed core

With the DTMOST units and the input pair in 10 um fingers, two planted faults no longer failed the
rows they were aimed at. The swapped trim MSB leaves a trim range that is one-sided but still
wide, so the calibration lands every die near its null anyway: on the 30 samples of `cal` the
worst residual was 0.956 mV, under the 1 mV limit. The inverted start-up pull-down, at ff_hot,
leaves `wake` no running state to start from (Vref 0.70 V, 66 uA), and a bench that stops with an
error is no catch. Both faults, and the PTAT decoder fault before them, now miss the model's agreement with the
transistors by 45 to 70 mV at every corner, and are aimed at its row at typical alone
(`model_agreement_tt`), so that each fault reruns one `model` run instead of three. The trim-range figure takes
the size of each side of the range and not its direction, which is why it did not see the swapped
MSB; that is recorded in the review table and left as it is.

## A coarser time step for wake

To cut the CPU time of `wake`, its transient was given a largest step of 20 ns instead of the
3 ns that its print step set. At tt the run stopped at 7.1 us, as the core turned on, with
"timestep too small" on a node of the extracted R2 array. A step of 6 ns ran at tt, ss_cold and
ff_hot with wake times within 0.05 us of the 3 ns run, in 60 % of its CPU time, and is kept.

## KLU on every bench

ngspice's KLU solver (`.options klu`) ran the first 30 us of the `whole` deck at tt in 22 s of CPU
against 56 s, with Vref, the supply current, na and nb within 8 nV of the default solver at every
saved point. Put into every deck at once, it broke two benches: `noise` stopped with "Noise
simulation is not (yet) supported with 'option KLU'", and the operating point of `wake`, with vg
held at vdd, came from the transient fallback, which the bench refuses unchecked. `model` ran
slower with it. KLU is kept in the `whole` transient alone, where the figures of the eight runs
in CI matched the default solver's (design review H1).

## Dead-core flag missed in a brown-out at ff_hot

The first brown-out of `whole` (vdd and vddd at 0.7 V for 20 us after `ready`; `signoff sim
signoff/ortab.toml whole --corner ff_hot --samples 0` on commit 3ac41dc) left `ready` high
throughout at ff_hot while Vref fell to 0.118 V. At tt and ss_cold the start-up circuit's flag
stayed high through the dip and `ready` fell 7.0 and 8.0 us after its start. At 85 C and 0.7 V
the start-up circuit relaxes instead: the pull-down on vg kicks the core, the sensed current
crosses the threshold, the flag clears and the core sags again, so the flag came as pulses of 0.1
to 0.15 us every 0.7 us for 4.8 us. The synchroniser sampled few of them and the debounce never
completed. The logic now catches the flag in a flop that the flag sets asynchronously and the
next clock edge clears, ahead of the synchroniser, and that flop also holds the clock gate open.
A train of such pulses is then seen on every edge, which the logic bench checks with 100 ns
pulses every 700 ns. The next `whole` runs (commit 9cc22b0) gave `ready` falling 7.0 us after the
start of the dip at ff_hot, 7.0 at tt and 8.0 at ss_cold, and the search after the dip found the
power-up code at every corner.

## Supply rejection: the second stage, then its cascode bias, then the PTAT select

A new `psrr` bench (ripple on vdd, vddd and the pins tied high, calibrated die, 10 pF) gave 44.7 dB
at 1 kHz and 6.7 dB at 100 kHz at tt on the extracted core of commit 8d952e8, against 60 and 20 dB.
Every attempt below ran `signoff sim signoff/ortab.toml psrr --schematic --samples 0` at one corner.

1. The current-source load of the second stage became a PMOS diode, a copy of the sources, and
   the Miller capacitor moved from vg to vss (shunt compensation at s2in), so that vg follows vdd.
   tt: 60.6 and 32.2 dB. The low-frequency figure was then set by xm6's own output conductance,
   since its drain now swings with vdd: s2in moved 14 mV/V to hold the current. A cascode on xm6,
   its gate on the first stage's tail node, gave 70.1 and 35.2 dB at tt and 71.3 and 35.1 at
   ss_cold, but 54.4 dB at 1 kHz at ff_hot.
2. At ff_hot, na and nb moved together by 0.32 mV/V: a common-mode change of the branch current.
   The cascode gate vcp moved against vdd by 0.19 V/V, because part of its leg current came from a
   sink with its gates at vdd. With that leg on the vbn copy alone through rhigh, vcp moved 0.06
   V/V, but Vref still moved 1.9 mV/V. So this was not the main path at ff_hot.
3. Holding each block's supply quiet in turn (a DC copy of vdd inside the analog top, at ff_hot)
   found the path: with the PTAT select's supply quiet, 78 dB; with the trim DAC's, keeper's,
   switches' or slicer's, within 1 dB of 54.3. Vref sat within 0.5 uV of its tap, so no current
   ran through the switches; the supply reached Vref through the gate tunnelling current of the 31
   switches that are on in the five-level tree, whose gates sit at vdd about 0.8 V above their
   channels, into the R chain. Leaving out the PMOS switches gave 55.5 dB; narrowing the NMOS
   switches to 1u and 0.5u gave 67.9 and 74.0 dB, but slowed the 10 pF output at ss_cold. The
   select is now a one-hot decoder driving two levels of 4u NMOS switches, five of them on: 69.5
   dB at ff_hot and 76.2 at ss_cold, with two switches in series instead of five.

The new loop raised the noise at ff_hot from 79.7 to 80.8 uVrms (schematic), at the top of the
band. A larger capacitor (84u x 84u) gave 80.2; a 4 uA tail, with the loads widened to keep their
current density, gave 77.7. The gain margin then fell to 11.6 dB at tt; a 10 kOhm zero resistor
in place of 21 kOhm gave 16.2 dB. The stab bench's fresh operating point failed at ss_cold with
the shunt capacitor, from zero and from its node set alike; it now reaches each point by a
temperature sweep from 27 C, as the DC benches do.

## A brown-out that no longer loses the reference

The brown-out of `whole` was first a dip of vdd and vddd to 0.7 V for 20 us, where the core before
its supply rejection was mended lost Vref (0.19 V). On the mended core (`whole --schematic` at the
three corners) Vref stayed within 0.47 % at tt and 2.3 % at ss_cold at 0.7 V, and `ready` stayed
high, so the rows on `ready`'s fall and re-rise had no value. Dips to 0.5 V and 0.4 V did not
raise the dead-core flag either: below about 0.8 V the tap switches, NMOS with their gates at vdd,
turn off and hold Vref on its 10 pF, while the start-up circuit on the same low supply no longer
flags the dying core. At 0.4 V and ff_hot Vref still fell 9.5 % with `ready` high for 21 us. The
transient now sags to 0.7 V, judged by the time `ready` stays high while Vref is more than 1 % off,
and then falls to 0 V, where the reset pin's buffer on vddd clears the logic; the window between
about 0.3 and 0.5 V is on the pending list (design review P3). The logic's input bridges read at a
quarter of the nominal vddd, so that they still see the kit buffers' outputs with vddd at 0.7 V.

## KLU at ss_cold, and the CAL points on the drawn core

With the mended core, the `whole` transient with KLU and a largest step of 50 ns stopped on
"timestep too small" at 11.1 us, as the core came up at ss_cold (schematic); 20 ns, or tighter
abstol and chgtol, ran through, and 20 ns cost 77 s against 127 s for 100 us, so it is kept for
the nominal die's long run. 30 ns stopped the same way at ss_cold at 14.3 us. On the drawn core,
50 ns stopped three of the five samples at tt in CI (commit 06f3050), and 30 ns ran all five at
167 s each, so the samples step at 30 ns. On the
drawn core `stab` and `caltran` at ss_cold lost the operating points of CAL: source stepping failed
and the 100 ns transient fallback stopped on "timestep too small", from zero and from the end of a
temperature sweep alike, since op starts afresh. Gmin stepping did not help. The CAL points now
step their fallback at 20 ns for 50 us, checked against 100 us (`op_drift_uv` 1.7 uV); a 10 ns
step over 200 us gave the same margins in 577 s of CPU, 20 ns over 100 us in 212 s.

## One MIM past MIM.g

The compensation capacitor at 84u by 84u (7056 um2) broke the kit's largest MIM a device, 5625
um2 (MIM.g), the only DRC item that failed. Two plates in parallel can't keep one square's
perimeter, which netgen compares, so the schematic holds two 84u by 42u MIMs and the layout
draws them stacked.

## ngspice's trace without a terminal type

ngspice 45 exits on a segmentation fault (139) at the first point of a `trace`, which `whole`
uses for its progress lines, where TERM is unset, dumb or an unknown name; with xterm, vt100 or
ansi the same RC deck (tests/cases/trace_rc.sp) runs. Its trace homes the cursor and clears the
screen at each point. CI on commit 18891a8 ran with TERM=xterm and did not meet it. `benches/rundeck.py`
gives every ngspice run TERM=vt100, whose terminfo entry comes with ncurses-base, and `.ci/run`
unsets TERM so that CI runs as a batch machine does; `tests/test_rundeck.py` runs the traced
deck with TERM unset.
