ORTAB calibration logic in d_cosim through kit buffers

* Two calibrations in one run. The first lands on 101101 (45), the second, after a second reset
* pulse, on 010010 (18). cmp carries the decision only around its sampling edge and the opposite
* level elsewhere, so a search that samples one clock early or late lands on another code.

.param vddd=1.2

* Supply
vddd vddd 0 {vddd}

* Clock, 1 MHz: rising edges cross mid-rail at 0.5 us + k us, 5 ns edges
vclk clk_src 0 pulse(0 {vddd} 497.5n 5n 5n 495n 1u)
rclk clk_src clk_pad 1k

* Reset: released at 2.2 us, low again from 160.2 us to 164.2 us
vrst rst_src 0 pwl(0 0 2.1975u 0 2.2025u {vddd} 160.1975u {vddd} 160.2025u 0
+ 164.1975u 0 164.2025u {vddd})
rrst rst_src rst_pad 1k

* Slicer decisions. First search 1 0 1 1 0 1: bit j is sampled at 71.5 + 4j us and valid from
* 70.6 + 4j to 72.0 + 4j us. cmp then toggles while ready is high and through the second reset.
* Second search 0 1 0 0 1 0: sampled at 233.5 + 4j us, valid from 232.6 + 4j to 234.0 + 4j us.
vcmp cmp_src 0 pwl(0 0
+ 70.5975u 0 70.6025u {vddd}   74.5975u {vddd} 74.6025u 0   78.5975u 0 78.6025u {vddd}
+ 79.9975u {vddd} 80.0025u 0   82.5975u 0 82.6025u {vddd}   86.5975u {vddd} 86.6025u 0
+ 90.5975u 0 90.6025u {vddd}   91.9975u {vddd} 92.0025u 0
+ 95.2975u 0 95.3025u {vddd}   101.6975u {vddd} 101.7025u 0   110.0975u 0 110.1025u {vddd}
+ 118.8975u {vddd} 118.9025u 0   126.2975u 0 126.3025u {vddd}   133.6975u {vddd} 133.7025u 0
+ 141.0975u 0 141.1025u {vddd}   150.8975u {vddd} 150.9025u 0
+ 170.2975u 0 170.3025u {vddd}   181.8975u {vddd} 181.9025u 0   199.4975u 0 199.5025u {vddd}
+ 215.0975u {vddd} 215.1025u 0   224.6975u 0 224.7025u {vddd}
+ 232.5975u {vddd} 232.6025u 0   236.5975u 0 236.6025u {vddd}   240.5975u {vddd} 240.6025u 0
+ 241.9975u 0 242.0025u {vddd}   244.5975u {vddd} 244.6025u 0   248.5975u 0 248.6025u {vddd}
+ 252.5975u {vddd} 252.6025u 0   253.9975u 0 254.0025u {vddd}
+ 259.2975u {vddd} 259.3025u 0   266.0975u 0 266.1025u {vddd}   275.6975u {vddd} 275.7025u 0
+ 289.8975u 0 289.9025u {vddd}   297.2975u {vddd} 297.3025u 0   305.0975u 0 305.1025u {vddd}
+ 312.4975u {vddd} 312.5025u 0)
rcmp cmp_src cmp_pad 1k

* Dead-core flag, held low: a live core throughout
rdead dead_pad 0 1k

* Input buffers, as at the IP's logic boundary
xbuf_clk   clk   clk_pad   vddd 0 sg13g2_buf_1
xbuf_rst   rst_n rst_pad   vddd 0 sg13g2_buf_1
xbuf_cmp   cmp   cmp_pad   vddd 0 sg13g2_buf_1
xbuf_dead  dead  dead_pad  vddd 0 sg13g2_buf_1

* Bridges into the logic: threshold at mid-rail, 50 ps of input gate delay
aadc [clk rst_n cmp dead] [d_clk d_rst_n d_cmp d_dead] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p)

* Calibration logic. d_cosim takes its node lists MSB first:
*   din  = {dead, cmp, rst_n, clk}
*   dout = {gclk, ready, sl_en, eq, cal, trim[5:0]}
* gclk is the logic's gated clock, watched here only. delay stands for the clock-to-output time.
alogic [d_dead d_cmp d_rst_n d_clk]
+ [d_gclk d_ready d_sl_en d_eq d_cal d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] ortab_logic
.model ortab_logic d_cosim(simulation="$ROOT/build/logic/ortab_cal_cosim.so" delay=300p)

