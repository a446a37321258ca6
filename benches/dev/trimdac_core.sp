ORTAB trim DAC in the core, offset per code, tt 27 C 1.2 V

* Corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.csparam vsup={vsup}

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/ortab_core.spice
.include ../../cells/ortab_trimdac.spice

* Core in RUN: inp tied to nb and s2in to ld2 directly, DAC on ld1/ld2
x1 vdd 0 vg ld2 nb na nb ld1 ld2 vbn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_core
x2 vdd 0 vg vbn na cal_b ld1 ld2 trim5 trim4 trim3 trim2 trim1 trim0 ortab_trimdac

* Logic boundary: kit buffers on vddd
xb5 trim5 d5 vdd 0 sg13g2_buf_1
xb4 trim4 d4 vdd 0 sg13g2_buf_1
xb3 trim3 d3 vdd 0 sg13g2_buf_1
xb2 trim2 d2 vdd 0 sg13g2_buf_1
xb1 trim1 d1 vdd 0 sg13g2_buf_1
xb0 trim0 d0 vdd 0 sg13g2_buf_1
xbc cal_b dc vdd 0 sg13g2_buf_1
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vdc dc 0 {vsup}

vdd vdd 0 {vsup}
.nodeset v(vg)=0.69

.control
set noaskquit
setplot const
let vhi = vsup

* Codes and cal_b levels to visit
let clist = vector(7)
let mlist = vector(7)
let clist[0] = 0
let clist[1] = 31
let clist[2] = 32
let clist[3] = 33
let clist[4] = 63
let clist[5] = 31
let clist[6] = 32
let mlist[0] = 1
let mlist[1] = 1
let mlist[2] = 1
let mlist[3] = 1
let mlist[4] = 1
let mlist[5] = 0
let mlist[6] = 0
let vos = vector(7)

* Solve each code; input offset is v(nb) - v(na)
let j = 0
while j < 7
  let c = clist[j]
  let mb = mlist[j]
  let vc = vhi*mb
  let v5 = vhi*(floor(c/32) - 2*floor(c/64))
  let v4 = vhi*(floor(c/16) - 2*floor(c/32))
  let v3 = vhi*(floor(c/8) - 2*floor(c/16))
  let v2 = vhi*(floor(c/4) - 2*floor(c/8))
  let v1 = vhi*(floor(c/2) - 2*floor(c/4))
  let v0 = vhi*(c - 2*floor(c/2))
  alter vd5 dc = $&v5
  alter vd4 dc = $&v4
  alter vd3 dc = $&v3
  alter vd2 dc = $&v2
  alter vd1 dc = $&v1
  alter vd0 dc = $&v0
  alter vdc dc = $&vc
  op
  let o = (v(nb) - v(na))*1e6
  let gmv = @n.x1.xm1.nsg13_lv_pmos[gm]*1e6
  let vgv = v(vg)
  let ib = @n.x1.xmnb.nsg13_lv_nmos[ids]*1e9
  echo "code $&c cal_b $&mb vos_uv $&o gm_us $&gmv vg $&vgv ivbn_na $&ib"
  set so = "$&o"
  destroy all
  setplot const
  let vos[j] = $so
  let j = j + 1
end

* Step per code, MSB step, half unit, range in RUN
let step_uv = (vos[3] - vos[1])/2
let step_msb_uv = vos[2] - vos[1]
let step_msb_cal_uv = vos[6] - vos[5]
let half_uv = vos[1] - vos[5]
let vos_run_011111_uv = vos[1]
let range_lo_uv = vos[0]
let range_hi_uv = vos[4]
print step_uv step_msb_uv step_msb_cal_uv half_uv vos_run_011111_uv range_lo_uv range_hi_uv
.endc
.end
