* ORTAB calibration keeper
.subckt ortab_keeper vdd vss vg na nb kout cal cal_b

* tail switch, on in CAL only
* 2u/0.13u: a few mV drop at 1.5 uA, keeps the tail source in saturation at 1.08 V
xmsw ts cal_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* tail about 1.5 uA: W/L 0.3 of a branch source (36u/6u) on the same vg; the shorter L
* costs only some tracking over corners, which the keeper loop does not need
xmt tail vg ts vdd sg13_lv_pmos w=7.2u l=4u ng=1

* PMOS pair in its own n-well, same polarity as the main first stage
* 10u/2u (20 um2): weak inversion at 0.75 uA, sigma(Vt) near 0.5 mV
xm1 kd na tail tail sg13_lv_pmos w=10u l=2u ng=2
xm2 kout nb tail tail sg13_lv_pmos w=10u l=2u ng=2

* NMOS mirror load
* 2u/10u at 0.75 uA: the density of the core's 4u/10u loads, so kout sits at
* the level the second stage needs on s2in and the loop adds no systematic offset
xm3 kd kd vss vss sg13_lv_nmos w=2u l=10u ng=1
xm4 kout kd vss vss sg13_lv_nmos w=2u l=10u ng=1

* park kout at vss in RUN
* minimum size: it carries no current, keeps the drain load on kout small
xmpk kout cal_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends ortab_keeper
