ORTAB calibration transient: decision times and the develop window
* The die's DC threshold comes from the replayed search (code c, threshold between c and c + 1).
* Held in CAL, the trim code then steps as a search would: -8.5 LSB (code c + 9) to +7.5 LSB
* (c - 7), back to -8.5 LSB, to +0.5 LSB (c), to -0.5 LSB (c + 1) and to c again. Each step comes
* with a 1 us equaliser pulse, and the decision is read 3 us after the step, on the 4th edge.
* The codes c and c + 1 lie only as far from the threshold as the die's offset puts them, so the
* deck prints ld2 - s2in at both in DC (margin_c_mv, margin_c1_mv) and a flag for each case.
.include harness.inc
.include sar_replay.inc

.control
* DC margins in CAL at the codes either side of the threshold
alter vcal dc = $ortab_hi
alter vsl dc = $ortab_hi
let code = $ortab_code
let code = code - (code - 63) * (code gt 63)
let level = (floor(code / 32) - 2 * floor(code / 64)) * $ortab_hi
alter vt5 dc = $&level
let level = (floor(code / 16) - 2 * floor(code / 32)) * $ortab_hi
alter vt4 dc = $&level
let level = (floor(code / 8) - 2 * floor(code / 16)) * $ortab_hi
alter vt3 dc = $&level
let level = (floor(code / 4) - 2 * floor(code / 8)) * $ortab_hi
alter vt2 dc = $&level
let level = (floor(code / 2) - 2 * floor(code / 4)) * $ortab_hi
alter vt1 dc = $&level
let level = (floor(code / 1) - 2 * floor(code / 2)) * $ortab_hi
alter vt0 dc = $&level
* The CAL points step their transient fallback at 20 ns, as in benches/stab.sp: at 100 ns it
* stopped on "timestep too small" at ss_cold on the drawn core
optran 1 0 1 20n 50u 0
op
let margin_c_mv = (v(xip.xtop.ld2) - v(xip.xtop.s2in)) * 1000
print margin_c_mv
let code = $ortab_code + 1
let code = code - (code - 63) * (code gt 63)
let level = (floor(code / 32) - 2 * floor(code / 64)) * $ortab_hi
alter vt5 dc = $&level
let level = (floor(code / 16) - 2 * floor(code / 32)) * $ortab_hi
alter vt4 dc = $&level
let level = (floor(code / 8) - 2 * floor(code / 16)) * $ortab_hi
alter vt3 dc = $&level
let level = (floor(code / 4) - 2 * floor(code / 8)) * $ortab_hi
alter vt2 dc = $&level
let level = (floor(code / 2) - 2 * floor(code / 4)) * $ortab_hi
alter vt1 dc = $&level
let level = (floor(code / 1) - 2 * floor(code / 2)) * $ortab_hi
alter vt0 dc = $&level
op
let margin_c1_mv = (v(xip.xtop.ld2) - v(xip.xtop.s2in)) * 1000
print margin_c1_mv

