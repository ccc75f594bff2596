# PMOS cascode booster
# Rows are stacked so that each internal node spans as few rows as it can. The two halves of
# every matched pair are interleaved or mirrored about the row's centre line.
block_start boost_p 11.5 {folda foldb mirror tail bota botb VBN VBP VCN VCP VDDA VSSA REF IN OUT}

# Tail
next_row nmos 1.6 2 VSSA {
    {0 4 {VSSA tail VSSA tail VSSA} {VBN VBN VBN VBN}}
}

# Input pair
# Each device in two fingers of 3 um, ABBA
next_row nmos 3 0.5 VSSA {
    {0 4 {folda tail foldb tail folda} {REF IN IN REF}}
}

# Folded sources
next_row pmos 3.2 1 VDDA {
    {0 8 {VDDA folda VDDA foldb VDDA foldb VDDA folda VDDA} {VBP VBP VBP VBP VBP VBP VBP VBP}}
}

# Cascodes
set output_y [next_row pmos 6.4 0.5 VDDA {
    {-3 2 {mirror folda mirror} {VCP VCP}}
    {3 2 {OUT foldb OUT} {VCP VCP}}
}]

# Mirror cascodes
next_row nmos 4 0.5 VSSA {
    {-2.5 1 {mirror bota} {VCN}}
    {2.5 1 {botb OUT} {VCN}}
}

# Mirror
next_row nmos 1.6 1 VSSA {
    {0 2 {bota VSSA botb} {mirror mirror}}
}

# Placement capacitor
# Beside the output rows, on the far side from the trunks
capacitor 9.0 [expr {$block(left) - 7.4}] [expr {$output_y + 4}] OUT VSSA
block_finish {IN REF OUT VBN VBP VCN VCP VDDA VSSA}
