# Kept cells of pga_ctrl after synthesis

source [file join [file dirname [info script]] delay_gates.tcl]
pga_ctrl_delay_gates 1
