ORTAB output impedance and the largest DC load
.include harness.inc
.include sar_replay.inc

* Test current into vref, after the IP and its load
iout 0 vref dc 0 ac 0

.control
* Calibrated RUN: impedance at vref, 10 pF included, from 1 A of AC current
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
let above = v(vref) + 1e-3
let below = v(vref) - 1e-3
set vref_above = "$&above"
set vref_below = "$&below"
alter iout acmag = 1
ac dec 10 100 1meg
meas ac zout_100 find vm(vref) at=100
meas ac zout_1k find vm(vref) at=1k
meas ac zout_10k find vm(vref) at=10k
let zout_kohm = zout_100 / 1000
let zout_1k_kohm = zout_1k / 1000
let zout_10k_kohm = zout_10k / 1000
print zout_kohm zout_1k_kohm zout_10k_kohm

* DC current fed into vref, then drawn from it, up to 200 nA: where Vref has moved 1 mV
alter iout acmag = 0
dc iout 0 200n 0.2n
meas dc i_fed when v(vref)=$vref_above
let fed = abs(i_fed) * 1e9
set fed = "$&fed"
dc iout 0 -200n -0.2n
meas dc i_drawn when v(vref)=$vref_below
let i_fed_na = $fed
let i_drawn_na = abs(i_drawn) * 1e9
let i_load_max_na = (i_fed_na + i_drawn_na - abs(i_fed_na - i_drawn_na)) / 2
print i_fed_na i_drawn_na i_load_max_na
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