* Trim codes of the four levels
let acode = $ortab_code + 9
let bcode = $ortab_code - 7
let ccode = $ortab_code
let dcode = $ortab_code + 1
let acode = acode - (acode - 63) * (acode gt 63)
let bcode = bcode * (bcode gt 0)
let dcode = dcode - (dcode - 63) * (dcode gt 63)
let a5 = (floor(acode / 32) - 2 * floor(acode / 64)) * $ortab_hi
let b5 = (floor(bcode / 32) - 2 * floor(bcode / 64)) * $ortab_hi
let c5 = (floor(ccode / 32) - 2 * floor(ccode / 64)) * $ortab_hi
let d5 = (floor(dcode / 32) - 2 * floor(dcode / 64)) * $ortab_hi
alter @vt5[pwl] = [ 0 $&a5 40u $&a5 40.005u $&b5 50u $&b5 50.005u $&a5 60u $&a5 60.005u $&c5 70u $&c5 70.005u $&d5 80u $&d5 80.005u $&c5 ]
let a4 = (floor(acode / 16) - 2 * floor(acode / 32)) * $ortab_hi
let b4 = (floor(bcode / 16) - 2 * floor(bcode / 32)) * $ortab_hi
let c4 = (floor(ccode / 16) - 2 * floor(ccode / 32)) * $ortab_hi
let d4 = (floor(dcode / 16) - 2 * floor(dcode / 32)) * $ortab_hi
alter @vt4[pwl] = [ 0 $&a4 40u $&a4 40.005u $&b4 50u $&b4 50.005u $&a4 60u $&a4 60.005u $&c4 70u $&c4 70.005u $&d4 80u $&d4 80.005u $&c4 ]
let a3 = (floor(acode / 8) - 2 * floor(acode / 16)) * $ortab_hi
let b3 = (floor(bcode / 8) - 2 * floor(bcode / 16)) * $ortab_hi
let c3 = (floor(ccode / 8) - 2 * floor(ccode / 16)) * $ortab_hi
let d3 = (floor(dcode / 8) - 2 * floor(dcode / 16)) * $ortab_hi
alter @vt3[pwl] = [ 0 $&a3 40u $&a3 40.005u $&b3 50u $&b3 50.005u $&a3 60u $&a3 60.005u $&c3 70u $&c3 70.005u $&d3 80u $&d3 80.005u $&c3 ]
let a2 = (floor(acode / 4) - 2 * floor(acode / 8)) * $ortab_hi
let b2 = (floor(bcode / 4) - 2 * floor(bcode / 8)) * $ortab_hi
let c2 = (floor(ccode / 4) - 2 * floor(ccode / 8)) * $ortab_hi
let d2 = (floor(dcode / 4) - 2 * floor(dcode / 8)) * $ortab_hi
alter @vt2[pwl] = [ 0 $&a2 40u $&a2 40.005u $&b2 50u $&b2 50.005u $&a2 60u $&a2 60.005u $&c2 70u $&c2 70.005u $&d2 80u $&d2 80.005u $&c2 ]
let a1 = (floor(acode / 2) - 2 * floor(acode / 4)) * $ortab_hi
let b1 = (floor(bcode / 2) - 2 * floor(bcode / 4)) * $ortab_hi
let c1 = (floor(ccode / 2) - 2 * floor(ccode / 4)) * $ortab_hi
let d1 = (floor(dcode / 2) - 2 * floor(dcode / 4)) * $ortab_hi
alter @vt1[pwl] = [ 0 $&a1 40u $&a1 40.005u $&b1 50u $&b1 50.005u $&a1 60u $&a1 60.005u $&c1 70u $&c1 70.005u $&d1 80u $&d1 80.005u $&c1 ]
let a0 = (floor(acode / 1) - 2 * floor(acode / 2)) * $ortab_hi
let b0 = (floor(bcode / 1) - 2 * floor(bcode / 2)) * $ortab_hi
let c0 = (floor(ccode / 1) - 2 * floor(ccode / 2)) * $ortab_hi
let d0 = (floor(dcode / 1) - 2 * floor(dcode / 2)) * $ortab_hi
alter @vt0[pwl] = [ 0 $&a0 40u $&a0 40.005u $&b0 50u $&b0 50.005u $&a0 60u $&a0 60.005u $&c0 70u $&c0 70.005u $&d0 80u $&d0 80.005u $&c0 ]

* CAL throughout, equaliser pulses at each step
alter vcal dc = $ortab_hi
alter vsl dc = $ortab_hi
alter @veq[pwl] = [ 0 0 40u 0 40.005u $ortab_hi 41u $ortab_hi 41.005u 0 50u 0 50.005u $ortab_hi 51u $ortab_hi 51.005u 0 60u 0 60.005u $ortab_hi 61u $ortab_hi 61.005u 0 70u 0 70.005u $ortab_hi 71u $ortab_hi 71.005u 0 80u 0 80.005u $ortab_hi 81u $ortab_hi 81.005u 0 ]
tran 10n 84u 0 20n

* Decisions on the 4th edge, 3 us after each step: 1 keeps the trial
let half = $ortab_hi / 2
meas tran cmp_up_75 find v(lcmp) at=43u
meas tran cmp_dn_85 find v(lcmp) at=53u
meas tran cmp_up_05 find v(lcmp) at=63u
meas tran cmp_dn_05 find v(lcmp) at=73u
meas tran cmp_up_05b find v(lcmp) at=83u
let wrong_up_75 = cmp_up_75 lt half
let wrong_dn_85 = cmp_dn_85 gt half
let wrong_up_05 = cmp_up_05 lt half
let wrong_dn_05 = cmp_dn_05 gt half
let wrong_up_05b = cmp_up_05b lt half
let wrong_decisions = wrong_up_75 + wrong_dn_85 + wrong_up_05 + wrong_dn_05 + wrong_up_05b
print wrong_up_75 wrong_dn_85 wrong_up_05 wrong_dn_05 wrong_up_05b wrong_decisions

* Decision times: the last moment in the develop window at which cmp still differed from the
* level sampled, counted from the equaliser's release (0 when cmp held that level throughout)
foreach step 40 50 60 70 80
  let release = ($step + 1) * 1e-6
  let sample = ($step + 3) * 1e-6
  let window = (time gt release) * (time lt sample)
  meas tran level find v(lcmp) at=$&sample
  let other = (v(lcmp) gt half) ne (level gt half)
  let late = vecmax(time * window * other)
  let decision = abs((late - release) * (late gt release)) * 1e6
  echo "decision_us_at_$step = $&decision"
end
* The develop window at the codes either side of the threshold
meas tran ld1_at_c find v(xip.xtop.ld1) at=63u
meas tran s2in_at_c find v(xip.xtop.s2in) at=63u
meas tran ld2_at_c find v(xip.xtop.ld2) at=63u
meas tran ld1_at_c1 find v(xip.xtop.ld1) at=73u
meas tran s2in_at_c1 find v(xip.xtop.s2in) at=73u
meas tran ld2_at_c1 find v(xip.xtop.ld2) at=73u
.endc
.end
