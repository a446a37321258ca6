ORTAB trim DAC code sweep, tt 27 C 1.2 V

* Corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
* ibias follows the core's vbn leg (PTAT, 1 uA at tt), vld is the core's
* ld1, gmin its input-pair gm, vgate its vg and vd1 its na, all at the same corner:
* ss -20 C 1.08 V: ibias 0.77u, vld 0.357, gmin 30.4u, vgate 0.533, vd1 0.339
* ff 85 C 1.32 V: ibias 1.31u, vld 0.31, gmin 34.6u, vgate 0.852, vd1 0.210
.param vsup=1.2 ibias=1u vld=0.33 gmin=32.5u vgate=0.690 vd1=0.280
.csparam vsup={vsup} ibias={ibias} vld={vld} gmin={gmin}

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/ortab_trimdac.spice

* Block under test
x1 vdda vssa vg vbn na cal_b ld1 ld2 trim5 trim4 trim3 trim2 trim1 trim0 ortab_trimdac

* Logic boundary: kit buffers on vddd
xb5 trim5 d5 vddd 0 sg13g2_buf_1
xb4 trim4 d4 vddd 0 sg13g2_buf_1
xb3 trim3 d3 vddd 0 sg13g2_buf_1
xb2 trim2 d2 vddd 0 sg13g2_buf_1
xb1 trim1 d1 vddd 0 sg13g2_buf_1
xb0 trim0 d0 vddd 0 sg13g2_buf_1
xbc cal_b dc vddd 0 sg13g2_buf_1
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vdc dc 0 0

* vbn: the core's own bias device
ibn 0 vbn {ibias}
xmnb vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=1

* vg and na of the running core, for the unit's reference
vvg vg 0 {vgate}
vna na 0 {vd1}

* ld1/ld2 held at the first stage's operating point
vh1 h1 0 {vld}
vh2 h2 0 {vld}
vm1 h1 ld1 0
vm2 h2 ld2 0

* Supplies, with the block's own ammeters
vdda vdda 0 {vsup}
vddd vddd 0 {vsup}
vms vssa 0 0

* Differential sink current as a voltage, 1 V per A, for .noise
hn2 n2 0 vm2 1
hn1 n1 0 vm1 1

.control
set noaskquit
setplot const
let vhi = vsup
let codes = vector(64)
let idiff = vector(64)
let iset1 = vector(64)
let iset2 = vector(64)

* Sweep all codes in CAL (cal_b = 0)
let c = 0
while c < 64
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
  op
  let a1 = i(vm1)
  let a2 = i(vm2)
  set s1 = "$&a1"
  set s2 = "$&a2"
  destroy all
  setplot const
  let codes[c] = c
  let iset1[c] = $s1
  let iset2[c] = $s2
  let idiff[c] = $s2 - $s1
  let c = c + 1
end

* Step, linearity and range
let lsb = (idiff[63] - idiff[0])/63
let step = idiff[1,63] - idiff[0,62]
let dnl = step/lsb - 1
let inl = (idiff - idiff[0])/lsb - codes
let dnl_msb = dnl[31]
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let step_min = vecmin(step)
let lsb_mv = lsb/gmin*1e3
let range_lo_mv = idiff[0]/gmin*1e3
let range_hi_mv = idiff[63]/gmin*1e3
let mid_cal_lsb = idiff[32]/lsb
echo "code  isink_ld1[nA]  isink_ld2[nA]  idiff[nA]  (CAL, cal_b=0)"
let k = 0
while k < 64
  let p1 = iset1[k]*1e9
  let p2 = iset2[k]*1e9
  let p3 = idiff[k]*1e9
  echo "$&k $&p1 $&p2 $&p3"
  let k = k + 1
end
let lsb_na = lsb*1e9
let step_min_na = step_min*1e9
print lsb_na step_min_na lsb_mv range_lo_mv range_hi_mv
print dnl_msb dnl_max inl_max mid_cal_lsb

