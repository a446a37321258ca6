ORTAB calibration: DC replay of the search through the slicer
.include harness.inc
.include sar_replay.inc

.control
* Calibrated RUN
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
let offset_residual_mv = abs(v(xip.xtop.nb)[last] - v(xip.xtop.na)[last]) * 1000
let vref_cal_mv = v(vref)[last] * 1000
let vg_after_v = v(xip.xtop.vg)[last]
print offset_residual_mv vref_cal_mv vg_after_v

* Trim range of this die, input-referred, from codes 0, 32 and 63 in RUN. The code ends are reached
* by a transient from code 32: on the drawn core an operating point from scratch at a code end can
* fail source stepping. Each level is read once it has settled, which the deck checks.
alter vt5 dc = $ortab_hi
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter @vt5[pwl] = [ 0 $ortab_hi 10u $ortab_hi 10.005u 0 60u 0 60.005u $ortab_hi 110u $ortab_hi ]
alter @vt4[pwl] = [ 0 0 60u 0 60.005u $ortab_hi 110u $ortab_hi ]
alter @vt3[pwl] = [ 0 0 60u 0 60.005u $ortab_hi 110u $ortab_hi ]
alter @vt2[pwl] = [ 0 0 60u 0 60.005u $ortab_hi 110u $ortab_hi ]
alter @vt1[pwl] = [ 0 0 60u 0 60.005u $ortab_hi 110u $ortab_hi ]
alter @vt0[pwl] = [ 0 0 60u 0 60.005u $ortab_hi 110u $ortab_hi ]
tran 0.1u 110u
let error = (v(xip.xtop.nb) - v(xip.xtop.na)) * 1000
meas tran error_32 avg error from=5u to=10u
meas tran error_0 avg error from=50u to=60u
meas tran early_0 avg error from=40u to=50u
meas tran error_63 avg error from=100u to=110u
meas tran early_63 avg error from=90u to=100u
let drift = abs(error_0 - early_0) + abs(error_63 - early_63)
if drift gt 0.002
  echo "trim range: the code ends had not settled, drift $&drift mV over 10 us"
else
  let below = abs(error_0 - error_32)
  let above = abs(error_63 - error_32)
  let trim_half_range_mv = (below + above - abs(below - above)) / 2
  let trim_lsb_uv = abs(error_63 - error_0) / 63 * 1000
  print trim_half_range_mv trim_lsb_uv
end
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
