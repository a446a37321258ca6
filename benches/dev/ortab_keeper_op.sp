* ORTAB keeper holds the core in CAL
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

* supply, load, logic sources (code 10000)
vdd vdd 0 {vsup}
cload vref 0 10p
vcal cal_s 0 dc 0
rcal cal_s cal_a 1k
veq eq_s 0 dc 0
req eq_s eq_a 1k
vsl sl_s 0 dc 0
rsl sl_s sl_a 1k
vp4 p4_s 0 dc {vsup}
rp4 p4_s p4_a 1k
vp3 p3_s 0 dc 0
rp3 p3_s p3_a 1k
vp2 p2_s 0 dc 0
rp2 p2_s p2_a 1k
vp1 p1_s 0 dc 0
rp1 p1_s p1_a 1k
vp0 p0_s 0 dc 0
rp0 p0_s p0_a 1k

* initial guess near the tt solution; KLU fails this operating point, the default solver passes
.nodeset v(vg)=0.69 v(na)=0.28 v(nb)=0.28 v(inp)=0.28 v(ld1)=0.33 v(ld2)=0.33 v(s2in)=0.33
+ v(vbn)=0.31 v(x1.vcp)=0.43 v(x1.sa)=0.88 v(x1.sb)=0.88 v(x1.tail)=0.65 v(x1.vbp)=0.68
+ v(x1.nd2)=0.22 v(xsu.sn)=1.2 v(dead)=0 v(xsu.pdb)=1.2

.control
* RUN
op
let vhi = v(vdd)
let irun = @n.x1.xma.nsg13_lv_pmos[ids]
set vhi = "$&vhi"
set irun = "$&irun"
set vgrun = "$&v(vg)"
set vrefrun = "$&v(vref)"
set s2run = "$&v(s2in)"
print v(vg) v(na) v(nb) v(ld1) v(ld2) v(s2in) v(kout) v(inp) v(vref) irun

* CAL: keeper drives s2in, inputs shorted at na, slicer on
alter vcal dc=$vhi
alter vsl dc=$vhi
op
let ical = @n.x1.xma.nsg13_lv_pmos[ids]
print v(vg) v(na) v(nb) v(ld1) v(ld2) v(s2in) v(kout) v(inp) v(vref) ical
let dvg_mv = (v(vg) - $vgrun)*1e3
let di_pct = (ical/$irun - 1)*100
let dvref_mv = (v(vref) - $vrefrun)*1e3
let ds2in_mv = (v(s2in) - $s2run)*1e3
let dnanb_mv = (v(na) - v(nb))*1e3
let ikeeper = @n.xkp.xmt.nsg13_lv_pmos[ids]
print dvg_mv di_pct dvref_mv ds2in_mv dnanb_mv ikeeper v(cmp)
print @n.xsw.xmcal.nsg13_lv_nmos[ids]
.endc
.end
