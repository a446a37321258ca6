ORTAB saturation margins of the core's sources, cascodes and tail
* It probes devices inside the core by name, which extraction renumbers, so it runs on the
* schematic only (signoff sim --schematic) and stays out of CI
.include harness.inc
.include sar_replay.inc

.control
* Supply at 1.08 V, vddd and every pin tied high moving with it
let low = 1.08
alter vdd dc = $&low
alter vddd dc = $&low
alter vp4 dc = $&low
let bits = $ortab_code
foreach bit 5 4 3 2 1 0
  let level = (floor(bits / 2^$bit) - 2 * floor(bits / 2^($bit + 1))) * low
  alter vt$bit dc = $&level
end
dc temp 27 $ortab_stop $ortab_step

* Vsd or Vds less Vdsat in mV: branch sources, cascodes, tail, vbn copy, second stage and its cascode
let sat_margin_ma_mv = (@n.xip.xtop.xcore.xma.nsg13_lv_pmos[vds] - @n.xip.xtop.xcore.xma.nsg13_lv_pmos[vdss]) * 1000
let sat_margin_mb_mv = (@n.xip.xtop.xcore.xmb.nsg13_lv_pmos[vds] - @n.xip.xtop.xcore.xmb.nsg13_lv_pmos[vdss]) * 1000
let sat_margin_mac_mv = (@n.xip.xtop.xcore.xmac.nsg13_lv_pmos[vds] - @n.xip.xtop.xcore.xmac.nsg13_lv_pmos[vdss]) * 1000
let sat_margin_mbc_mv = (@n.xip.xtop.xcore.xmbc.nsg13_lv_pmos[vds] - @n.xip.xtop.xcore.xmbc.nsg13_lv_pmos[vdss]) * 1000
let sat_margin_mt_mv = (@n.xip.xtop.xcore.xmt.nsg13_lv_pmos[vds] - @n.xip.xtop.xcore.xmt.nsg13_lv_pmos[vdss]) * 1000
let sat_margin_mpn_mv = (@n.xip.xtop.xcore.xmpn.nsg13_lv_pmos[vds] - @n.xip.xtop.xcore.xmpn.nsg13_lv_pmos[vdss]) * 1000
let sat_margin_m6_mv = (@n.xip.xtop.xcore.xm6.nsg13_lv_nmos[vds] - @n.xip.xtop.xcore.xm6.nsg13_lv_nmos[vdss]) * 1000
let sat_margin_m6c_mv = (@n.xip.xtop.xcore.xm6c.nsg13_lv_nmos[vds] - @n.xip.xtop.xcore.xm6c.nsg13_lv_nmos[vdss]) * 1000
print sat_margin_ma_mv sat_margin_mb_mv sat_margin_mac_mv sat_margin_mbc_mv sat_margin_mt_mv sat_margin_mpn_mv sat_margin_m6_mv sat_margin_m6c_mv
* Least of them
let sat_margin_min_mv = sat_margin_ma_mv
let sat_margin_min_mv = (sat_margin_min_mv + sat_margin_mb_mv - abs(sat_margin_min_mv - sat_margin_mb_mv)) / 2
let sat_margin_min_mv = (sat_margin_min_mv + sat_margin_mac_mv - abs(sat_margin_min_mv - sat_margin_mac_mv)) / 2
let sat_margin_min_mv = (sat_margin_min_mv + sat_margin_mbc_mv - abs(sat_margin_min_mv - sat_margin_mbc_mv)) / 2
let sat_margin_min_mv = (sat_margin_min_mv + sat_margin_mt_mv - abs(sat_margin_min_mv - sat_margin_mt_mv)) / 2
let sat_margin_min_mv = (sat_margin_min_mv + sat_margin_mpn_mv - abs(sat_margin_min_mv - sat_margin_mpn_mv)) / 2
let sat_margin_min_mv = (sat_margin_min_mv + sat_margin_m6_mv - abs(sat_margin_min_mv - sat_margin_m6_mv)) / 2
let sat_margin_min_mv = (sat_margin_min_mv + sat_margin_m6c_mv - abs(sat_margin_min_mv - sat_margin_m6c_mv)) / 2
print sat_margin_min_mv
.endc
.end
