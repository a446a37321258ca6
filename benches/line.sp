ORTAB line sensitivity and headroom
.include harness.inc
.include sar_replay.inc

.control
* Vref at 1.20, 1.08 and 1.32 V (in units of 10 mV), with vddd and every pin tied high
* moving with vdd; each point's Vref is kept by name
foreach level 120 108 132
  let supply = $level / 100
  alter vdd dc = $&supply
  alter vddd dc = $&supply
  alter vp4 dc = $&supply
  foreach bit 5 4 3 2 1 0
    let high = (floor($ortab_code / 2^$bit) - 2 * floor($ortab_code / 2^($bit + 1))) * supply
    alter vt$bit dc = $&high
  end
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
  let vref_end = v(vref)[last]
  set vref_$level = "$&vref_end"
end
let line_mv_per_v = abs($vref_132 - $vref_108) / 0.24 * 1000
print line_mv_per_v

* Lowest supply: hold 1.20 V for 2 ms, then ramp vdd, vddd and every pin tied high down to
* 0.50 V at 50 V/s and find where Vref first leaves 1 mV of its value at 1.20 V. A slow ramp
* rather than an op per step, because a fresh op at low supply can fall back to a transient op
* that lands elsewhere (ss_cold did, at 0.93 V). The hold must end on the op at 1.20 V, and
* 50 V/s reads 2 mV above 25 V/s at ss_cold
alter @vdd[pwl] = [ 0 1.2 2m 1.2 16m 0.5 ]
alter @vddd[pwl] = [ 0 1.2 2m 1.2 16m 0.5 ]
alter @vp4[pwl] = [ 0 1.2 2m 1.2 16m 0.5 ]
* Trim pins at the code found, high ones ramped
let bit5 = floor($ortab_code / 32) - 2 * floor($ortab_code / 64)
let top5 = bit5 * 1.2
let end5 = bit5 * 0.5
alter @vt5[pwl] = [ 0 $&top5 2m $&top5 16m $&end5 ]
let bit4 = floor($ortab_code / 16) - 2 * floor($ortab_code / 32)
let top4 = bit4 * 1.2
let end4 = bit4 * 0.5
alter @vt4[pwl] = [ 0 $&top4 2m $&top4 16m $&end4 ]
let bit3 = floor($ortab_code / 8) - 2 * floor($ortab_code / 16)
let top3 = bit3 * 1.2
let end3 = bit3 * 0.5
alter @vt3[pwl] = [ 0 $&top3 2m $&top3 16m $&end3 ]
let bit2 = floor($ortab_code / 4) - 2 * floor($ortab_code / 8)
let top2 = bit2 * 1.2
let end2 = bit2 * 0.5
alter @vt2[pwl] = [ 0 $&top2 2m $&top2 16m $&end2 ]
let bit1 = floor($ortab_code / 2) - 2 * floor($ortab_code / 4)
let top1 = bit1 * 1.2
let end1 = bit1 * 0.5
alter @vt1[pwl] = [ 0 $&top1 2m $&top1 16m $&end1 ]
let bit0 = floor($ortab_code / 1) - 2 * floor($ortab_code / 2)
let top0 = bit0 * 1.2
let end0 = bit0 * 0.5
alter @vt0[pwl] = [ 0 $&top0 2m $&top0 16m $&end0 ]
tran 10u 16m
set wr_singlescale
wrdata line_ramp.txt v(vdd) v(vref)
meas tran vref_held find v(vref) at=2m
let reference = $vref_120
let start_error = abs(vref_held - reference)
if start_error gt 1e-4
  echo "Error: after the hold Vref is $&start_error V away from the operating point at 1.20 V"
else
  let moved = (abs(v(vref) - reference) gt 1e-3) * (time gt 2m)
  let vdd_min_v = vecmax(v(vdd) * moved)
  if vdd_min_v gt 0
    print vdd_min_v
  else
    echo "Error: Vref stays within 1 mV of its value at 1.20 V down to 0.50 V, the end of the ramp"
  end
end
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
