ORTAB core loop alone: Tian probe between ld2 and s2in
* Only ortab_core: ld2 drives s2in and inp sits on nb, as the RUN switches would join them,
* and the 10 pF hangs on the default tap t16. The loop is broken at the ld2-s2in join.

.param vdd=1.2

xcore vdd 0 vg s2in nb na nb ld1 ld2 vbn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_core

vdd vdd 0 dc {vdd}
cload t16 0 10p

* Probe: first-stage output into the second-stage input
vprobe ld2 s2in dc 0 ac 0
iprobe 0 ld2 dc 0 ac 0

* Start Newton near the running state; from all zeros it finds the zero-current one
.nodeset v(vg)={vdd - 0.51} v(na)=0.27 v(nb)=0.27 v(ld1)=0.33 v(ld2)=0.33 v(s2in)=0.33

.control
set wr_singlescale
optran 1 0 1 100n 200u 0
op
* Check the point: repeat it with twice the transient fallback; a point found by iteration
* or source stepping repeats exactly, a fallback only if it had settled
let check0 = v(na)
set check0 = "$&check0"
let check1 = v(nb)
set check1 = "$&check1"
let check2 = v(ld2)
set check2 = "$&check2"
let check3 = v(t16)
set check3 = "$&check3"
optran 1 0 1 100n 400u 0
op
let op_drift_uv = (abs(v(na) - $check0) + abs(v(nb) - $check1) + abs(v(ld2) - $check2) + abs(v(t16) - $check3)) * 1e6
print op_drift_uv
optran 1 0 1 100n 200u 0
let vg_v = v(vg)
let supply_ua = -i(vdd) * 1e6
let split_mv = (v(nb) - v(na)) * 1000
let ld_mv = (v(ld2) - v(ld1)) * 1000
print split_mv ld_mv v(ld1) v(t31)
print vg_v supply_ua
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
set run1 = "$curplot"
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
set run2 = "$curplot"
wrdata stab_core.txt {$run1}.v(ld2) {$run1}.i(vprobe) {$run2}.v(ld2) {$run2}.i(vprobe)
.endc
.end
