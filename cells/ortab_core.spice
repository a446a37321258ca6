* ORTAB core
.include ortab_rchain.spice

.subckt ortab_core vdd vss vg s2in inp na nb ld1 ld2 vbn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* DTMOST array, gate = drain = n-well at vss
* unit 16 x 5u/1u: long L keeps the ideality flat, 80 um2 keeps sigma(Vt) near 0.25 mV
xd1 vss vss na vss sg13_lv_pmos w=80u l=1u ng=16
* D2: N = 8 units, repeated so that each draws its own mismatch
xd2a vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=16
xd2b vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=16
xd2c vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=16
xd2d vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=16
xd2e vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=16
xd2f vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=16
xd2g vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=16
xd2h vss vss nd2 vss sg13_lv_pmos w=80u l=1u ng=16

* R1 and R2 with the 32 PTAT taps
xr na nb nd2 vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ortab_rchain

* Branch sources, 5 uA at 27 C
* 24u/6u: Vov near 0.2 V, 144 um2 hold sigma(dI/I) under 0.25 % and their flicker noise
xma sa vg vdd vdd sg13_lv_pmos w=24u l=6u ng=3
xmb sb vg vdd vdd sg13_lv_pmos w=24u l=6u ng=3
* cascodes: short L, Vov near 0.1 V, so the branch top can reach 0.55 V at 1.08 V
xmac t31 vcp sa vdd sg13_lv_pmos w=16u l=0.5u ng=2
xmbc nb vcp sb vdd sg13_lv_pmos w=16u l=0.5u ng=2

* Bias legs, about 1 uA each
* vbn: PMOS copy of the sources at 1/5 width into an NMOS diode
xmpn vbn vg vdd vdd sg13_lv_pmos w=4.8u l=6u ng=1
xmnb vbn vbn vss vss sg13_lv_nmos w=2u l=4u ng=1
* vcp: a narrow PMOS diode holds the sources 0.1 V above their Vdsat
xmncp vcp vbn vss vss sg13_lv_nmos w=2u l=4u ng=1
xmcp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
* vbp: load bias of the second stage; 1 uA from a vbn copy into a 3.2u/4u PMOS diode
xmnbp vbp vbn vss vss sg13_lv_nmos w=2u l=4u ng=1
xmbp vbp vbp vdd vdd sg13_lv_pmos w=3.2u l=4u ng=1

* First stage, PMOS input pair in its own n-well
* tail 3 uA: 0.6 of a source, uncascoded for headroom at 1.08 V
xmt tail vg vdd vdd sg13_lv_pmos w=14.4u l=6u ng=2
* 40u/4u (160 um2) in weak inversion: gm/I high; the area holds their flicker noise,
* the largest share at vref, and sigma(Vt) near 0.17 mV per device
xm1 ld1 na tail tail sg13_lv_pmos w=40u l=4u ng=8
xm2 ld2 inp tail tail sg13_lv_pmos w=40u l=4u ng=8
* loads 4u/10u (40 um2): Vov near 0.17 V keeps gm_load/gm_in near 0.35
xm3 ld1 ld1 vss vss sg13_lv_nmos w=4u l=10u ng=1
xm4 ld2 ld1 vss vss sg13_lv_nmos w=4u l=10u ng=1

* Second stage: its output is vg
* 12u/10u, the loads' current density at 4.5 uA, so s2in sits at ld1
xm6 vg s2in vss vss sg13_lv_nmos w=12u l=10u ng=2
* 14.4u/4u: 4.5 times the vbp diode, so 4.5 uA
xm7 vg vbp vdd vdd sg13_lv_pmos w=14.4u l=4u ng=2

* Miller compensation with nulling resistor
* rppd 0.5u/40u, about 21 kOhm: above 1/gm of xm6 (17 kOhm at tt) at every corner, so the
* feed-forward through Cc no longer caps the gain margin
xrz s2in cz vss rppd w=0.5u l=40u b=0
* 70u x 70u MIM, about 7.3 pF: crossover near 240 kHz, below the pole at vg
xcc cz vg cap_cmim w=70u l=70u

.ends ortab_core
