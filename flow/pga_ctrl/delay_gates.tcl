# Delay gates of pga_ctrl
# The late phase copies are kit delay gates that the RTL instances by name. Their function is a
# buffer, so the flow's buffer removal and timing repair would take them out or resize them.
# Marked untouchable, they stay through every stage, where the constraints time them.

proc pga_ctrl_delay_gates {keep} {
    set gates [get_cells {phi1_delay_* phi1e_delay_*}]
    if {[llength $gates] != 6} {
        error "expected 6 delay gates of the late phase copies, found [llength $gates]"
    }
    foreach gate $gates {
        if {[get_property [get_lib_cells -of_objects $gate] name] ne "sg13g2_dlygate4sd3_1"} {
            error "delay gate [get_full_name $gate] is no longer sg13g2_dlygate4sd3_1"
        }
        if {$keep} {
            set_dont_touch $gate
        } else {
            unset_dont_touch $gate
        }
    }
    puts "pga_ctrl: [expr {$keep ? {kept} : {released}}] [llength $gates] delay gates"
}
