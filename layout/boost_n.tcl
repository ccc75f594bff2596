# NMOS cascode booster
# Rows are stacked so that each internal node spans as few rows as it can. The two halves of
# every matched pair are interleaved or mirrored about the row's centre line.
block_start boost_n 11.5 {folda foldb mirror tail topa topb VBN VBP VCN VCP VDDA VSSA REF IN OUT}

# Tail
lassign [device_size xtail] type w l nf
next_row $type $w $l VDDA [list [list 0 $nf [interleave VDDA {tail} [expr {$nf / 2}]] [repeat VBP $nf]]]

# Input pair
# Each device in two fingers, ABBA, in a well of its own on the common source
lassign [pair_size xinref xinsig] type w l nf
expect_fingers xinref 2 $nf
next_row $type $w $l tail {
    {0 4 {folda tail foldb tail folda} {REF IN IN REF}}
}

# Folded sinks
# Both in one device, drains first, ABAB on shared sources
lassign [pair_size xsinka xsinkb] type w l nf
set columns {}
for {set k 0} {$k <= 2 * $nf} {incr k} {
    lappend columns [expr {$k % 2 ? "VSSA" : ($k % 4 ? "foldb" : "folda")}]
}
next_row $type $w $l VSSA [list [list 0 [expr {2 * $nf}] $columns [repeat VBN [expr {2 * $nf}]]]]

# Cascodes
lassign [pair_size xcasa xcasb] type w l nf
set x [expr {$nf * ($l + 0.38) / 2.0 + 2.06}]
set output_y [next_row $type $w $l VSSA [list \
    [list -$x $nf [alternate mirror folda $nf] [repeat VCN $nf]] \
    [list $x $nf [alternate foldb OUT $nf] [repeat VCN $nf]]]]

# Mirror cascodes
lassign [pair_size xmcasa xmcasb] type w l nf
set x [expr {$nf * ($l + 0.38) / 2.0 + 2.12}]
next_row $type $w $l VDDA [list \
    [list -$x $nf [alternate mirror topa $nf] [repeat VCP $nf]] \
    [list $x $nf [alternate OUT topb $nf] [repeat VCP $nf]]]

# Mirror
# Both in one device of one finger each, drains outside
lassign [pair_size xtopa xtopb] type w l nf
expect_fingers xtopa 1 $nf
next_row $type $w $l VDDA {
    {0 2 {topa VDDA topb} {mirror mirror}}
}

# Placement capacitor
# Beside the output rows, on the far side from the trunks
set size [capacitor_size xcomp]
capacitor $size [expr {$block(left) - 3.075 - $size / 2.0}] [expr {$output_y + 4}] OUT VSSA
block_finish {IN REF OUT VBN VBP VCN VCP VDDA VSSA}
