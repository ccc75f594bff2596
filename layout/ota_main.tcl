# Main OTA
# Drawn bottom to top, the NMOS rows, the input pair, then the PMOS rows, so that the folding
# nodes span as few rows as they can. The plus and minus halves of every pair are interleaved in
# one device or mirrored about the block's centre line. The input pair's trunks take the first
# slots of the channel, between a guard of the tail and the tail's own trunk, and the outputs'
# trunks stand four slots away. The nets shared with the boosters take the trunks nearest them.
block_start ota_main 32 {{tail guard INP INN} INP INN tail tailtop CTRL OUTP OUTN GNP GNN GPP GPN
    SPP SPN SNP SNN VBN VBP VCP VDDA VSSA}

# Fixed sinks, two rows
# Each row holds half the fingers of both sinks, drains first. SNP takes the outer drain and
# every other drain after it in the lower row, SNN in the upper.
lassign [pair_size xsinkp xsinkn] type w l nf
set lower {}
set upper {}
for {set k 0} {$k <= $nf} {incr k} {
    if {$k % 2} {
        lappend lower VSSA
        lappend upper VSSA
    } elseif {$k % 4 == 0} {
        lappend lower SNP
        lappend upper SNN
    } else {
        lappend lower SNN
        lappend upper SNP
    }
}
set sink_y [next_row $type $w $l VSSA [list [list 0 $nf $lower [repeat VBN $nf]]]]
next_row $type $w $l VSSA [list [list 0 $nf $upper [repeat VBN $nf]]]

# CMFB sinks
# One device of both, drains first, SNP on the outer drain at the left
lassign [pair_size xcmp xcmn] type w l nf
set columns {}
for {set k 0} {$k <= 2 * $nf} {incr k} {
    lappend columns [expr {$k % 2 ? "VSSA" : ($k % 4 ? "SNN" : "SNP")}]
}
next_row $type $w $l VSSA [list [list 0 [expr {2 * $nf}] $columns [repeat CTRL [expr {2 * $nf}]]]]

# NMOS cascodes
# Mirrored pair, sources outside so that the outputs see two drain columns
lassign [pair_size xcasnp xcasnn] type w l nf
set x [expr {$nf * ($l + 0.38) / 2.0 + 3.24}]
next_row $type $w $l VSSA [list \
    [list -$x $nf [alternate SNP OUTP $nf] [repeat GNP $nf]] \
    [list $x $nf [alternate SNN OUTN $nf] [repeat GNN $nf]]]

# Input pair
# Common-centroid quad, ABBA over BAAB, in pairs of fingers on shared tail sources. Each row
# ends in a dummy finger with its gate and both sides on the tail, so it is off and shorted. The
# gate rails of one row mirror the other's, with the dummies' tail rail above both, so each input
# sees the same rails beside it.
lassign [pair_size xinp xinn] type w l nf
expect_fingers xinp 8 $nf
set dummy tail
next_row $type $w $l tail [list [list 0 10 \
    {tail tail SNN tail SNP tail SNP tail SNN tail tail} \
    [list $dummy INP INP INN INN INN INN INP INP $dummy]]] {INP INN tail}
next_row $type $w $l tail [list [list 0 10 \
    {tail tail SNP tail SNN tail SNN tail SNP tail tail} \
    [list $dummy INN INN INP INP INP INP INN INN $dummy]]] {INN INP tail}

# PMOS cascodes
lassign [pair_size xcaspp xcaspn] type w l nf
set x [expr {$nf * ($l + 0.38) / 2.0 + 3.48}]
next_row $type $w $l VDDA [list \
    [list -$x $nf [interleave SPP {OUTP} [expr {$nf / 2}]] [repeat GPP $nf]] \
    [list $x $nf [interleave SPN {OUTN} [expr {$nf / 2}]] [repeat GPN $nf]]]

# PMOS sources
# Both in one device, interleaved ABBA on shared VDDA sources
lassign [pair_size xsrcp xsrcn] type w l nf
set source_y [next_row $type $w $l VDDA [list [list 0 [expr {2 * $nf}] \
    [interleave VDDA {SPP SPN SPN SPP} $nf] [repeat VBP [expr {2 * $nf}]]]]]

# Tail cascode
lassign [device_size xtailcas] type w l nf
next_row $type $w $l VDDA [list [list 0 $nf [interleave tailtop {tail} [expr {$nf / 2}]] [repeat VCP $nf]]]

# Tail
lassign [device_size xtail] type w l nf
next_row $type $w $l VDDA [list [list 0 $nf [interleave VDDA {tailtop} [expr {$nf / 2}]] [repeat VBP $nf]]]

# Placement capacitors
# At the left of the rows they serve, folding nodes to VSSA and PMOS source nodes to VDDA
set fold [capacitor_size xcfoldp]
set source [capacitor_size xcsrcp]
if {[capacitor_size xcfoldn] != $fold || [capacitor_size xcsrcn] != $source} {
    error "ota_main: the placement capacitors of a pair differ in size"
}
set x [expr {$block(left) - 3.8 - max($fold, $source) / 2.0}]
capacitor $fold $x [expr {$sink_y + 8}] SNP VSSA
capacitor $fold $x [expr {$sink_y + 14.95 + $fold}] SNN VSSA
capacitor $source $x [expr {$source_y + 2.4 - $source}] SPP VDDA
capacitor $source $x [expr {$source_y + 8}] SPN VDDA
block_finish {INP INN OUTP OUTN CTRL VBN VBP VCP GNP GNN SNP SNN GPP GPN SPP SPN VDDA VSSA}
