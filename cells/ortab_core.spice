* ORTAB core
.include ortab_rchain.spice

.subckt ortab_core vdd vss vg s2in inp na nb ld1 ld2 vbn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* DTMOST array, gate = drain = n-well at vss
* unit 8 x 10u/1u: long L keeps the ideality flat, 80 um2 keeps sigma(Vt) near 0.25 mV
xd1 vss vss na vss sg13_lv_pmos w=80u l=1u ng=8
* D2: N = 8 units, repeated so that each draws its own mismatch
xd2a vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=8
xd2b vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=8
xd2c vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=8
xd2d vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=8
xd2e vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=8
xd2f vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=8
xd2g vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=8
xd2h vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=8

* R1 and R2 with the 32 PTAT taps
xr na nb nd2 vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_rchain

* Branch sources, 5 uA at 27 C
* 36u/6u: W/L 6 keeps Vdsat near 0.2 V at 6.6 uA (ss, 85 C, low R), which leaves room for
* 0.1 V over Vdsat on both source and cascode at 1.08 V; 216 um2 hold sigma(dI/I) and flicker noise
xma sa vg vdd vdd sg13_lv_pmos w=36u l=6u ng=4
xmb sb vg vdd vdd sg13_lv_pmos w=36u l=6u ng=4
* cascodes: short L and wide, in weak inversion; Vdsat is near 4 VT at every size, so width
* past 64u buys nothing
xmac t31 vcp sa vdd sg13_lv_pmos w=64u l=0.5u ng=8
xmbc nb vcp sb vdd sg13_lv_pmos w=64u l=0.5u ng=8

* Bias legs, about 1 uA each
* vbn: PMOS copy of the sources at 1/5 width into an NMOS diode
xmpn vbn vg vdd vdd sg13_lv_pmos w=7.2u l=6u ng=1
xmnb vbn vbn vss vss sg13_lv_nmos w=2u l=4u ng=1
* vcp: vdd less a wide PMOS diode and a resistor drop, on the vbn copy alone
* The cascode gate must follow vdd, so the leg current comes from vbn and not from a device whose
* gate sits at vdd: a sink with its gates at vdd moved vdd - vcp by 0.19 V/V at ff_hot and, through
* the sources' Vds, Vref by 2 mV/V. rhigh (tc1 -2300 ppm/C) against the PTAT current keeps the drop
* at 0.13 to 0.14 V at the three corners, where a PTAT current through rppd grows it with
* temperature. 80 squares, about 109 kOhm
xmncp vcp vbn vss vss sg13_lv_nmos w=2u l=4u ng=1
xrcp vdd rcp vss rhigh w=0.5u l=40u b=0
xmcp vcp vcp rcp vdd sg13_lv_pmos w=7.5u l=10u ng=1

* First stage, PMOS input pair in its own n-well
* tail 4 uA: 0.8 of a source, uncascoded for headroom at 1.08 V; 4 rather than 3 uA lowers the
* pair's white noise and Vref's noise at ff_hot from 80.2 to 77.7 uVrms
xmt tail vg vdd vdd sg13_lv_pmos w=28.8u l=6u ng=4
* 60u/6u (360 um2) in weak inversion: gm/I high; the area holds their flicker noise and
* sigma(Vt) near 0.12 mV per device; W/L as before, so gm and the trim step do not move
xm1 ld1 na tail tail sg13_lv_pmos w=60u l=6u ng=6
xm2 ld2 inp tail tail sg13_lv_pmos w=60u l=6u ng=6
* loads 5.3u/10u at 2 uA: the density of the 4u/10u loads at 1.5 uA before, so ld1, s2in and the
* keeper's kout keep their levels; Vov near 0.17 V keeps gm_load/gm_in near 0.35
xm3 ld1 ld1 vss vss sg13_lv_nmos w=5.3u l=10u ng=1
xm4 ld2 ld1 vss vss sg13_lv_nmos w=5.3u l=10u ng=1

* Second stage: its output is vg
* The load is a PMOS diode, a copy of the sources, so vg sits one Vsg below vdd and follows it at
* every frequency, and the sources' current holds when vdd moves. With a current-source load and
* a Miller capacitor, vg was tied to vss above the loop's bandwidth and Vref rejected vdd by 6.7 dB
* at 100 kHz.
* 12u/10u, the loads' current density at 4.5 uA, so s2in sits at ld1
xm6 dm6 s2in vss vss sg13_lv_nmos w=12u l=10u ng=2
* cascode on the tail node (0.5 to 0.8 V over the corners, set by na): it holds xm6's drain while
* vg follows vdd, which otherwise moved s2in by 14 mV/V and Vref by 0.9 mV/V at low frequency
xm6c vg tail dm6 vss sg13_lv_nmos w=6u l=1u ng=2
* 32.4u/6u: 0.9 of a source at the sources' L, so 4.5 uA
xm7 vg vg vdd vdd sg13_lv_pmos w=32.4u l=6u ng=4

* Compensation: dominant pole at s2in, to vss
* Shunt rather than Miller, so that no capacitor ties vg to s2in. The resistor's zero, near 1.5 MHz,
* gives back phase below the pole of vg: rppd 0.5u/20u, about 10 kOhm, gave 16 dB of gain margin
* at tt and ff_hot, where 21 kOhm gave 11.6 and 12.5 dB
xrz s2in cz vss rppd w=0.5u l=20u b=0
* two 84u x 42u MIMs, about 10.5 pF: crossover near 0.5 MHz with the 4 uA tail; the kit allows
* 5625 um2 a device (MIM.g)
xcca cz vss cap_cmim w=84u l=42u
xccb cz vss cap_cmim w=84u l=42u

.ends ortab_core
