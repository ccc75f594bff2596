# Clock tree of pga_ctrl
# The clock tree splits the PHI1 net, which feeds the first delay gate as well as the range
# registers, so the gates are released for it. post_cts.tcl keeps them again at once, before any
# timing repair.

source [file join [file dirname [info script]] delay_gates.tcl]
pga_ctrl_delay_gates 0
