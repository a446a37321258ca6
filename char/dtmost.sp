* DTMOST unit I-V over temperature
* The Makefile writes corner.spice (the kit's model section for one process corner) beside the
* output folder and runs this deck there.
.include corner.spice

* One unit: source = anode, gate = drain = n-well at 0 V (the core's D1)
vd anode 0 dc 0
xd 0 0 anode 0 sg13_lv_pmos w=80u l=1u ng=8

.control
set appendwrite
set wr_singlescale
set wr_vecnames
let t = -20
while t <= 85
  option temp = $&t
  dc vd 0 0.6 0.001
  let tcol = 0*v(anode) + $&t
  let id = -i(vd)
  wrdata dtmost_iv.txt tcol id
  unset wr_vecnames
  let t = t + 5
end
.endc
.end
