ORTAB supply rejection
.include harness.inc
.include sar_replay.inc

.control
* Calibrated RUN, as the noise and zout benches reach it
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

* Check the small-signal point: an AC analysis finds its operating point afresh, which must be the
* continuation's end
let check0 = v(xip.xtop.na)[last]
set check0 = "$&check0"
let check1 = v(xip.xtop.nb)[last]
set check1 = "$&check1"
let check2 = v(xip.xtop.ld2)[last]
set check2 = "$&check2"
let check3 = v(vref)[last]
set check3 = "$&check3"
op
let drift = (abs(v(xip.xtop.na) - $check0) + abs(v(xip.xtop.nb) - $check1) + abs(v(xip.xtop.ld2) - $check2) + abs(v(vref) - $check3)) * 1e6
let worst = $op_drift
let worst = (worst + drift + abs(worst - drift)) / 2
set op_drift = "$&worst"

* Ripple of 1 V on vdd, vddd and every pin tied high, as one supply would carry it
alter vdd acmag = 1
alter vddd acmag = 1
alter vp4 acmag = 1
foreach bit 5 4 3 2 1 0
  let high = floor($ortab_code / 2^$bit) - 2 * floor($ortab_code / 2^($bit + 1))
  alter vt$bit acmag = $&high
end
ac dec 20 100 10meg
let gain = vm(vref)
let psrr = -20 * log10(gain)
set wr_singlescale
wrdata psrr_curve.txt psrr
meas ac psrr_100 find psrr at=100
meas ac psrr_1k_db find psrr at=1k
meas ac psrr_10k find psrr at=10k
meas ac psrr_100k_db find psrr at=100k
meas ac psrr_1meg find psrr at=1meg
let psrr_100_db = psrr_100
let psrr_10k_db = psrr_10k
let psrr_1meg_db = psrr_1meg
print psrr_100_db psrr_1k_db psrr_10k_db psrr_100k_db psrr_1meg_db
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