* Half-LSB unit: code 100000 in CAL and in RUN
alter vd5 dc = $&vhi
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
alter vdc dc = 0
op
let a = i(vm2) - i(vm1)
set sc = "$&a"
let ivdd = -i(vdda)
let ivss = i(vms)
set sdd0 = "$&ivdd"
set sss0 = "$&ivss"
destroy all
alter vdc dc = $&vhi
op
let a = i(vm2) - i(vm1)
set sr = "$&a"
let ivdd = -i(vdda)
let ivss = i(vms)
set sdd1 = "$&ivdd"
set sss1 = "$&ivss"
destroy all
setplot const
let half_na = ($sr - $sc)*1e9
let half_lsb = ($sr - $sc)/lsb
let mid_cal_na = $sc*1e9
let mid_run_na = $sr*1e9
let mid_run_lsb = $sr/lsb
print half_na half_lsb mid_cal_na mid_run_na mid_run_lsb

* Block supply: vdd draw and total into vss, CAL and RUN
let idd_cal_na = $sdd0*1e9
let itot_cal_na = $sss0*1e9
let idd_run_na = $sdd1*1e9
let itot_run_na = $sss1*1e9
print idd_cal_na itot_cal_na idd_run_na itot_run_na

* Off-switch leakage: every unit on ld1 and the half unit dumped, so
* all that ld2 sinks is leakage; then ld1 with every unit on ld2.
* The holds are split by 50 mV, beyond the first stage's spread.
let vlo = vld - 0.025
let vhi2 = vld + 0.025
alter vh1 dc = $&vlo
alter vh2 dc = $&vhi2
alter vdc dc = 0
alter vd5 dc = 0
op
let lk = i(vm2)
set sl2 = "$&lk"
destroy all
alter vh1 dc = $&vhi2
alter vh2 dc = $&vlo
alter vd5 dc = $&vhi
alter vd4 dc = $&vhi
alter vd3 dc = $&vhi
alter vd2 dc = $&vhi
alter vd1 dc = $&vhi
alter vd0 dc = $&vhi
op
let lk = i(vm1)
set sl1 = "$&lk"
destroy all
setplot const
let leak_ld2_pa = $sl2*1e12
let leak_ld1_pa = $sl1*1e12
let leak_per_unit = max(abs($sl1), abs($sl2))/(lsb/2)
print leak_ld2_pa leak_ld1_pa leak_per_unit

* Switches across the ld range: code 111111 in RUN, ld at 0.31 and 0.36 V
alter vdc dc = $&vhi
alter vh1 dc = 0.31
alter vh2 dc = 0.31
op
let a = i(vm2)
let dsw = v(ld2) - v(x1.s5)
set sfs0 = "$&a"
set sdsw0 = "$&dsw"
destroy all
alter vh1 dc = 0.36
alter vh2 dc = 0.36
op
let a = i(vm2)
let dsw = v(ld2) - v(x1.s5)
set sfs1 = "$&a"
set sdsw1 = "$&dsw"
destroy all
setplot const
let ifs_031_na = $sfs0*1e9
let ifs_036_na = $sfs1*1e9
let fs_change_lsb = ($sfs1 - $sfs0)/lsb
let vsw5_031_uv = $sdsw0*1e6
let vsw5_036_uv = $sdsw1*1e6
print ifs_031_na ifs_036_na fs_change_lsb vsw5_031_uv vsw5_036_uv

* Capacitance on ld1 and ld2 at 1 MHz, code 100000, RUN
alter vh1 dc = $&vld
alter vh2 dc = $&vld
alter vdc dc = $&vhi
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
alter vh2 acmag = 1
ac lin 1 1meg 1meg
let y = imag(i(vm2))
set sy2 = "$&y"
destroy all
alter vh2 acmag = 0
alter vh1 acmag = 1
ac lin 1 1meg 1meg
let y = i(vm1)
let cld1_ff = imag(y)/(2*pi*1e6)*1e15
let cld2_ff = $sy2/(2*pi*1e6)*1e15
print cld1_ff cld2_ff
destroy all

* Noise of the differential current, 100 Hz to 100 kHz, code 100000, RUN
alter vh1 acmag = 0
alter vdc acmag = 1
noise v(n2,n1) vdc dec 20 100 100k
setplot noise2
let inoise_pa = onoise_total*1e12
let vnoise_in_uv = onoise_total/const.gmin*1e6
print inoise_pa vnoise_in_uv
.endc
.end
