# Timing repair after the clock tree

# Read the constraints again, with the tree built
set ::clock_tree_built 1
read_sdc $::env(ORTAB_SDC)
set_propagated_clock [all_clocks]

# Repair setup and hold at both corners, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
