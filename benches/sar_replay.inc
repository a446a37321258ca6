* Successive-approximation search replayed decision by decision, one operating point a decision.
* Leaves the final code on the trim inputs, the IP in RUN, and the code in the variable ortab_code.
.control
set op_drift = 0

* Continue each point from the running state at 27 C to the corner's temperature: a DC sweep in
* ten steps starts from its last solution at every step, where a fresh operating point at a cold
* corner can lose source stepping. The point is the sweep's end. At 27 C the sweep takes one step
* of 1 mK, because a sweep of one point gives scalars, which ngspice can't index.
* The sweeps run at reltol 1e-4, since in CAL ld2 is an open-loop output and the default 1e-3 leaves
* some 100 uV there between two paths to the same point; each bench's own analyses keep 1e-3.
let ortab_span = $temp - 27
let ortab_end = $temp + 0.001 * (ortab_span eq 0)
let ortab_step = (ortab_end - 27) / (10 - 9 * (ortab_span eq 0))
let ortab_stop = ortab_end + ortab_step / 2
set ortab_step = "$&ortab_step"
set ortab_stop = "$&ortab_stop"
let ortab_fine = ortab_step / 2
let ortab_fine_stop = ortab_end + ortab_fine / 2
set ortab_fine = "$&ortab_fine"
set ortab_fine_stop = "$&ortab_fine_stop"

option reltol=1e-4
dc temp 27 $ortab_stop $ortab_step
let last = length(v(vref)) - 1
* Check the point: repeat the sweep in twice the steps, its start with twice the transient
* fallback; both must end on the same point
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
let hi = v(vddd)[last]
set ortab_hi = "$&hi"
let vg_run_v = v(xip.xtop.vg)[last]
let offset_raw_mv = (v(xip.xtop.nb)[last] - v(xip.xtop.na)[last]) * 1000
let vref_raw_mv = v(vref)[last] * 1000
print vg_run_v offset_raw_mv vref_raw_mv

* Enter CAL: keeper on s2in, inputs shorted, slicer on
alter vcal dc = $ortab_hi
alter vsl dc = $ortab_hi
set ortab_code = 0
foreach weight 32 16 8 4 2 1
  let trial = $ortab_code + $weight
  set ortab_trial = "$&trial"
  let level5 = floor(trial / 32) * $ortab_hi
  let level4 = (floor(trial / 16) - 2 * floor(trial / 32)) * $ortab_hi
  let level3 = (floor(trial / 8) - 2 * floor(trial / 16)) * $ortab_hi
  let level2 = (floor(trial / 4) - 2 * floor(trial / 8)) * $ortab_hi
  let level1 = (floor(trial / 2) - 2 * floor(trial / 4)) * $ortab_hi
  let level0 = (trial - 2 * floor(trial / 2)) * $ortab_hi
  alter vt5 dc = $&level5
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  option reltol=1e-4
  dc temp 27 $ortab_stop $ortab_step
  let last = length(v(vref)) - 1
  * Check the point as above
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
  let keep = v(lcmp)[last] gt $ortab_hi / 2
  let vg_cal = v(xip.xtop.vg)[last]
  let split = (v(xip.xtop.ld2)[last] - v(xip.xtop.s2in)[last]) * 1000
  echo "vg_cal_w$weight = $&vg_cal"
  echo "ld2_s2in_mv_w$weight = $&split"
  if keep
    set ortab_code = $ortab_trial
  end
end
let s2in_ld1_mv = abs(v(xip.xtop.s2in)[last] - v(xip.xtop.ld1)[last]) * 1000
print s2in_ld1_mv

* Back to RUN with the final code
let final = $ortab_code
let level5 = floor(final / 32) * $ortab_hi
let level4 = (floor(final / 16) - 2 * floor(final / 32)) * $ortab_hi
let level3 = (floor(final / 8) - 2 * floor(final / 16)) * $ortab_hi
let level2 = (floor(final / 4) - 2 * floor(final / 8)) * $ortab_hi
let level1 = (floor(final / 2) - 2 * floor(final / 4)) * $ortab_hi
let level0 = (final - 2 * floor(final / 2)) * $ortab_hi
alter vt5 dc = $&level5
alter vt4 dc = $&level4
alter vt3 dc = $&level3
alter vt2 dc = $&level2
alter vt1 dc = $&level1
alter vt0 dc = $&level0
alter vcal dc = 0
alter vsl dc = 0
let trim_code = final
print trim_code
.endc
