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
* vcp: vdd less a wide PMOS diode and an rppd drop
* A PTAT leg current alone lifts the sources' margin by about 50 mV from -20 to 85 C, and hot
* the branch top leaves no room for that. Part of the leg current therefore comes from a sink
* whose gates sit at vdd and which falls with temperature (0.6 uA at -20 C to 0.4 uA at 85 C,
* tt, 1.08 V), so every source and cascode keeps 104 mV or more over Vdsat at 1.08 V at every
* corner and crossing
xmncp vcp vbn vss vss sg13_lv_nmos w=2u l=4u ng=1
xrcp vdd rcp vss rppd w=0.5u l=112u b=0
xmcp vcp vcp rcp vdd sg13_lv_pmos w=7.5u l=10u ng=1
xmcf1 vcp vdd cf1 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmcf2 cf1 vdd cf2 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmcf3 cf2 vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1
* vbp: load bias of the second stage; 1 uA from a vbn copy into a 3.2u/4u PMOS diode
xmnbp vbp vbn vss vss sg13_lv_nmos w=2u l=4u ng=1
xmbp vbp vbp vdd vdd sg13_lv_pmos w=3.2u l=4u ng=1

* First stage, PMOS input pair in its own n-well
* tail 3 uA: 0.6 of a source, uncascoded for headroom at 1.08 V
xmt tail vg vdd vdd sg13_lv_pmos w=21.6u l=6u ng=3
* 60u/6u (360 um2) in weak inversion: gm/I high; the area holds their flicker noise and
* sigma(Vt) near 0.12 mV per device; W/L as before, so gm and the trim step do not move
xm1 ld1 na tail tail sg13_lv_pmos w=60u l=6u ng=6
xm2 ld2 inp tail tail sg13_lv_pmos w=60u l=6u ng=6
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
* 72u x 72u MIM, about 7.7 pF: crossover near 300 kHz, gain margin 12.6 dB or more
xcc cz vg cap_cmim w=72u l=72u

.ends ortab_core
