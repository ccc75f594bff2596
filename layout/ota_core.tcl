# Drawn core
# Builds ota_core, the main OTA with its four boosters, from the kit's device generators. Run it
# from the project's root with Magic and the kit's magicrc. It writes build/layout/ota_core.gds.
set here [file normalize [file dirname [info script]]]
file mkdir build/layout
cd build/layout

# Fresh start
# Magic's load reads a cell saved by an earlier run, which would then be drawn over.
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
source $here/draw.tcl

# Sizes
# Each block's devices take their sizes from its cell file.
foreach cell {ota_main boost_n boost_p} {
    read_cell [file join [file dirname $here] cells $cell.spice]
}

# Blocks
source $here/boost_n.tcl
source $here/boost_p.tcl
source $here/ota_main.tcl

# Floorplan
# The main OTA sits at the left with its trunks at its right edge. The boosters stand in one
# column to its right, mirrored so that their trunks face the main OTA's, the NMOS boosters
# beside the folding nodes and the PMOS boosters above them. Every booster has the same trunk
# order, so a net shared by the boosters runs straight up the column.
load ota_core -silent
box 0 0 0 0
lassign $pins(ota_main,box) llx lly urx ury
getcell ota_main child 0 0 parent 0um [grid [expr {-$lly}]]um
identify xota
set column_left [expr {$urx + 4.0}]
set column_x [grid [expr {$column_left + max([lindex $pins(boost_n,box) 2], [lindex $pins(boost_p,box) 2])}]]

# Pins in the core's frame
# Each entry is {x low high} of a trunk.
proc reach {net x low high} {
    global reach
    lappend reach($net) [list $x $low $high]
}
foreach entry $pins(ota_main) {
    lassign $entry net x low high
    reach $net $x [expr {$low - $lly}] [expr {$high - $lly}]
}
set metal5 {}
foreach y $pins(ota_main,metal5) {
    lappend metal5 [expr {$y - $lly}]
}

# Booster column
set cursor 0
foreach {instance cell names} {
    xbnp boost_n {IN SNP REF VREFN OUT DRIVE_GNP}
    xbnn boost_n {IN SNN REF VREFN OUT DRIVE_GNN}
    xbpp boost_p {IN SPP REF VREFP OUT DRIVE_GPP}
    xbpn boost_p {IN SPN REF VREFP OUT DRIVE_GPN}
} {
    lassign $pins($cell,box) llx lly urx ury
    set y [grid [expr {$cursor - $lly}]]
    box 0 0 0 0
    getcell $cell h child 0 0 parent ${column_x}um ${y}um
    identify $instance
    foreach entry $pins($cell) {
        lassign $entry net x low high
        if {[dict exists $names $net]} {set net [dict get $names $net]}
        reach $net [expr {$column_x - $x}] [expr {$y + $low}] [expr {$y + $high}]
    }
    foreach value $pins($cell,metal5) {
        lappend metal5 [expr {$y + $value}]
    }
    set cursor [expr {$cursor + $ury - $lly + 4.0}]
}

# Shared trunks up the column
# Trunks of one net at one x are joined on Metal4 from the lowest to the highest.
proc join_column {net} {
    global reach
    set spans {}
    foreach point $reach($net) {
        lassign $point x low high
        dict lappend spans $x [list $low $high]
    }
    set joined {}
    dict for {x list} $spans {
        set low [tcl::mathfunc::min {*}[lmap s $list {lindex $s 0}]]
        set high [tcl::mathfunc::max {*}[lmap s $list {lindex $s 1}]]
        if {[llength $list] > 1} {
            rect metal4 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        }
        lappend joined [list $x $low $high]
    }
    set reach($net) $joined
}

# Free height for a Metal5 line
# Lines keep 1.4 um from each other and from the blocks' own Metal5.
proc free_height {want low high} {
    global metal5
    for {set step 0} {$step < 400} {incr step} {
        set y [expr {$want + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.7}]
        if {$y < $low || $y > $high} continue
        set clear 1
        foreach {bottom top} $metal5 {
            if {$y + 0.3 > $bottom - 0.5 && $y - 0.3 < $top + 0.5} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lappend metal5 [expr {$y - 0.3}] [expr {$y + 0.3}]
            return $y
        }
    }
    error "no free height for a Metal5 line between $low and $high"
}

# Lines from the main OTA to the column
# Each line sits within 4 um of the span of the column's trunk, which stays inside its own
# block, and the main OTA's trunk, whose x is its own, is carried up or down to meet it.
proc join_across {net} {
    global reach
    lassign [lindex [lsort -real -index 0 $reach($net)] 0] main_x main_low main_high
    set column [lrange [lsort -real -index 0 $reach($net)] 1 end]
    foreach point $column {
        lassign $point x low high
        set want [expr {max($low, min($high, ($main_low + $main_high) / 2.0))}]
        set y [free_height $want [expr {$low - 4.0}] [expr {$high + 4.0}]]
        rect metal4 [expr {$x - 0.25}] [expr {min($low, $y - 0.3)}] \
            [expr {$x + 0.25}] [expr {max($high, $y + 0.3)}]
        rect metal4 [expr {$main_x - 0.25}] [expr {min($main_low, $y - 0.3)}] \
            [expr {$main_x + 0.25}] [expr {max($main_high, $y + 0.3)}]
        rect metal5 [expr {$main_x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        foreach at [list $main_x $x] {
            rect via4 [expr {$at - 0.2}] [expr {$y - 0.25}] [expr {$at + 0.2}] [expr {$y + 0.25}]
        }
        set main_low [expr {min($main_low, $y - 0.3)}]
        set main_high [expr {max($main_high, $y + 0.3)}]
    }
}

# Nets between blocks
foreach net {VBN VBP VCN VCP VDDA VSSA VREFN VREFP} {
    join_column $net
}
foreach net {SNP SNN SPP SPN VBN VBP VCP VDDA VSSA} {
    join_across $net
}

# Ports
# Each port is labelled on a short piece of Metal4 over its first trunk.
foreach net {INP INN OUTP OUTN CTRL VBN VBP VCN VCP VREFN VREFP DRIVE_GNP DRIVE_GNN DRIVE_GPP
        DRIVE_GPN GNP GNN GPP GPN SNP SNN SPP SPN VDDA VSSA} {
    lassign [lindex $reach($net) 0] x low high
    pin $net metal4 [expr {$x - 0.25}] $low [expr {$x + 0.25}] [expr {$low + 1.0}]
}

# Output
select top cell
save ota_core
gds write ota_core.gds
puts "ota_core written to build/layout/ota_core.gds"
quit -noprompt
