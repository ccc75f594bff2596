# NMOS cascode booster
# Rows are stacked so that each internal node spans as few rows as it can. The two halves of
# every matched pair are interleaved or mirrored about the row's centre line.
block_start boost_n 11.5 {folda foldb mirror tail topa topb VBN VBP VCN VCP VDDA VSSA REF IN OUT}

# Tail
next_row pmos 3.2 1 VDDA {
    {0 4 {VDDA tail VDDA tail VDDA} {VBP VBP VBP VBP}}
}

# Input pair
# Each device in two fingers of 9.5 um, ABBA, in a well of its own on the common source
next_row pmos 9.5 0.5 tail {
    {0 4 {folda tail foldb tail folda} {REF IN IN REF}}
}

# Folded sinks
# Five fingers each, drains first, ABAB on shared sources
next_row nmos 1.6 2 VSSA {
    {0 10 {folda VSSA foldb VSSA folda VSSA foldb VSSA folda VSSA foldb} {VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN}}
}

# Cascodes
set output_y [next_row nmos 4 0.5 VSSA {
    {-2.5 1 {mirror folda} {VCN}}
    {2.5 1 {foldb OUT} {VCN}}
}]

# Mirror cascodes
next_row pmos 6.4 0.5 VDDA {
    {-3 2 {mirror topa mirror} {VCP VCP}}
    {3 2 {OUT topb OUT} {VCP VCP}}
}

# Mirror
next_row pmos 6.4 1 VDDA {
    {0 2 {topa VDDA topb} {mirror mirror}}
}

# Placement capacitor
# Beside the output rows, on the far side from the trunks
capacitor 9.25 [expr {$block(left) - 7.7}] [expr {$output_y + 4}] OUT VSSA
block_finish {IN REF OUT VBN VBP VCN VCP VDDA VSSA}
