* ORTAB calibration switches in place and their on-resistance
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/ortab_core.spice
.include ../../cells/ortab_calsw.spice
.include ../../cells/ortab_keeper.spice
.include ../../cells/ortab_startup.spice
.include ../../cells/ortab_slicer.spice
.include ../../cells/ortab_ptatsel.spice
.param vsup=1.2
.temp 27

* analog blocks
x1 vdd 0 vg s2in inp na nb ld1 ld2 vbn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_core
xsw vdd 0 cal cal_b eq eq_b na nb inp ld1 ld2 s2in kout ortab_calsw
xkp vdd 0 vg na nb kout cal cal_b ortab_keeper
xsu vdd 0 vg dead ortab_startup
xsl vdd 0 vbn ld2 s2in sl_en cmpo ortab_slicer
xps vdd 0 p4 p3 p2 p1 p0 vref
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_ptatsel

* logic boundary, kit cells on vdd
xbcal cal cal_a vdd 0 sg13g2_buf_1
xical cal_b cal_a vdd 0 sg13g2_inv_1
xbeq eq eq_a vdd 0 sg13g2_buf_1
xieq eq_b eq_a vdd 0 sg13g2_inv_1
xbsl sl_en sl_a vdd 0 sg13g2_buf_1
xbcmp cmp cmpo vdd 0 sg13g2_buf_1
xbp4 p4 p4_a vdd 0 sg13g2_buf_1
xbp3 p3 p3_a vdd 0 sg13g2_buf_1
xbp2 p2 p2_a vdd 0 sg13g2_buf_1
xbp1 p1 p1_a vdd 0 sg13g2_buf_1
xbp0 p0 p0_a vdd 0 sg13g2_buf_1

* switches alone for the on-resistance, after the IP: one copy per gate state, every
* terminal at vx, one side of each closed switch 1 mV higher
xron1 vdd 0 0 vdd 0 vdd vx vx inp1 vx vx s2in1 vx ortab_calsw
xron2 vdd 0 vdd 0 0 vdd vx vx inp2 vx vx s2in2 vx ortab_calsw
xron3 vdd 0 vdd 0 vdd 0 vx vx vx vx ld2e vx vx ortab_calsw
vx vx 0 dc 0.3
vinb inp1 vx dc 1m
vrun s2in1 vx dc 1m
vina inp2 vx dc 1m
vcal s2in2 vx dc 1m
veq ld2e vx dc 1m

* supply, load, logic sources with 5 ns edges (code 10000)
* RUN to 20 us, CAL from 20 us with eq high 20-21 us, RUN again from 40 us
vdd vdd 0 dc {vsup}
cload vref 0 10p
vcals cal_s 0 dc 0 pwl(0 0 20u 0 20.005u {vsup} 40u {vsup} 40.005u 0)
rcal cal_s cal_a 1k
veqs eq_s 0 dc 0 pwl(0 0 20u 0 20.005u {vsup} 21u {vsup} 21.005u 0)
req eq_s eq_a 1k
vsl sl_s 0 dc 0 pwl(0 0 20u 0 20.005u {vsup} 40u {vsup} 40.005u 0)
rsl sl_s sl_a 1k
rp4 vdd p4_a 1k
rp3 0 p3_a 1k
rp2 0 p2_a 1k
rp1 0 p1_a 1k
rp0 0 p0_a 1k

.csparam vsupc={vsup}

* initial guess near the tt solution
.nodeset v(vg)=0.69 v(na)=0.28 v(nb)=0.28 v(inp)=0.28 v(ld1)=0.33 v(ld2)=0.33 v(s2in)=0.33
+ v(vbn)=0.31 v(x1.vcp)=0.43 v(x1.sa)=0.88 v(x1.sb)=0.88 v(x1.tail)=0.65 v(x1.vbp)=0.68
+ v(x1.nd2)=0.22 v(xsu.sn)=1.2 v(dead)=0 v(xsu.pdb)=1.2

