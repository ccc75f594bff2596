# pga_ctrl timing constraints
# Times in ns and loads in pF, as in the kit's Liberty.

# Range register clock
# PHI1 at 1 MS/s, high from 0 to 485 ns
create_clock -name phi1 -period 1000 -waveform {0 485} [get_ports phi1]

# PHI1E, high from 0 to 482 ns
# It clocks no register. It is a clock so that its late copy can stand as the reference edge of
# the data checks below. It rises with PHI1, as the phase timing of the architecture has it, so a
# PHI1E that leads PHI1 takes its lead off the checks' slack.
create_clock -name phi1e -period 1000 -waveform {0 482} [get_ports phi1e]

# Clock tree
# The flow reads this file again once the tree is built, and the final timing does so too.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Pin edges
# Every input has 1 ns edges at the pins.
set_input_transition 1.0 [all_inputs]

# RANGE and RST_N against PHI1
# Both settle at least 100 ns before a PHI1 rise and hold for 5 ns after it.
set range_inputs [get_ports {range_sel rst_n}]
set_input_delay -clock phi1 -max 900 $range_inputs
set_input_delay -clock phi1 -min 5 $range_inputs

# Level-shifter loads
# Each output drives one level_shift input, about 5 fF of gate.
set_load 0.005 [all_outputs]

# Phase paths
# The phase path through pga_ctrl and the level shifters may take 3 ns at ss_3v0_m40 with VDDD
# at 1.08 V (lipfold-pga architecture, Budgets). pga_ctrl is at most three cells deep on these
# paths, so 2 ns holds it with room and leaves the level shifter 1 ns of the 3 ns. The registers'
# paths start at the PHI1 rise and need only to settle before the late phase copies rise or PHI2
# rises, but 2 ns is asked of them as well.
set phase_outputs [get_ports {sample sample_early amplify amplify_g1 amplify_g4 amplify_b short_b
                              autozero noise_hold cm_select output_reset}]
set range_outputs [get_ports {sample_early amplify_g1 amplify_g4 amplify_b short_b
                              autozero noise_hold cm_select output_reset}]
set_max_delay 2 -from [get_ports {phi1 phi1e phi2}] -to $phase_outputs
set_max_delay 2 -from [all_registers -clock_pins] -to $range_outputs

# Late phase copies
# The gain-16 sample lines and sample_early start 2 to 2.5 ns after the PHI1 rise at the slow
# corner, on purpose. 4 ns keeps that late edge within a percent of the 482 ns sample phase.
set late_copies [get_pins {phi1_delay_third/X phi1e_delay_third/X}]
set late_outputs [get_ports {sample_early autozero noise_hold cm_select output_reset}]
set_max_delay 4 -from [get_ports {phi1 phi1e}] -through $late_copies -to $late_outputs

# Each copy must rise after the range registers have changed, at each corner with its own
# clock tree. A data check takes the copy's rise as the reference edge and asks each register
# output to settle 0.2 ns before it, which covers the skew between the AND gates' input pins.
foreach copy [get_pins {phi1_delay_third/X phi1e_delay_third/X}] {
    foreach register [all_registers -output_pins] {
        set_data_check -rise_from $copy -to $register -setup 0.2
    }
}

# PRESET
# It follows RST_N within the cycle, before the next PHI1 rise.
set_output_delay -clock phi1 -max 0 [get_ports preset]
set_output_delay -clock phi1 -min 0 [get_ports preset]

# Derate
# 5% on cell and net delays, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
