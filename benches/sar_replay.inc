* Successive-approximation search replayed decision by decision, one operating point a decision.
* Leaves the final code on the trim inputs, the IP in RUN, and the code in the variable ortab_code.
.control
set op_drift = 0
optran 1 0 1 100n 200u 0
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
optran 1 0 1 100n 400u 0
op
let drift = (abs(v(xip.xtop.na) - $check0) + abs(v(xip.xtop.nb) - $check1) + abs(v(xip.xtop.ld2) - $check2) + abs(v(vref) - $check3)) * 1e6
let worst = $op_drift
let worst = (worst + drift + abs(worst - drift)) / 2
set op_drift = "$&worst"
optran 1 0 1 100n 200u 0
let hi = v(vddd)
set ortab_hi = "$&hi"
let vg_run_v = v(xip.xtop.vg)
let offset_raw_mv = (v(xip.xtop.nb) - v(xip.xtop.na)) * 1000
let vref_raw_mv = v(vref) * 1000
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
  optran 1 0 1 100n 400u 0
  op
  let drift = (abs(v(xip.xtop.na) - $check0) + abs(v(xip.xtop.nb) - $check1) + abs(v(xip.xtop.ld2) - $check2) + abs(v(vref) - $check3)) * 1e6
  let worst = $op_drift
  let worst = (worst + drift + abs(worst - drift)) / 2
  set op_drift = "$&worst"
  optran 1 0 1 100n 200u 0
  let keep = v(lcmp) gt $ortab_hi / 2
  let vg_cal = v(xip.xtop.vg)
  let split = (v(xip.xtop.ld2) - v(xip.xtop.s2in)) * 1000
  echo "vg_cal_w$weight = $&vg_cal"
  echo "ld2_s2in_mv_w$weight = $&split"
  if keep
    set ortab_code = $ortab_trial
  end
end
let s2in_ld1_mv = abs(v(xip.xtop.s2in) - v(xip.xtop.ld1)) * 1000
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