.control
* operating point in RUN
op
print v(vg) v(na) v(nb) v(inp) v(ld1) v(ld2) v(s2in) v(kout) v(vref)
let vin_nb_mv = (v(inp) - v(nb))*1e3
let vld2_s2in_mv = (v(ld2) - v(s2in))*1e3
let i_s2in_kout_pa = @n.xsw.xmcal.nsg13_lv_nmos[ids]*1e12
print vin_nb_mv vld2_s2in_mv i_s2in_kout_pa

* on-resistance over the node range
dc vx 0.1 0.45 0.05
let r_inp_nb = -1m/i(vinb)
let r_inp_na = -1m/i(vina)
let r_ld2_s2in = -1m/i(vrun)
let r_kout_s2in = -1m/i(vcal)
let r_ld1_ld2 = -1m/i(veq)
print r_inp_nb r_inp_na r_ld2_s2in
print r_kout_s2in r_ld1_ld2

* mode changes: RUN, CAL with one equaliser pulse, RUN
tran 5n 80u 0 20n
let vg_run = v(vg)
meas tran vg0 find v(vg) at=19.9u
meas tran vref0 find v(vref) at=19.9u
meas tran vgmin_cal min v(vg) from=20u to=40u
meas tran vgmax_cal max v(vg) from=20u to=40u
meas tran vg_cal find v(vg) at=39.9u
meas tran vgmin_run min v(vg) from=40u to=80u
meas tran vgmax_run max v(vg) from=40u to=80u
meas tran vg_end find v(vg) at=80u
meas tran vref_cal find v(vref) at=39.9u
meas tran vref_end find v(vref) at=80u
meas tran s2_cal find v(s2in) at=39.9u
meas tran s2min_cal min v(s2in) from=20u to=21u
meas tran s2max_cal max v(s2in) from=20u to=21u
meas tran ld2_settled find v(ld2) at=39.9u
meas tran ld2max_eq max v(ld2) from=21u to=22u
meas tran ld2min_eq min v(ld2) from=21u to=22u
meas tran ld2_sample find v(ld2) at=24u
meas tran inp0 find v(inp) at=19.9u
meas tran inp_min min v(inp) from=19.9u to=20.2u
meas tran inp_max max v(inp) from=19.9u to=20.2u
meas tran inp_min2 min v(inp) from=39.9u to=40.2u
meas tran inp_max2 max v(inp) from=39.9u to=40.2u
let dvg_cal_mv = (vg_cal - vg0)*1e3
let dvg_end_mv = (vg_end - vg0)*1e3
let dvref_end_uv = (vref_end - vref0)*1e6
let s2in_cal_edge_mv = (s2max_cal - s2_cal)*1e3
let s2in_cal_edge_neg_mv = (s2min_cal - s2_cal)*1e3
let ld2_eq_kick_mv = (ld2max_eq - ld2_settled)*1e3
let ld2_eq_kick_neg_mv = (ld2min_eq - ld2_settled)*1e3
let ld2_at_sample_mv = (ld2_sample - ld2_settled)*1e3
let vg_cal_edge_mv = (vgmax_cal - vg0)*1e3
let vg_cal_edge_neg_mv = (vgmin_cal - vg0)*1e3
let vg_run_edge_mv = (vgmax_run - vg0)*1e3
let vg_run_edge_neg_mv = (vgmin_run - vg0)*1e3
print dvg_cal_mv dvg_end_mv dvref_end_uv
print vg_cal_edge_mv vg_cal_edge_neg_mv vg_run_edge_mv vg_run_edge_neg_mv
let inp_cal_edge_mv = (inp_max - inp0)*1e3
let inp_cal_edge_neg_mv = (inp_min - inp0)*1e3
let inp_run_edge_mv = (inp_max2 - inp0)*1e3
let inp_run_edge_neg_mv = (inp_min2 - inp0)*1e3
print inp_cal_edge_mv inp_cal_edge_neg_mv inp_run_edge_mv inp_run_edge_neg_mv
print s2in_cal_edge_mv s2in_cal_edge_neg_mv ld2_eq_kick_mv ld2_eq_kick_neg_mv ld2_at_sample_mv
.endc
.end
