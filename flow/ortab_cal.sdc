# ORTAB calibration logic constraints

current_design ortab_cal

# 1 MHz calibration clock
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Boundary cells
# Every port passes a kit sg13g2_buf_1 on vddd; cal and eq also drive an sg13g2_inv_1
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 $outputs
set_load 0.015 [get_ports {cal eq}]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slicer decision
# cmp is budgeted half a cycle after a clock edge, although the search reads it only on the
# fourth edge of each bit
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# Controls to the analog blocks
# The logic gets a fifth of the cycle to its outputs and the analog blocks the rest
set_output_delay -clock clk -max [expr {0.8 * $clk_period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# Power-on reset
# rst_n is asynchronous and released through reset_sync, so it keeps only a bound on its
# path to the reset pins and no hold check
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 50 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Dead-core flag
# dead is asynchronous as well: it reaches the first synchroniser flop, and the clock gate's
# latch, which takes it while clk is low. It keeps the same bound and no hold check
set_input_delay -clock clk 0 [get_ports dead]
set_max_delay 50 -ignore_clock_latency -from [get_ports dead]
set_false_path -hold -from [get_ports dead]
