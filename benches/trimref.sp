ORTAB trim reference: its loop, its headroom and the step over temperature
* The loop of the OTA and follower in ortab_trimref can only be broken between two ports, so a second
* ortab_trimref, fed from the running IP's vg, vbn and na (gates only), carries the Tian probe.
.include harness.inc

xloop vdd 0 xip.xtop.vg xip.xtop.vbn xip.xtop.na lout lgate lpc ortab_trimref
vprobe lout lgate dc 0 ac 0
iprobe 0 lout dc 0 ac 0

.control
set op_drift = 0
optran 1 0 1 100n 200u 0
set wr_singlescale

* Headroom at the corner: OTA output device, follower, limit
op
* Check the point: repeat it with twice the transient fallback; a point found by iteration
* or source stepping repeats exactly, a fallback only if it had settled
let check0 = v(xip.xtop.na)
set check0 = "$&check0"
let check1 = v(xip.xtop.nb)
set check1 = "$&check1"
let check2 = v(xip.xtop.ld2)
set check2 = "$&check2"
let check3 = v(vref)
set check3 = "$&check3"
let check4 = v(lout)
set check4 = "$&check4"
optran 1 0 1 100n 400u 0
op
let drift = (abs(v(xip.xtop.na) - $check0) + abs(v(xip.xtop.nb) - $check1) + abs(v(xip.xtop.ld2) - $check2) + abs(v(vref) - $check3) + abs(v(lout) - $check4)) * 1e6
let worst = $op_drift
let worst = (worst + drift + abs(worst - drift)) / 2
set op_drift = "$&worst"
optran 1 0 1 100n 200u 0
let hi = v(vddd)
set trim_hi = "$&hi"
let ota_out_vsd_mv = (v(xip.xtop.xdac.xref.ot) - v(xip.xtop.xdac.fg)) * 1000
let follower_vds_mv = (v(xip.xtop.xdac.pc) - v(xip.xtop.xdac.xref.ry)) * 1000
let limit_vds_mv = v(xip.xtop.xdac.xref.yb) * 1000
let ry_error_mv = (v(xip.xtop.xdac.xref.ry) - v(xip.xtop.na)) * 1000
let copy_error_mv = (v(lgate) - v(xip.xtop.xdac.fg)) * 1000
print ota_out_vsd_mv follower_vds_mv limit_vds_mv ry_error_mv copy_error_mv

* Loop gain by the Tian probe
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
set run1 = "$curplot"
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
set run2 = "$curplot"
wrdata trimref_loop.txt {$run1}.v(lout) {$run1}.i(vprobe) {$run2}.v(lout) {$run2}.i(vprobe)
alter iprobe acmag = 0

* Step over temperature in RUN, from codes 0 and 63, at -20, 27 and 85 C
alter vt5 dc = 0
dc temp -20 85 1
let low = v(xip.xtop.nb) - v(xip.xtop.na)
let low_cold = low[0]
let low_27 = low[47]
let low_hot = low[105]
set low_cold = "$&low_cold"
set low_27 = "$&low_27"
set low_hot = "$&low_hot"
alter vt5 dc = $trim_hi
alter vt4 dc = $trim_hi
alter vt3 dc = $trim_hi
alter vt2 dc = $trim_hi
alter vt1 dc = $trim_hi
alter vt0 dc = $trim_hi
dc temp -20 85 1
let high = v(xip.xtop.nb) - v(xip.xtop.na)
let step_cold_uv = ($low_cold - high[0]) / 63 * 1e6
let step_27_uv = ($low_27 - high[47]) / 63 * 1e6
let step_hot_uv = ($low_hot - high[105]) / 63 * 1e6
let step_most = max(step_cold_uv, max(step_27_uv, step_hot_uv))
let step_least = min(step_cold_uv, min(step_27_uv, step_hot_uv))
let step_span_pct = (step_most - step_least) / step_27_uv * 100
print step_cold_uv step_27_uv step_hot_uv step_span_pct
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
