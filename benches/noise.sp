ORTAB output noise after calibration
.include harness.inc
.include sar_replay.inc

.control
* Calibrated RUN, 100 Hz to 100 kHz at vref with its 10 pF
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

* Check the small-signal point: an AC or noise analysis finds its operating point afresh, which must
* be the continuation's end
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
