Operating point that source stepping loses at a fold, checked by repeating it
* A node like that of op_fallback.sp, its hump a bounded one, with 1n on it. Its operating point
* comes from the transient fallback; the deck repeats it with a fallback twice as long and
* prints the change, as the project's DC benches do.
.option gminsteps=0
is 0 n dc 15m
c1 n 0 1n
b1 n 0 i = 10m * exp(-((v(n) - 0.1) / 0.05)^2) + 20m * (1 + tanh((v(n) - 0.8) / 50m))

.control
set op_drift = 0
optran 1 0 1 100n 200u 0
op
let check0 = v(n)
set check0 = "$&check0"
optran 1 0 1 100n 400u 0
op
let drift = abs(v(n) - $check0) * 1e6
let worst = $op_drift
let worst = (worst + drift + abs(worst - drift)) / 2
set op_drift = "$&worst"
let op_drift_uv = $op_drift
print v(n) op_drift_uv
.endc
.end
