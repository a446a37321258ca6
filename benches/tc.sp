ORTAB temperature coefficient at the default PTAT code
.include harness.inc
.include sar_replay.inc

.control
* Hold the code found at the corner's temperature, sweep from 27 C to -20 C and to 85 C
* Each sweep starts at 27 C, where the replay's operating points converge, and carries its solution
* along: a fresh operating point at -20 C can lose source stepping on some dies.
option reltol=1e-4
dc temp 27 $ortab_stop $ortab_step
let last = length(v(vref)) - 1
* Check the point as in the search: the sweep again in twice the steps
let check0 = v(xip.xtop.na)[last]
set check0 = "$&check0"
let check1 = v(xip.xtop.nb)[last]
set check1 = "$&check1"
let check2 = v(xip.xtop.ld2)[last]
set check2 = "$&check2"
let check3 = v(vref)[last]
set check3 = "$&check3"
optran 1 0 1 100n 400u 0
dc temp 27 $ortab_fine_stop $ortab_fine
optran 1 0 1 100n 200u 0
option reltol=1e-3
let last = length(v(vref)) - 1
let drift = (abs(v(xip.xtop.na)[last] - $check0) + abs(v(xip.xtop.nb)[last] - $check1) + abs(v(xip.xtop.ld2)[last] - $check2) + abs(v(vref)[last] - $check3)) * 1e6
let worst = $op_drift
let worst = (worst + drift + abs(worst - drift)) / 2
set op_drift = "$&worst"
dc temp 27 -20 -4.7
set wr_singlescale
wrdata tc_cold.txt v(vref)
let cold_max = vecmax(v(vref))
let cold_min = vecmin(v(vref))
let cold_sum = mean(v(vref)) * length(v(vref))
let cold_count = length(v(vref))
let cold_held = vecmax(abs(v(xip.xtop.nb) - v(xip.xtop.na)))
set cold_max = "$&cold_max"
set cold_min = "$&cold_min"
set cold_sum = "$&cold_sum"
set cold_count = "$&cold_count"
set cold_held = "$&cold_held"
dc temp 27 85 5.8
wrdata tc_hot.txt v(vref)
let vref_max = max(vecmax(v(vref)), $cold_max)
let vref_min = min(vecmin(v(vref)), $cold_min)
let vref_mean = (mean(v(vref)) * length(v(vref)) + $cold_sum) / (length(v(vref)) + $cold_count)
let tc_ppm = (vref_max - vref_min) / (vref_mean * 105) * 1e6
let vref_span_mv = (vref_max - vref_min) * 1000
print tc_ppm vref_span_mv

* Op-amp input error over the sweep, the code held
let held_offset_mv = max(vecmax(abs(v(xip.xtop.nb) - v(xip.xtop.na))), $cold_held) * 1000
print held_offset_mv
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
