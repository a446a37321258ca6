* ORTAB start-up from the zero-current state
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
xsu vdd_su 0 vg_su dead ortab_startup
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

* supply ramp, load, logic held in RUN (code 10000)
vdd vdd 0 dc {vsup} pwl(0 0 1u {vsup})
cload vref 0 10p
rcal 0 cal_a 1k
req 0 eq_a 1k
rsl 0 sl_a 1k
rp4 vdd p4_a 1k
rp3 0 p3_a 1k
rp2 0 p2_a 1k
rp1 0 p1_a 1k
rp0 0 p0_a 1k

* bench-only holder: keeps vg at vdd, the zero-current state, up to the end of the ramp
xhold vg hg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
vhg hg 0 dc {vsup} pwl(0 0 1u {vsup})

* ammeters on the start-up's supply and vg pins
vmsu vdd vdd_su 0
vmvg vg vg_su 0

* gear, and a tight reltol for the ramps (set below): otherwise some stop with "timestep
* too small" at na. The operating point keeps the default reltol, which converges.
.options method=gear

.csparam vsupc={vsup}

* initial guess for the operating point
.nodeset v(vg)=0.69 v(na)=0.28 v(nb)=0.28 v(inp)=0.28 v(ld1)=0.33 v(ld2)=0.33 v(s2in)=0.33
+ v(vbn)=0.31 v(x1.vcp)=0.43 v(x1.sa)=0.88 v(x1.sb)=0.88 v(x1.tail)=0.65 v(x1.vbp)=0.68
+ v(x1.nd2)=0.22 v(xsu.sn)=1.2 v(dead)=0 v(xsu.pdb)=1.2

.control
set vsv = "$&vsupc"

* measure the static current and the leakage into vg in DC, supply up
op
let isu_na = i(vmsu)*1e9
let ivg_pin_pa = i(vmvg)*1e12
let ipd_pa = @n.xsu.xmpd.nsg13_lv_pmos[ids]*1e12
print v(vg) v(vref) v(xsu.sn) v(xsu.pdb) isu_na ivg_pin_pa ipd_pa
set vrefdc = "$&v(vref)"

* ramp the supply, free and with vg held at vdd to the ramp's end
option reltol=1e-4
foreach tr 1e-6 1e-3
  foreach hold 0 1
    alter @vdd[pwl] = [ 0 0 $tr $vsv ]
    if $hold = 1
      let trel = $tr + 5e-9
      alter @vhg[pwl] = [ 0 0 $tr 0 $&trel $vsv ]
    else
      alter @vhg[pwl] = [ 0 0 $tr $vsv ]
    end
    let tstop = $tr + 80e-6
    let tmax = 50e-9
    if $tr > 1e-5
      let tmax = 500e-9
    end
    save all @n.x1.xma.nsg13_lv_pmos[ids]
    tran 10n $&tstop 0 $&tmax

    * settling of vref into 1% of its DC value, from the end of the ramp
    let n = length(v(vref)) - 1
    let vfin = v(vref)[n]
    let dev = abs(v(vref) - $vrefdc)/$vrefdc
    meas tran tset when dev=0.01 cross=LAST
    let t_settle_us = (tset - $tr)*1e6
    let vhalf = $vsv/2
    let t_release = 0
    meas tran t_release when v(xsu.pdb)=$&vhalf cross=LAST
    meas tran vg_ramp_end find v(vg) at=$tr
    meas tran ibranch_ramp_end find @n.x1.xma.nsg13_lv_pmos[ids] at=$tr
    let t_release_us = (t_release - $tr)*1e6
    let ibranch_ua = @n.x1.xma.nsg13_lv_pmos[ids][n]*1e6
    let isu_na = i(vmsu)[n]*1e9
    let idd_ua = -i(vdd)[n]*1e6
    echo "ramp $tr s, vg held at vdd to the end of the ramp: $hold"
    print vfin v(t16)[n] v(vg)[n] ibranch_ua t_settle_us t_release_us vg_ramp_end ibranch_ramp_end isu_na idd_ua
    destroy all
  end
end
.endc
.end
