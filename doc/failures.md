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
