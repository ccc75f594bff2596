# Main OTA
# Drawn bottom to top, the NMOS rows, the input pair, then the PMOS rows, so that the folding
# nodes span as few rows as they can. The plus and minus halves of every pair are interleaved in
# one device or mirrored about the block's centre line. The nets shared with the boosters take
# the trunks nearest them.
block_start ota_main 32 {{tail guard INP INN} INP INN tail tailtop CTRL OUTP OUTN GNP GNN GPP GPN SPP SPN SNP SNN
    VBN VBP VCP VDDA VSSA}

# Interleaved drains
# Columns alternate between a shared source and a drain. The drains take the nets of pattern in
# turn, so a pattern such as {A B B A} keeps both devices about one centre.
proc interleave {source pattern drains} {
    set columns {}
    set index 0
    foreach drain $drains {
        lappend columns $source
        lappend columns [lindex $pattern [expr {$index % [llength $pattern]}]]
        incr index
    }
    lappend columns $source
    return $columns
}

# Repeated net
proc repeat {net count} {
    return [lrepeat $count $net]
}

# Fixed sinks, two rows
# 25 fingers a row, drains first. SNP takes 13 fingers in the lower row and SNN 13 in the upper.
set lower {}
set upper {}
for {set k 0} {$k <= 25} {incr k} {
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
set sink_y [next_row nmos 1.6 2 VSSA [list [list 0 25 $lower [repeat VBN 25]]]]
next_row nmos 1.6 2 VSSA [list [list 0 25 $upper [repeat VBN 25]]]

# CMFB sinks
# Five fingers each, drains first, SNP on the outer drain at the left and SNN at the right
next_row nmos 1.6 2 VSSA [list [list 0 10 {SNP VSSA SNN VSSA SNP VSSA SNN VSSA SNP VSSA SNN} [repeat CTRL 10]]]

# NMOS cascodes
# Mirrored pair, sources outside so that the outputs see two drain columns
next_row nmos 6 0.5 VSSA [list \
    [list -5 4 {SNP OUTP SNP OUTP SNP} [repeat GNP 4]] \
    [list 5 4 {SNN OUTN SNN OUTN SNN} [repeat GNN 4]]]

# Input pair
# Common-centroid quad, ABBA over BAAB, in pairs of fingers on shared tail sources. Each row
# ends in a dummy finger with its gate and both sides on the tail, so it is off and shorted.
set dummy tail
next_row pmos 13.3 0.5 tail [list [list 0 10 \
    {tail tail SNN tail SNP tail SNP tail SNN tail tail} \
    [list $dummy INP INP INN INN INN INN INP INP $dummy]]] {INP INN tail}
next_row pmos 13.3 0.5 tail [list [list 0 10 \
    {tail tail SNP tail SNN tail SNN tail SNP tail tail} \
    [list $dummy INN INN INP INP INP INP INN INN $dummy]]] {INN INP tail}

# PMOS cascodes
next_row pmos 8 0.5 VDDA [list \
    [list -7 8 [interleave SPP {OUTP} [repeat x 4]] [repeat GPP 8]] \
    [list 7 8 [interleave SPN {OUTN} [repeat x 4]] [repeat GPN 8]]]

# PMOS sources
# Ten fingers each, interleaved ABBA on shared VDDA sources
set source_y [next_row pmos 3.2 1 VDDA [list [list 0 20 [interleave VDDA {SPP SPN SPN SPP} [repeat x 10]] [repeat VBP 20]]]]

# Tail cascode
next_row pmos 16 0.5 VDDA [list [list 0 8 [interleave tailtop {tail} [repeat x 4]] [repeat VCP 8]]]

# Tail
next_row pmos 3.2 1 VDDA [list [list 0 40 [interleave VDDA {tailtop} [repeat x 20]] [repeat VBP 40]]]

# Placement capacitors
# At the left of the rows they serve, folding nodes to VSSA and PMOS source nodes to VDDA
set x [expr {$block(left) - 11}]
capacitor 13.05 $x [expr {$sink_y + 8}] SNP VSSA
capacitor 13.05 $x [expr {$sink_y + 28}] SNN VSSA
capacitor 14.4 $x [expr {$source_y - 12}] SPP VDDA
capacitor 14.4 $x [expr {$source_y + 8}] SPN VDDA
block_finish {INP INN OUTP OUTN CTRL VBN VBP VCP GNP GNN SNP SNN GPP GPN SPP SPN VDDA VSSA}
