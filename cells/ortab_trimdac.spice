* ORTAB offset trim DAC

.subckt ortab_trimref vdd vss vg vbn na out gate pc
* Reference of the trim unit: V_D1 / R_Y plus a PTAT share, summed in the PMOS diode pc, so that
* the unit times R1, and with it the input-referred step, holds over temperature. out and gate are
* one net in the DAC; they are ports only so that a bench can break the loop between them.

* OTA, na against the top of R_Y
* tail 2.16u/6u, a tenth of the first stage's tail (21.6u/6u) on the same vg: 0.3 uA, off with the core
xmot ot vg vdd vdd sg13_lv_pmos w=2.16u l=6u ng=1
* 10u/2u in weak inversion; its offset (about 0.9 mV on 0.28 V) only scales the unit
xmoa od na ot ot sg13_lv_pmos w=10u l=2u ng=2
xmob out ry ot ot sg13_lv_pmos w=10u l=2u ng=2
xmol1 od od vss vss sg13_lv_nmos w=2u l=10u ng=1
xmol2 out od vss vss sg13_lv_nmos w=2u l=10u ng=1
* compensation: 14u x 14u MIM, about 0.3 pF, puts the crossover near 1.5 MHz, well under the
* mirror pole and the pole at R_Y's top
xcot out vss cap_cmim w=14u l=14u

* Follower onto R_Y
* 40u/1u: a low VGS keeps the OTA's output-side device out of triode at ss, -20 C, 1.08 V
xmf pc gate ry vss sg13_lv_nmos w=40u l=1u ng=4
* R_Y about 280 kOhm, 1 uA at tt 27 C. rppd at R1's width, so the unit times R1 tracks the
* sheet resistance; eight folds of 135 um.
xry1 ry y1 vss rppd w=1u l=135u b=0
xry2 y1 y2 vss rppd w=1u l=135u b=0
xry3 y2 y3 vss rppd w=1u l=135u b=0
xry4 y3 y4 vss rppd w=1u l=135u b=0
xry5 y4 y5 vss rppd w=1u l=135u b=0
xry6 y5 y6 vss rppd w=1u l=135u b=0
xry7 y6 y7 vss rppd w=1u l=135u b=0
xry8 y7 yb vss rppd w=1u l=135u b=0
* Limit on the CTAT share: three times the vbn diode, so it takes a third of its capacity at tt 27 C
* (17 mV across it, fitted into a) and scales the share with the core below that. Without it the
* share stays near 1 uA while the core's current falls, a code at a range end then outweighs the
* first stage, and the core has a second, unstable operating point near 4 % of its current.
xmlim yb vbn vss vss sg13_lv_nmos w=6u l=4u ng=1

* PTAT share from the vbn leg (about 1 uA, 2u/4u diode)
* W sets a: fitted on the landed core for a flat step over -20 to 85 C at tt
* with the unit cascoded; 0.6u suited the uncascoded unit, whose diode error it also took up
xmpt pc vbn vss vss sg13_lv_nmos w=0.9u l=4u ng=1

* Sum, 21 units of the 2u/8u mirror device, so the DAC's copy is 1/21
xmpc pc pc vdd vdd sg13_lv_pmos w=42u l=8u ng=21
.ends ortab_trimref

.subckt ortab_trimdac vdd vss vg vbn na cal_b ld1 ld2 trim5 trim4 trim3 trim2 trim1 trim0

* Reference, about 62 nA at tt 27 C
xref vdd vss vg vbn na fg fg pc ortab_trimref
* 2u/8u, 16 um2: sigma(Vt) near 0.55 mV, long L for the unequal Vds against pc
xmp2 vc pc vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* Unit diode, 32 units, under its cascode diode
* A unit is three 0.5u/10u in series on one gate (0.5u/30u, near 2 nA).
* 15 um2 holds sigma(I)/I near 3 % a unit.
* vu falls to 75 mV (2.4 VT) at ff 85 C, where a stack with its drain at ld
* carried 17 % more than the diode. Every sink therefore has a copy of xmuk
* on top, whose source sits within 2 mV of vu there, so each stack sees the
* diode's own Vds.
* Thick oxide, because its VGS (0.35 V at ff 85 C, 0.65 V at ss -20 C)
* keeps the diode-connected cascode saturated, where a thin-oxide device at
* this density falls under 4 VT. 0.5u/0.5u a unit puts one 0.5u drain a
* unit on ld and leaves xmp2 0.18 V at ss, -20 C, 1.08 V. At 0.5u/2u the
* operating point at ss_cold lost source stepping.
xmuk vc vc vu vss sg13_hv_nmos w=16u l=0.5u ng=32
xmua vu vu mua vss sg13_lv_nmos w=16u l=10u ng=32
xmub mua vu mub vss sg13_lv_nmos w=16u l=10u ng=32
xmuc mub vu vss vss sg13_lv_nmos w=16u l=10u ng=32