* Bridges out of the logic: 100 ps edges, as a flop's output into one buffer input
adac [d_gclk d_ready d_sl_en d_eq d_cal d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [gclk_q ready_q sl_en_q eq_q cal_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* Output buffers, as at the IP's logic boundary, and one on the watched clock
xbuf_gclk  o_gclk  gclk_q    vddd 0 sg13g2_buf_1
xbuf_ready o_ready ready_q   vddd 0 sg13g2_buf_1
xbuf_sl_en o_sl_en sl_en_q   vddd 0 sg13g2_buf_1
xbuf_eq    o_eq    eq_q      vddd 0 sg13g2_buf_1
xbuf_cal   o_cal   cal_q     vddd 0 sg13g2_buf_1
xbuf_trim5 o_trim5 trim5_q   vddd 0 sg13g2_buf_1
xbuf_trim4 o_trim4 trim4_q   vddd 0 sg13g2_buf_1
xbuf_trim3 o_trim3 trim3_q   vddd 0 sg13g2_buf_1
xbuf_trim2 o_trim2 trim2_q   vddd 0 sg13g2_buf_1
xbuf_trim1 o_trim1 trim1_q   vddd 0 sg13g2_buf_1
xbuf_trim0 o_trim0 trim0_q   vddd 0 sg13g2_buf_1

* Next stage on every output, one buffer input each
xload_gclk  gclk_nx  o_gclk  vddd 0 sg13g2_buf_1
xload_ready ready_nx o_ready vddd 0 sg13g2_buf_1
xload_sl_en sl_en_nx o_sl_en vddd 0 sg13g2_buf_1
xload_eq    eq_nx    o_eq    vddd 0 sg13g2_buf_1
xload_cal   cal_nx   o_cal   vddd 0 sg13g2_buf_1
xload_trim5 trim5_nx o_trim5 vddd 0 sg13g2_buf_1
xload_trim4 trim4_nx o_trim4 vddd 0 sg13g2_buf_1
xload_trim3 trim3_nx o_trim3 vddd 0 sg13g2_buf_1
xload_trim2 trim2_nx o_trim2 vddd 0 sg13g2_buf_1
xload_trim1 trim1_nx o_trim1 vddd 0 sg13g2_buf_1
xload_trim0 trim0_nx o_trim0 vddd 0 sg13g2_buf_1

.control
save v(vddd) v(o_gclk) v(o_ready) v(o_sl_en) v(o_eq) v(o_cal) v(o_trim5) v(o_trim4) v(o_trim3) v(o_trim2) v(o_trim1) v(o_trim0)
tran 5n 320u 0 50n

* Time ready and the phase edges from the start of the run
let mid = v(vddd)[0]/2
meas tran ready_rise   when v(o_ready)=$&mid rise=1
meas tran ready_rise_2 when v(o_ready)=$&mid rise=2
meas tran cal_rise     when v(o_cal)=$&mid rise=1
meas tran cal_fall     when v(o_cal)=$&mid fall=1
let t_ready_us = ready_rise*1e6
let t_ready_rerun_us = (ready_rise_2 - 164.2u)*1e6
let cal_width_us = (cal_fall - cal_rise)*1e6
let settle_us = (ready_rise - cal_fall)*1e6

* Read the outputs against mid-rail
let n = length(time)
let hi_ready = v(o_ready) gt mid
let hi_sl_en = v(o_sl_en) gt mid
let hi_eq    = v(o_eq) gt mid
let hi_cal   = v(o_cal) gt mid
let hi_t5    = v(o_trim5) gt mid
let hi_t4    = v(o_trim4) gt mid
let hi_t3    = v(o_trim3) gt mid
let hi_t2    = v(o_trim2) gt mid
let hi_t1    = v(o_trim1) gt mid
let hi_t0    = v(o_trim0) gt mid
let code = 32*hi_t5 + 16*hi_t4 + 8*hi_t3 + 4*hi_t2 + 2*hi_t1 + hi_t0
let flags = hi_ready + hi_sl_en + hi_eq + hi_cal

* Take the code 16 us after each ready, and the outputs in the second reset pulse
let after_1 = (time gt ready_rise + 16u) * (time lt ready_rise + 17u)
let after_2 = (time gt ready_rise_2 + 16u) * (time lt ready_rise_2 + 17u)
let in_reset = (time gt 162u) * (time lt 164u)
let trim_code = mean(code * after_1) / mean(after_1)
let trim_code_rerun = mean(code * after_2) / mean(after_2)
let reset_code = mean(code * in_reset) / mean(in_reset)
let reset_flags = mean(flags * in_reset) / mean(in_reset)

* Count output edges while ready is high, up to the second reset and to the end
let last = n - 1
let prev = n - 2
let step_end = time[1,$&last]
let moved = abs(hi_ready[1,$&last] - hi_ready[0,$&prev]) + abs(hi_sl_en[1,$&last] - hi_sl_en[0,$&prev])
let moved = moved + abs(hi_eq[1,$&last] - hi_eq[0,$&prev]) + abs(hi_cal[1,$&last] - hi_cal[0,$&prev])
let moved = moved + abs(hi_t5[1,$&last] - hi_t5[0,$&prev]) + abs(hi_t4[1,$&last] - hi_t4[0,$&prev])
let moved = moved + abs(hi_t3[1,$&last] - hi_t3[0,$&prev]) + abs(hi_t2[1,$&last] - hi_t2[0,$&prev])
let moved = moved + abs(hi_t1[1,$&last] - hi_t1[0,$&prev]) + abs(hi_t0[1,$&last] - hi_t0[0,$&prev])
let ready_on = (step_end gt ready_rise + 100n) * (step_end lt 160.2u) + (step_end gt ready_rise_2 + 100n)
let toggles_after_ready = mean(moved * ready_on) * last

* Count clock edges inside the logic from the first release to the edge that sets ready, and
* while ready is high
let gclk_up = ((v(o_gclk)[1,$&last] gt mid) - (v(o_gclk)[0,$&prev] gt mid)) gt 0
let clock_edges_to_ready = mean(gclk_up * (step_end gt 2.2u) * (step_end lt ready_rise + 100n)) * last
let clock_edges_after_ready = mean(gclk_up * ready_on) * last

* Count eq pulses in the first search, one a bit
let eq_up = (hi_eq[1,$&last] - hi_eq[0,$&prev]) gt 0
let eq_pulses = mean(eq_up * (step_end lt 160.2u)) * last

print trim_code trim_code_rerun t_ready_us t_ready_rerun_us toggles_after_ready
print clock_edges_to_ready clock_edges_after_ready
print cal_width_us settle_us eq_pulses reset_code reset_flags
.endc

.end
