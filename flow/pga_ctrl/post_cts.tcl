# Timing repair of pga_ctrl after the clock tree
# The flow has dropped SDC_FILE by this step, so config.mk passes the path as PGA_CTRL_SDC.

# Delay gates kept again
source [file join [file dirname [info script]] delay_gates.tcl]
pga_ctrl_delay_gates 1

# Constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(PGA_CTRL_SDC)
estimate_parasitics -placement

# Setup and hold repair
repair_timing_helper

# Legal placement again
detailed_placement
check_placement -verbose
