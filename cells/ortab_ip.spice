* ORTAB with its logic boundary
.subckt ortab_ip vdd vddd vss vref clk rst_n ready ptat4 ptat3 ptat2 ptat1 ptat0
+ lclk lrst_n lcmp ldead lcal leq lsl_en ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lready

* Analog top first, so that a seed draws the same die in every deck
xtop vdd vss vref ptat4 ptat3 ptat2 ptat1 ptat0 cal cal_b eq eq_b sl_en
+ trim5 trim4 trim3 trim2 trim1 trim0 cmpo dead ortab

* Into the logic
xbclk lclk clk vddd vss sg13g2_buf_1
xbrst lrst_n rst_n vddd vss sg13g2_buf_1
xbcmp lcmp cmpo vddd vss sg13g2_buf_1
xbdead ldead dead vddd vss sg13g2_buf_1

* From the logic
xbcal cal lcal vddd vss sg13g2_buf_1
xical cal_b cal vddd vss sg13g2_inv_1
xbeq eq leq vddd vss sg13g2_buf_1
xieq eq_b eq vddd vss sg13g2_inv_1
xbsl sl_en lsl_en vddd vss sg13g2_buf_1
xbt5 trim5 ltrim5 vddd vss sg13g2_buf_1
xbt4 trim4 ltrim4 vddd vss sg13g2_buf_1
xbt3 trim3 ltrim3 vddd vss sg13g2_buf_1
xbt2 trim2 ltrim2 vddd vss sg13g2_buf_1
xbt1 trim1 ltrim1 vddd vss sg13g2_buf_1
xbt0 trim0 ltrim0 vddd vss sg13g2_buf_1
xbrdy ready lready vddd vss sg13g2_buf_1
.ends ortab_ip
