# Routed timing at one Liberty corner

read_liberty $::env(ORTAB_LIBERTY)
read_verilog $::env(ORTAB_NETLIST)
link_design ortab_cal
read_sdc $::env(ORTAB_SDC)
read_spef $::env(ORTAB_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Show every endpoint constrained and every net annotated
check_setup -verbose
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
flush stdout
