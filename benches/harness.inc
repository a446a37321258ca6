* ORTAB bench harness: the IP first, then the bench's own sources and load
.include ../cells/ortab_ip.spice
.include ../cells/ortab.spice
.include ../cells/ortab_core.spice
.include ../cells/ortab_trimdac.spice
.include ../cells/ortab_keeper.spice
.include ../cells/ortab_startup.spice
.include ../cells/ortab_calsw.spice
.include ../cells/ortab_slicer.spice
.include ../cells/ortab_ptatsel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddd=1.2

xip vdd vddd 0 vref clk rst_n ready p4 p3 p2 p1 p0
+ lclk lrst_n lcmp ldead lcal leq lsl_en lt5 lt4 lt3 lt2 lt1 lt0 lready ortab_ip

* Start Newton near the running state: every analysis repeats the operating point from zero, and
* on the drawn core source stepping alone can fail
.nodeset v(xip.xtop.vg)={vdd - 0.48} v(xip.xtop.na)=0.27 v(xip.xtop.nb)=0.27
+ v(xip.xtop.ld1)=0.33 v(xip.xtop.ld2)=0.33 v(xip.xtop.s2in)=0.33

* Supplies and the 10 pF load
vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
cload vref 0 10p

* PTAT code 10000, the default
vp4 p4 0 dc {vdd}
vp3 p3 0 dc 0
vp2 p2 0 dc 0
vp1 p1 0 dc 0
vp0 p0 0 dc 0

* Logic side held by the bench: RUN, code 100000
vclk clk 0 dc 0
vrst rst_n 0 dc 0
vrdy lready 0 dc 0
vcal lcal 0 dc 0
veq leq 0 dc 0
vsl lsl_en 0 dc 0
vt5 lt5 0 dc {vddd}
vt4 lt4 0 dc 0
vt3 lt3 0 dc 0
vt2 lt2 0 dc 0
vt1 lt1 0 dc 0
vt0 lt0 0 dc 0
