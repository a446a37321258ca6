# Clock gate swap

# read_slang names the elaborated gate after its instance, not after ortab_cal_cg
set rtl_gate {ortab_cal_cg$ortab_cal.clock_gate}
yosys select -assert-mod-count 1 $rtl_gate

# Put the kit's gate in its place, through a wrapper with the RTL's port names
yosys read_verilog [file join [file dirname [info script]] ortab_cal_lgcp.v]
yosys chtype -map $rtl_gate ortab_cal_lgcp
yosys delete $rtl_gate
yosys select -assert-count 1 ortab_cal/t:ortab_cal_lgcp
