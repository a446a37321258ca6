* ORTAB slicer in CAL and alone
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
xsl vdd_sl 0 vbn ld2 s2in sl_en cmpo ortab_slicer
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

* slicer alone, after the IP: core vbn, inputs from sources, one kit buffer as load
xslt vdd_slt 0 vbn ld2t s2int slt_en cmpt ortab_slicer
xbslt slt_en slt_a vdd 0 sg13g2_buf_1
xbcmpt cmpt_b cmpt vdd 0 sg13g2_buf_1
vcm s2int 0 dc 0.33
vdf ld2t s2int dc 0 ac 1 pwl(0 0 1 0)
vslte slt_s 0 dc {vsup}
rslt slt_s slt_a 1k

* ammeters on the slicers' supplies
vmsl vdd vdd_sl 0
vmslt vdd vdd_slt 0

* supply, load, logic sources with 5 ns edges (code 10000)
* RUN to 20 us, CAL with the slicer on from 20 us, eq high 20-21 us, RUN again from 40 us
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
set vsv = "$&vsupc"
let vh = $vsv/2
set vhalf = "$&vh"

* operating point in RUN: slicer off in place, the copy on at balance
op
let isl_off_na = i(vmsl)*1e9
print v(s2in) v(vbn) v(cmpo) v(cmp) isl_off_na
set s2run = "$&v(s2in)"

* trip point (offset) over the common mode
foreach cm 0.30 0.33 0.36 0.40 0.45
  alter vcm dc=$cm
  dc vdf -10m 10m 0.02m
  meas dc vtrip when v(cmpt)=$vhalf
  let offset_mv = vtrip*1e3
  echo "common mode $cm V"
  print offset_mv
  destroy all
end

* trip point and input capacitance at the core's own s2in level
alter vcm dc=$s2run
dc vdf -10m 10m 0.02m
meas dc vtrip when v(cmpt)=$vhalf
set vtrip = "$&vtrip"
let offset_mv = vtrip*1e3
print offset_mv
alter vdf dc=$vtrip
op
let islt_balance_ua = i(vmslt)*1e6
print islt_balance_ua v(xslt.ts) v(xslt.o1)
ac lin 1 100k 100k
let cin_ff = abs(imag(i(vdf)))/(2*pi*100k)*1e15
print cin_ff
destroy all

* supply current with the decision made either way, 10 mV from the trip point
let vp = $vtrip + 10m
let vn = $vtrip - 10m
alter vdf dc=$&vp
op
let islt_high_ua = i(vmslt)*1e6
print v(cmpt) islt_high_ua
alter vdf dc=$&vn
op
let islt_low_ua = i(vmslt)*1e6
print v(cmpt) islt_low_ua
destroy all

* decision time: input steps across the trip point by +-1 mV and +-10 mV at 2 us and 6 us
foreach od 1m 10m
  let vlo = $vtrip - $od
  let vhi = $vtrip + $od
  alter @vdf[pwl] = [ 0 $&vlo 2u $&vlo 2.005u $&vhi 6u $&vhi 6.005u $&vlo ]
  tran 1n 10u 0 5n
  meas tran trise when v(cmpt)=$vhalf rise=1 from=2u
  meas tran tfall when v(cmpt)=$vhalf fall=1 from=6u
  let t_rise_ns = (trise - 2u)*1e9
  let t_fall_ns = (tfall - 6u)*1e9
  echo "overdrive $od V"
  print t_rise_ns t_fall_ns
  destroy all
end

* in place: CAL with one equaliser pulse, sample 3 us after eq falls
alter @vdf[pwl] = [ 0 0 1 0 ]
tran 5n 50u 0 20n
let dls = v(ld2) - v(s2in)
meas tran cmp_sample find v(cmp) at=24u
meas tran cmp_cal find v(cmp) at=39.9u
meas tran cmp_run find v(cmp) at=49.9u
meas tran d_sample find dls at=24u
meas tran d_cal find dls at=39.9u
meas tran isl_on find i(vmsl) at=39.9u
let ld2_s2in_sample_mv = d_sample*1e3
let ld2_s2in_cal_mv = d_cal*1e3
let isl_on_ua = isl_on*1e6
print ld2_s2in_sample_mv cmp_sample ld2_s2in_cal_mv cmp_cal cmp_run isl_on_ua
.endc
.end
