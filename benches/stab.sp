ORTAB loop stability: Tian probes in the reference loop and in the keeper loop
* The probes must sit between two blocks inside the analog top, so this deck wires the leaf blocks as
* cells/ortab.spice does, with the boundary kit cells of cells/ortab_ip.spice, and breaks the loops at
* the ld2-s2in switch (RUN) and at the keeper-s2in switch (CAL). It draws no mismatch sample.
.include ../cells/ortab_core.spice
.include ../cells/ortab_trimdac.spice
.include ../cells/ortab_keeper.spice
.include ../cells/ortab_startup.spice
.include ../cells/ortab_calsw.spice
.include ../cells/ortab_slicer.spice
.include ../cells/ortab_ptatsel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddd=1.2

* Analog top
xcore vdd 0 vg s2in inp na nb ld1 ld2 vbn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_core
xdac vdd 0 vg vbn na cal_b ld1 ld2 trim5 trim4 trim3 trim2 trim1 trim0 ortab_trimdac
xkeep vdd 0 vg na nb kout cal cal_b ortab_keeper
xsw vdd 0 cal cal_b eq eq_b na nb inp ld1 ld2_sw s2in kout_sw ortab_calsw
xslice vdd 0 vbn ld2 s2in sl_en cmpo ortab_slicer
xstart vdd 0 vg dead ortab_startup
xsel vdd 0 p4 p3 p2 p1 p0 vref
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_ptatsel
xwcal cal 0 cparasitic c=30f
xwcalb cal_b 0 cparasitic c=30f
xweq eq 0 cparasitic c=20f
xweqb eq_b 0 cparasitic c=20f
xwvref vref 0 cparasitic c=50f

* Probes: first-stage output into the RUN switch, keeper output into the CAL switch
vprun ld2 ld2_sw dc 0 ac 0
iprun 0 ld2 dc 0 ac 0
vpcal kout kout_sw dc 0 ac 0
ipcal 0 kout dc 0 ac 0

* Boundary kit cells
xbcmp lcmp cmpo vddd 0 sg13g2_buf_1
xbdead ldead dead vddd 0 sg13g2_buf_1
xbcal cal lcal vddd 0 sg13g2_buf_1
xical cal_b cal vddd 0 sg13g2_inv_1
xbeq eq leq vddd 0 sg13g2_buf_1
xieq eq_b eq vddd 0 sg13g2_inv_1
xbsl sl_en lsl_en vddd 0 sg13g2_buf_1
xbt5 trim5 lt5 vddd 0 sg13g2_buf_1
xbt4 trim4 lt4 vddd 0 sg13g2_buf_1
xbt3 trim3 lt3 vddd 0 sg13g2_buf_1
xbt2 trim2 lt2 vddd 0 sg13g2_buf_1
xbt1 trim1 lt1 vddd 0 sg13g2_buf_1
xbt0 trim0 lt0 vddd 0 sg13g2_buf_1

* Supplies, load and held inputs: RUN, code 100000, PTAT code 10000
vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
cload vref 0 10p
vp4 p4 0 dc {vdd}
vp3 p3 0 dc 0
vp2 p2 0 dc 0
vp1 p1 0 dc 0
vp0 p0 0 dc 0
vcal lcal 0 dc 0
veq leq 0 dc 0
vsl lsl_en 0 dc 0
vt5 lt5 0 dc {vddd}
vt4 lt4 0 dc 0
vt3 lt3 0 dc 0
vt2 lt2 0 dc 0
vt1 lt1 0 dc 0
vt0 lt0 0 dc 0

* Each operating point is reached by a temperature sweep from 27 C, as the DC benches reach theirs
* (benches/sar_replay.inc), and op then starts from the sweep's end. At ss_cold a fresh op from zero
* or from a node set near the running state loses source stepping, and its fallback fails.
.control
set op_drift = 0
optran 1 0 1 100n 200u 0
set wr_singlescale
let span = $temp - 27
let sweep_end = $temp + 0.001 * (span eq 0)
let sweep_step = (sweep_end - 27) / (10 - 9 * (span eq 0))
let sweep_stop = sweep_end + sweep_step / 2
set sweep_step = "$&sweep_step"
set sweep_stop = "$&sweep_stop"

* Reference loop with the 10 pF
dc temp 27 $sweep_stop $sweep_step
op
* Check the point: repeat it with twice the transient fallback; a point found by iteration
* or source stepping repeats exactly, a fallback only if it had settled
let check0 = v(na)
set check0 = "$&check0"
let check1 = v(nb)
set check1 = "$&check1"
let check2 = v(ld2)
set check2 = "$&check2"
let check3 = v(vref)
set check3 = "$&check3"
optran 1 0 1 100n 400u 0
op
let drift = (abs(v(na) - $check0) + abs(v(nb) - $check1) + abs(v(ld2) - $check2) + abs(v(vref) - $check3)) * 1e6
let worst = $op_drift
let worst = (worst + drift + abs(worst - drift)) / 2
set op_drift = "$&worst"
optran 1 0 1 100n 200u 0
alter vprun acmag = 1
alter iprun acmag = 0
ac dec 20 10 1g
set run1 = "$curplot"
alter vprun acmag = 0
alter iprun acmag = 1
ac dec 20 10 1g
set run2 = "$curplot"
wrdata stab_run.txt {$run1}.v(ld2) {$run1}.i(vprun) {$run2}.v(ld2) {$run2}.i(vprun)

* Reference loop without the 10 pF
alter cload 1f
alter vprun acmag = 1
alter iprun acmag = 0
ac dec 20 10 1g
set run3 = "$curplot"
alter vprun acmag = 0
alter iprun acmag = 1
ac dec 20 10 1g
set run4 = "$curplot"
wrdata stab_run_noload.txt {$run3}.v(ld2) {$run3}.i(vprun) {$run4}.v(ld2) {$run4}.i(vprun)
alter cload 10p
alter iprun acmag = 0

* Keeper loop in CAL
let high = op1.v(vddd)
alter vcal dc = $&high
alter vsl dc = $&high
* In CAL the transient fallback steps at 20 ns: at 100 ns it stopped on "timestep too small" at
* ss_cold on the drawn core, where source stepping fails, and 50 us of it settle (op_drift_uv)
optran 1 0 1 20n 50u 0
dc temp 27 $sweep_stop $sweep_step
op
* Check the point: repeat it with twice the transient fallback; a point found by iteration
* or source stepping repeats exactly, a fallback only if it had settled
let check0 = v(na)
set check0 = "$&check0"
let check1 = v(nb)
set check1 = "$&check1"
let check2 = v(ld2)
set check2 = "$&check2"
let check3 = v(vref)
set check3 = "$&check3"
optran 1 0 1 20n 100u 0
op
let drift = (abs(v(na) - $check0) + abs(v(nb) - $check1) + abs(v(ld2) - $check2) + abs(v(vref) - $check3)) * 1e6
let worst = $op_drift
let worst = (worst + drift + abs(worst - drift)) / 2
set op_drift = "$&worst"
optran 1 0 1 20n 50u 0
alter vpcal acmag = 1
alter ipcal acmag = 0
ac dec 20 10 1g
set run5 = "$curplot"
alter vpcal acmag = 0
alter ipcal acmag = 1
ac dec 20 10 1g
set run6 = "$curplot"
wrdata stab_cal.txt {$run5}.v(kout) {$run5}.i(vpcal) {$run6}.v(kout) {$run6}.i(vpcal)
let op_drift_uv = $op_drift
print op_drift_uv
.endc
.end
