* ORTAB PTAT tap select in place and its on-resistance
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

* tap select alone, after the IP: every tap at vx, vref 1 mV above, code 10000
xpsr vdd 0 vdd 0 0 0 0 vrx
+ vx vx vx vx vx vx vx vx vx vx vx vx vx vx vx vx
+ vx vx vx vx vx vx vx vx vx vx vx vx vx vx vx vx ortab_ptatsel
vx vx 0 dc 0.45
vrt vrx vx dc 1m

* supply, load, logic sources in RUN; code 10000, stepped to 11111 at 5 us with 5 ns edges
vdd vdd 0 dc {vsup}
cload vref 0 10p
rcal 0 cal_a 1k
req 0 eq_a 1k
rsl 0 sl_a 1k
vp4 p4_s 0 dc {vsup}
rp4 p4_s p4_a 1k
vp3 p3_s 0 dc 0 pwl(0 0 5u 0 5.005u {vsup})
rp3 p3_s p3_a 1k
vp2 p2_s 0 dc 0 pwl(0 0 5u 0 5.005u {vsup})
rp2 p2_s p2_a 1k
vp1 p1_s 0 dc 0 pwl(0 0 5u 0 5.005u {vsup})
rp1 p1_s p1_a 1k
vp0 p0_s 0 dc 0 pwl(0 0 5u 0 5.005u {vsup})
rp0 p0_s p0_a 1k

.csparam vsupc={vsup}

* initial guess near the tt solution
.nodeset v(vg)=0.69 v(na)=0.28 v(nb)=0.28 v(inp)=0.28 v(ld1)=0.33 v(ld2)=0.33 v(s2in)=0.33
+ v(vbn)=0.31 v(x1.vcp)=0.43 v(x1.sa)=0.88 v(x1.sb)=0.88 v(x1.tail)=0.65 v(x1.vbp)=0.68
+ v(x1.nd2)=0.22 v(xsu.sn)=1.2 v(dead)=0 v(xsu.pdb)=1.2

.control
set vsv = "$&vsupc"

* on-resistance of the selected path over the tap range
dc vx 0.35 0.55 0.02
let r_path = -1m/i(vrt)
print r_path
destroy all

* each bit alone, both ends and the default code in place: vref against its tap
foreach code 0 1 2 4 8 15 16 31
  let code = $code
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v4 = b4*$vsv
  let v3 = b3*$vsv
  let v2 = b2*$vsv
  let v1 = b1*$vsv
  let v0 = b0*$vsv
  alter vp4 dc=$&v4
  alter vp3 dc=$&v3
  alter vp2 dc=$&v2
  alter vp1 dc=$&v1
  alter vp0 dc=$&v0
  op
  let c = code
  set tap = "t$&c"
  let vref_mv = v(vref)*1e3
  let err_uv = (v(vref) - v($tap))*1e6
  echo "code $&c tap $tap"
  print vref_mv err_uv
  destroy all
end

* code step 10000 to 11111 at 5 us into the 10 pF load
alter vp4 dc=$vsv
alter vp3 dc=0
alter vp2 dc=0
alter vp1 dc=0
alter vp0 dc=0
tran 5n 30u 0 20n
meas tran v16 find v(vref) at=4.9u
meas tran v31 find v(t31) at=29.9u
let vtol = v31 - 100u
meas tran tcross when v(vref)=$&vtol rise=1 from=5u
let t_settle_100uv_us = (tcross - 5u)*1e6
let step_mv = (v31 - v16)*1e3
print step_mv t_settle_100uv_us
.endc
.end
