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
and TC do not suffer at this gain, so the circuit was left so in the first cut; a bias for the load
that does not follow vg is the fix, and it is listed as open.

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
