* ORTAB analog top
.subckt ortab vdd vss vref ptat4 ptat3 ptat2 ptat1 ptat0 cal cal_b eq eq_b sl_en
+ trim5 trim4 trim3 trim2 trim1 trim0 cmpo dead

* Core: DTMOSTs, R1/R2, sources, op-amp
xcore vdd vss vg s2in inp na nb ld1 ld2 vbn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_core

* Offset trim into the first-stage loads
xdac vdd vss vg vbn na cal_b ld1 ld2 trim5 trim4 trim3 trim2 trim1 trim0 ortab_trimdac

* Calibration: keeper, switches, slicer
xkeep vdd vss vg na nb kout cal cal_b ortab_keeper
xsw vdd vss cal cal_b eq eq_b na nb inp ld1 ld2 s2in kout ortab_calsw
xslice vdd vss vbn ld2 s2in sl_en cmpo ortab_slicer

* Start-up
xstart vdd vss vg dead ortab_startup

* PTAT tap select
xsel vdd vss ptat4 ptat3 ptat2 ptat1 ptat0 vref
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_ptatsel

* Wire loads, estimated: logic nets run from the boundary across the block
xwcal cal vss cparasitic c=30f
xwcalb cal_b vss cparasitic c=30f
xweq eq vss cparasitic c=20f
xweqb eq_b vss cparasitic c=20f
xwvref vref vss cparasitic c=50f
.ends ortab
