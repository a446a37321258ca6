ORTAB temperature coefficient with the best PTAT code
.include harness.inc
.include sar_replay.inc

.control
* Box TC for every PTAT code, the trim code held, each swept out from 27 C as tc does
set best_tc = 1e9
set best_code = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = floor($code / 16) * $ortab_hi
  alter vp4 dc = $&level
  let level = (floor($code / 8) - 2 * floor($code / 16)) * $ortab_hi
  alter vp3 dc = $&level
  let level = (floor($code / 4) - 2 * floor($code / 8)) * $ortab_hi
  alter vp2 dc = $&level
  let level = (floor($code / 2) - 2 * floor($code / 4)) * $ortab_hi
  alter vp1 dc = $&level
  let level = ($code - 2 * floor($code / 2)) * $ortab_hi
  alter vp0 dc = $&level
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
  let cold_max = vecmax(v(vref))
  let cold_min = vecmin(v(vref))
  let cold_sum = mean(v(vref)) * length(v(vref))
  let cold_count = length(v(vref))
  set cold_max = "$&cold_max"
  set cold_min = "$&cold_min"
  set cold_sum = "$&cold_sum"
  set cold_count = "$&cold_count"
  dc temp 27 85 5.8
  let top = max(vecmax(v(vref)), $cold_max)
  let bottom = min(vecmin(v(vref)), $cold_min)
  let middle = (mean(v(vref)) * length(v(vref)) + $cold_sum) / (length(v(vref)) + $cold_count)
  let box = (top - bottom) / (middle * 105) * 1e6
  let better = box lt $best_tc
  if better
    set best_tc = "$&box"
    set best_code = $code
  end
end
let tc_ppm = $best_tc
let best_ptat_code = $best_code
print tc_ppm best_ptat_code

* Vref over temperature at the best code, for the datasheet
let level = (floor($best_code / 16)) * $ortab_hi
alter vp4 dc = $&level
let level = (floor($best_code / 8) - 2 * floor($best_code / 16)) * $ortab_hi
alter vp3 dc = $&level
let level = (floor($best_code / 4) - 2 * floor($best_code / 8)) * $ortab_hi
alter vp2 dc = $&level
let level = (floor($best_code / 2) - 2 * floor($best_code / 4)) * $ortab_hi
alter vp1 dc = $&level
let level = ($best_code - 2 * floor($best_code / 2)) * $ortab_hi
alter vp0 dc = $&level
set wr_singlescale
dc temp 27 -20 -4.7
wrdata tcbest_cold.txt v(vref)
dc temp 27 85 5.8
wrdata tcbest_hot.txt v(vref)
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
