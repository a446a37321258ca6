ORTAB output noise after calibration
.include harness.inc
.include sar_replay.inc

.control
* Calibrated RUN, 100 Hz to 100 kHz at vref with its 10 pF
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
alter vdd acmag = 1
noise v(vref) vdd dec 20 100 100k 1
let vn_out_uv = onoise_total * 1e6
set totals = $curplot
setplot previous
set wr_singlescale
wrdata noise_spectrum.txt onoise_spectrum
setplot $totals
print vn_out_uv
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
