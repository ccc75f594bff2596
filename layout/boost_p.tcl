# PMOS cascode booster
# Rows are stacked so that each internal node spans as few rows as it can. The two halves of
# every matched pair are interleaved or mirrored about the row's centre line.
block_start boost_p 11.5 {folda foldb mirror tail bota botb VBN VBP VCN VCP VDDA VSSA REF IN OUT}

# Tail
lassign [device_size xtail] type w l nf
next_row $type $w $l VSSA [list [list 0 $nf [interleave VSSA {tail} [expr {$nf / 2}]] [repeat VBN $nf]]]

# Input pair
# Each device drawn as two fingers, ABBA
lassign [pair_size xinref xinsig 2] type w l nf
expect_fingers xinref 2 $nf
next_row $type $w $l VSSA {
    {0 4 {folda tail foldb tail folda} {REF IN IN REF}}
}

# Folded sources
# Both in one device, ABBA on shared VDDA sources
lassign [pair_size xsrca xsrcb] type w l nf
next_row $type $w $l VDDA [list [list 0 [expr {2 * $nf}] \
    [interleave VDDA {folda foldb foldb folda} $nf] [repeat VBP [expr {2 * $nf}]]]]

# Cascodes
lassign [pair_size xcasa xcasb] type w l nf
set x [expr {$nf * ($l + 0.38) / 2.0 + 2.12}]
set output_y [next_row $type $w $l VDDA [list \
    [list -$x $nf [alternate mirror folda $nf] [repeat VCP $nf]] \
    [list $x $nf [alternate OUT foldb $nf] [repeat VCP $nf]]]]

# Mirror cascodes
lassign [pair_size xmcasa xmcasb] type w l nf
set x [expr {$nf * ($l + 0.38) / 2.0 + 2.06}]
next_row $type $w $l VSSA [list \
    [list -$x $nf [alternate mirror bota $nf] [repeat VCN $nf]] \
    [list $x $nf [alternate botb OUT $nf] [repeat VCN $nf]]]

# Mirror
# Both in one device of one finger each, drains outside
lassign [pair_size xbota xbotb] type w l nf
expect_fingers xbota 1 $nf
next_row $type $w $l VSSA {
    {0 2 {bota VSSA botb} {mirror mirror}}
}

# Placement capacitor
# Beside the output rows, on the far side from the trunks
set size [capacitor_size xcomp]
capacitor $size [expr {$block(left) - 2.9 - $size / 2.0}] [expr {$output_y + 4}] OUT VSSA
block_finish {IN REF OUT VBN VBP VCN VCP VDDA VSSA}
