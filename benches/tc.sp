ORTAB temperature coefficient at the default PTAT code
.include harness.inc
.include sar_replay.inc

.control
* Hold the code found at the corner's temperature, sweep -20 to 85 C
dc temp -20 85 5
let vref_max = vecmax(v(vref))
let vref_min = vecmin(v(vref))
let tc_ppm = (vref_max - vref_min) / (mean(v(vref)) * 105) * 1e6
let vref_span_mv = (vref_max - vref_min) * 1000
print tc_ppm vref_span_mv

* Op-amp input error over the sweep, the code held
let held_offset_mv = vecmax(abs(v(xip.xtop.nb) - v(xip.xtop.na))) * 1000
print held_offset_mv
.endc
.end