* Binary sinks, bit k = 2^k units, each under its cascode on vc
xms0a c0 vu m0a vss sg13_lv_nmos w=0.5u l=10u ng=1
xms0b m0a vu m0b vss sg13_lv_nmos w=0.5u l=10u ng=1
xms0c m0b vu vss vss sg13_lv_nmos w=0.5u l=10u ng=1
xmsk0 s0 vc c0 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xms1a c1 vu m1a vss sg13_lv_nmos w=1u l=10u ng=2
xms1b m1a vu m1b vss sg13_lv_nmos w=1u l=10u ng=2
xms1c m1b vu vss vss sg13_lv_nmos w=1u l=10u ng=2
xmsk1 s1 vc c1 vss sg13_hv_nmos w=1u l=0.5u ng=2
xms2a c2 vu m2a vss sg13_lv_nmos w=2u l=10u ng=4
xms2b m2a vu m2b vss sg13_lv_nmos w=2u l=10u ng=4
xms2c m2b vu vss vss sg13_lv_nmos w=2u l=10u ng=4
xmsk2 s2 vc c2 vss sg13_hv_nmos w=2u l=0.5u ng=4
xms3a c3 vu m3a vss sg13_lv_nmos w=4u l=10u ng=8
xms3b m3a vu m3b vss sg13_lv_nmos w=4u l=10u ng=8
xms3c m3b vu vss vss sg13_lv_nmos w=4u l=10u ng=8
xmsk3 s3 vc c3 vss sg13_hv_nmos w=4u l=0.5u ng=8
xms4a c4 vu m4a vss sg13_lv_nmos w=8u l=10u ng=16
xms4b m4a vu m4b vss sg13_lv_nmos w=8u l=10u ng=16
xms4c m4b vu vss vss sg13_lv_nmos w=8u l=10u ng=16
xmsk4 s4 vc c4 vss sg13_hv_nmos w=8u l=0.5u ng=16
xms5a c5 vu m5a vss sg13_lv_nmos w=16u l=10u ng=32
xms5b m5a vu m5b vss sg13_lv_nmos w=16u l=10u ng=32
xms5c m5b vu vss vss sg13_lv_nmos w=16u l=10u ng=32
xmsk5 s5 vc c5 vss sg13_hv_nmos w=16u l=0.5u ng=32
* half-LSB unit: one unit sunk from ld2 alone is half a differential step
xmsha ch vu mha vss sg13_lv_nmos w=0.5u l=10u ng=1
xmshb mha vu mhb vss sg13_lv_nmos w=0.5u l=10u ng=1
xmshc mhb vu vss vss sg13_lv_nmos w=0.5u l=10u ng=1
xmskh sh vc ch vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* Bit complements on vdd
* small static gates, their only load is one switch gate
xmi0n t0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmi0p t0b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmi1n t1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmi1p t1b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmi2n t2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmi2p t2b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmi3n t3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmi3p t3b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmi4n t4b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmi4p t4b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmi5n t5b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmi5p t5b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmicn cal cal_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmicp cal cal_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* Steering switches, trim k = 1 to ld2
* NMOS alone: with ld at 0.36 V, 1.08 V at ss -20 C still leaves 0.15 V
* of overdrive, and under 0.1 uA the drop stays near 1 mV. Minimum size
* keeps ld1/ld2 near 1 fF a switch.
xmw0a ld2 trim0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw0b ld1 t0b s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw1a ld2 trim1 s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw1b ld1 t1b s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw2a ld2 trim2 s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw2b ld1 t2b s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw3a ld2 trim3 s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw3b ld1 t3b s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw4a ld2 trim4 s4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw4b ld1 t4b s4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw5a ld2 trim5 s5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmw5b ld1 t5b s5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Half-LSB unit, into ld2 in RUN only
* In CAL it is dumped to vdd rather than switched off, so the unit bias
* sees the same load in both modes. The dump switch has 1 V across it in
* RUN: 0.5u length keeps its leakage into ld2 negligible at ff 85 C.
xmwha ld2 cal_b sh vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmwhd vdd cal sh vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* Wire loads, estimated: ld1/ld2 route to the core's first stage
xwld1 ld1 vss cparasitic c=10f
xwld2 ld2 vss cparasitic c=10f
.ends ortab_trimdac
