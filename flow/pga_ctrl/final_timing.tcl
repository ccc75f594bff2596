# Final timing of pga_ctrl at one corner
# scripts/flow_pga_ctrl.py runs this in openroad once for each corner, with PGA_CTRL_ODB,
# PGA_CTRL_SPEF, PGA_CTRL_LIBERTY, PGA_CTRL_SDC and PGA_CTRL_REPORT set. It prints the corner's
# worst slacks as "setup_slack_ns = X" and "hold_slack_ns = X".

# Routed design and the corner's cells
read_db $::env(PGA_CTRL_ODB)
read_liberty $::env(PGA_CTRL_LIBERTY)

# Constraints with the built tree, and the 5% derate that they hold
set ::clock_tree_built 1
read_sdc $::env(PGA_CTRL_SDC)

# Extracted parasitics of the routed nets
read_spef $::env(PGA_CTRL_SPEF)

# Reports
set report $::env(PGA_CTRL_REPORT)
report_checks -path_delay max -group_path_count 10 -fields {slew cap input_pins} -digits 3 > $report
report_checks -path_delay min -group_path_count 10 -fields {slew cap input_pins} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# Worst slacks
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
