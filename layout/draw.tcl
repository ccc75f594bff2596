# Drawing steps for the core
# Shared by the block scripts. Every device comes from the kit's generators. A row holds devices
# of one type and width side by side, and each net of the row gets one Metal3 rail across it. The
# rails end on Metal4 trunks in a channel at the right of the block, one trunk per net.

# Sizes from the schematic
# Every device and capacitor takes its model and sizes from the instance lines of the block's
# cell file, so that a size is typed once and LVS checks the drawing against it. Sizes are kept
# in um.
proc read_cell {path} {
    global sizes
    if {![file readable $path]} {
        error "cell file $path is missing"
    }
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    # Instance lines of each subcircuit
    set cell {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $fields 0]
        if {$head eq ".subckt"} {
            set cell [lindex $fields 1]
        } elseif {$head eq ".ends"} {
            set cell {}
        } elseif {$cell ne {} && [string index $head 0] eq "x"} {
            set values [dict create ng 1]
            set model {}
            foreach field [lrange $fields 1 end] {
                if {[regexp {^([a-z]+)=(.+)$} $field -> key value]} {
                    dict set values $key $value
                } else {
                    set model $field
                }
            }
            dict set values model $model
            set sizes($cell,$head) $values
        }
    }
}

# Length in um
proc microns {value} {
    if {![regexp {^([0-9.]+(?:e[-+]?[0-9]+)?)(u|n|m|)$} $value -> number unit]} {
        error "size $value is not a length"
    }
    return [expr {$number * [dict get {u 1.0 n 0.001 m 1000.0 {} 1e6} $unit]}]
}

# Sizes of one device of the block
# Returns {type w l nf}, with the type nmos or pmos, w per finger and nf the fingers the layout
# draws. Split draws each schematic finger as that many fingers.
proc device_size {instance {split 1}} {
    global block sizes
    set key $block(name),[string tolower $instance]
    if {![info exists sizes($key)]} {
        error "$block(name): no device $instance in its cell file"
    }
    set values $sizes($key)
    if {![regexp {^sg13_hv_(nmos|pmos)$} [dict get $values model] -> type]} {
        error "$block(name): $instance is a [dict get $values model], not an hv MOS"
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "$block(name): $instance has no $key"
        }
    }
    set nf [expr {[dict get $values ng] * $split}]
    set w [expr {[microns [dict get $values w]] / $nf}]
    return [list $type [grid $w] [microns [dict get $values l]] $nf]
}

# Sizes of a matched pair
# Both halves must have one size, since a row draws one width and length.
proc pair_size {first second {split 1}} {
    global block
    set size [device_size $first $split]
    if {[device_size $second $split] ne $size} {
        error "$block(name): $first and $second differ in size, which one row cannot draw"
    }
    return $size
}

# Fingers a pattern draws, against the schematic
proc expect_fingers {instance drawn nf} {
    global block
    if {$drawn != $nf} {
        error "$block(name): the pattern of $instance draws $drawn fingers, its cell line asks for $nf"
    }
}

# Side of a MIM capacitor in um
proc capacitor_size {instance} {
    global block sizes
    set key $block(name),[string tolower $instance]
    if {![info exists sizes($key)]} {
        error "$block(name): no capacitor $instance in its cell file"
    }
    set values $sizes($key)
    if {[dict get $values model] ne "cap_cmim"} {
        error "$block(name): $instance is a [dict get $values model], not a cap_cmim"
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "$block(name): $instance has no $key"
        }
    }
    set w [microns [dict get $values w]]
    if {[microns [dict get $values l]] != $w} {
        error "$block(name): $instance is not square, which the placement assumes"
    }
    return $w
}

# Interleaved drains
# Columns alternate between a shared source and a drain. The drains take the nets of pattern in
# turn, so a pattern such as {A B B A} keeps both devices about one centre.
proc interleave {source pattern drains} {
    set columns {}
    for {set index 0} {$index < $drains} {incr index} {
        lappend columns $source
        lappend columns [lindex $pattern [expr {$index % [llength $pattern]}]]
    }
    lappend columns $source
    return $columns
}

# Alternating columns
# Nets first and second in turn over the columns of nf fingers, first at the left
proc alternate {first second nf} {
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $second : $first}]
    }
    return $columns
}

# Repeated net
proc repeat {net count} {
    return [lrepeat $count $net]
}

# Grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Rectangle on one layer
proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Port label on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Block state
# Each block starts with the x of its trunk channel. Nets in order take the first trunks in that
# order, and other nets follow in the order they appear. An entry {NET guard A B} of order takes
# its slot for a guard of NET beside the trunks of A and B.
proc block_start {name channel_x {order {}}} {
    global block
    array unset block
    set block(name) $name
    set block(channel) $channel_x
    set block(next) 0
    set block(nets) {}
    set block(count) 0
    set block(cursor) 0
    set block(metal5) {}
    set block(left) 0
    set block(guards) {}
    load $name -silent
    box 0 0 0 0
    foreach entry $order {
        if {[lindex $entry 1] eq "guard"} {
            lappend block(guards) [list [lindex $entry 0] \
                [expr {$block(channel) + $block(next) * 1.6}] [lrange $entry 2 end]]
            incr block(next)
        } else {
            trunk_x $entry
        }
    }
}

# Trunk of a net
proc trunk_x {net} {
    global block
    if {![info exists block(x,$net)]} {
        set block(x,$net) [expr {$block(channel) + $block(next) * 1.6}]
        set block(y,$net) {}
        incr block(next)
        lappend block(nets) $net
    }
    return $block(x,$net)
}

# Rail from a left end to its trunk
# The rail runs on Metal3 and drops onto the trunk through Via3.
proc rail {net x_left y height} {
    global block
    set x [trunk_x $net]
    set half [expr {$height / 2.0}]
    rect metal3 $x_left [expr {$y - $half}] [expr {$x + 0.35}] [expr {$y + $half}]
    rect via3 [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    lappend block(y,$net) $y
    lappend block(rails,$net) [list $x_left $y $height]
}

# Guard of a pair of trunks
# A Metal4 line of a quiet net in the trunk slot beside a pair, as long as the pair's trunks, so
# that both trunks of the pair see a trunk on each side. It takes that net's rails which pass
# under it through Via3.
proc guard {net x guarded} {
    global block
    set low 1e9
    set high -1e9
    foreach name $guarded {
        set low [tcl::mathfunc::min $low {*}$block(y,$name)]
        set high [tcl::mathfunc::max $high {*}$block(y,$name)]
    }
    set joined 0
    foreach entry $block(rails,$net) {
        lassign $entry x_left y height
        if {$x_left < $x - 0.2 && $y >= $low && $y <= $high} {
            set half [expr {$height / 2.0}]
            rect via3 [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
            incr joined
        }
    }
    if {$joined == 0} {
        error "$block(name): no rail of $net passes under its guard at $x"
    }
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
}

# Finished trunks
# Each trunk runs on Metal4 from its lowest rail to its highest. The trunks of the block's ports
# are kept, with their spans, for the level above.
proc block_finish {ports} {
    global block pins
    set pins($block(name)) {}
    foreach entry $block(guards) {
        guard {*}$entry
    }
    foreach net $block(nets) {
        if {[llength $block(y,$net)] == 0} {
            error "$block(name): net $net has no rail"
        }
        set x $block(x,$net)
        set low [expr {[tcl::mathfunc::min {*}$block(y,$net)] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$block(y,$net)] + 0.3}]
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        if {$net in $ports} {
            lappend pins($block(name)) [list $net $x $low $high]
        }
    }
    foreach net $ports {
        if {$net ni $block(nets)} {
            error "$block(name): port $net has no trunk"
        }
    }
    set pins($block(name),metal5) $block(metal5)
    select top cell
    set pins($block(name),box) [box values]
    save $block(name)
}

# One generated device
# The generator draws a device centred on its origin, with its fingers across x and its guard
# ring around it. Gate contacts at both ends keep it symmetric about its centre line. With the
# lower contacts left out, the generator draws the ring too near the gate ends for pSD.j.
proc device {type w l nf x y} {
    global block
    incr block(count)
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf \
        guard 1 topc 1 botc 1]
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify device$block(count)
}

# One row of devices
# Each entry of devices is {x nf columns gates}: the device's centre, its fingers, the net of
# each source or drain column from left to right, and the net of each finger's gate. All
# devices of a row have one type, width, length and bulk net. Gate rails stack upwards in the
# order the gates first appear, or in gate_order where given. Returns the row's height.
proc row {y type w l bulk devices {gate_order {}}} {
    global block
    set pitch [expr {$l + 0.38}]

    # Nets of the columns and gates
    set column_nets {}
    set gate_nets {}
    foreach entry $devices {
        lassign $entry x nf columns gates
        foreach net $columns {
            if {$net ni $column_nets} {lappend column_nets $net}
        }
        foreach net $gates {
            if {$net ni $gate_nets} {lappend gate_nets $net}
        }
    }
    if {[llength $gate_order]} {
        if {[lsort $gate_order] ne [lsort $gate_nets]} {
            error "row at $y: gate order $gate_order does not hold the gates $gate_nets"
        }
        set gate_nets $gate_order
    }

    # Rail order
    # The net with the most columns, the shared source, takes the middle slot, so that it stands
    # between two drains that would otherwise couple.
    set counts {}
    foreach net $column_nets {
        set count 0
        foreach entry $devices {
            foreach column [lindex $entry 2] {
                if {$column eq $net} {incr count}
            }
        }
        lappend counts [list $net $count]
    }
    set shared [lindex [lsort -integer -decreasing -index 1 $counts] 0 0]
    set others [lsearch -all -inline -not -exact $column_nets $shared]
    set middle_slot [expr {[llength $others] / 2}]
    set column_nets [linsert $others $middle_slot $shared]

    # Rail slots over the diffusion
    # The columns' Metal2 spans the width less 0.03 um at each end. Rails are kept thin so that
    # neighbours stand apart.
    set span [expr {$w - 0.2}]
    set middle $y
    set slots [llength $column_nets]
    set slot_pitch [expr {$span / $slots}]
    set rail_height [expr {min(0.4, $slot_pitch - 0.25)}]
    if {$rail_height < 0.2} {
        error "row at $y: [llength $column_nets] nets do not fit across $w um"
    }

    # Devices and their columns
    set left 1e9
    foreach entry $devices {
        lassign $entry x nf
        set left [expr {min($left, $x - $nf * $pitch / 2.0 - 0.39)}]
    }
    foreach entry $devices {
        lassign $entry x nf columns gates
        if {[llength $columns] != $nf + 1 || [llength $gates] != $nf} {
            error "row at $y: device at $x needs [expr {$nf + 1}] columns and $nf gates"
        }
        device $type $w $l $nf $x $y

        # Columns onto their rails
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $columns $k]
            set slot [lsearch $column_nets $net]
            set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            if {![info exists start($net)] || $cx - 0.2 < $start($net)} {
                set start($net) [expr {$cx - 0.2}]
            }
            set cy [expr {$middle - $span / 2.0 + ($slot + 0.5) * $slot_pitch}]
            rect via2 [expr {$cx - 0.1}] [expr {$cy - $rail_height / 2.0}] \
                [expr {$cx + 0.1}] [expr {$cy + $rail_height / 2.0}]
        }

        # Gates up to their rails
        # Each top gate contact is carried up on Metal2 past the guard ring.
        set half_pad [expr {max(0.14, ($l - 0.22) / 2.0)}]
        for {set j 0} {$j < $nf} {incr j} {
            set net [lindex $gates $j]
            set slot [lsearch $gate_nets $net]
            set gx [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
            if {![info exists gate_start($net)] || $gx - 0.2 < $gate_start($net)} {
                set gate_start($net) [expr {$gx - 0.2}]
            }
            set pad_y [expr {$middle + $w / 2.0 + 0.075}]
            set gy [expr {$y + $w / 2.0 + 1.3 + $slot * 1.0}]
            rect metal2 [expr {$gx - $half_pad}] $pad_y [expr {$gx + $half_pad}] [expr {$gy + 0.15}]
            rect via2 [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] [expr {$gy + 0.15}]
        }

        # Lower gate contacts
        # They join nothing, so each gets more Metal2 for the minimum area (M2.d).
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
            set pad_y [expr {$middle - $w / 2.0 - 0.075}]
            rect metal2 [expr {$gx - $half_pad}] [expr {$pad_y - 0.6}] [expr {$gx + $half_pad}] $pad_y
        }

        # Guard ring onto the bulk rail
        # Two short Metal1 tabs below the ring's corners carry the vias. A tab along the whole
        # ring would make it a wide line, which then needs 0.22 um to the gate contacts (M1.e).
        set ring_x [expr {$nf * $pitch / 2.0 + 0.59}]
        set ring_y [expr {$y - $w / 2.0 - 0.51}]
        foreach side {-1 1} {
            set outer [expr {$x + $side * $ring_x}]
            set inner [expr {$outer - $side * 0.5}]
            rect metal1 $outer [expr {$ring_y - 0.9}] $inner $ring_y
            rect via1 [expr {$outer - $side * 0.05}] [expr {$ring_y - 0.85}] \
                [expr {$inner + $side * 0.05}] [expr {$ring_y - 0.45}]
            rect via2 [expr {$outer - $side * 0.05}] [expr {$ring_y - 0.85}] \
                [expr {$inner + $side * 0.05}] [expr {$ring_y - 0.45}]
        }
    }

    set block(left) [expr {min($block(left), $left - 0.4)}]

    # Rails
    # Each rail starts at its net's first column or gate, and the bulk rail at the row's start.
    set index 0
    foreach net $column_nets {
        set cy [expr {$middle - $span / 2.0 + ($index + 0.5) * $slot_pitch}]
        rail $net $start($net) $cy $rail_height
        incr index
    }
    set index 0
    foreach net $gate_nets {
        rail $net $gate_start($net) [expr {$y + $w / 2.0 + 1.3 + $index * 1.0}] 0.3
        incr index
    }
    rail $bulk $left [expr {$y - $w / 2.0 - 1.16}] 0.4

    # Height above and below the centre
    return [list [expr {$w / 2.0 + 1.3 + [llength $gate_nets] * 1.0}] [expr {$w / 2.0 + 1.5}]]
}

# Rows stacked upwards
# Returns the row's centre.
proc next_row {type w l bulk devices {gate_order {}}} {
    global block
    set y [expr {$block(cursor) + $w / 2.0 + 1.5}]
    lassign [row $y $type $w $l $bulk $devices $gate_order] above below
    set block(cursor) [expr {$y + $above + 2.5}]
    return $y
}

# MIM capacitor
# Centred on x and y. The top plate leaves on TopMetal1 and the bottom plate on Metal5, each to
# its own trunk, and both may cross the rows.
proc capacitor {size x y top bottom} {
    global block
    incr block(count)
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify capacitor$block(count)

    # Top plate
    set tx [trunk_x $top]
    set ty [expr {$y + $size / 2.0 - 1.2}]
    rect metal6 $x [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    rect metal5 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    lappend block(metal5) [expr {$ty - 1.0}] [expr {$ty + 1.0}]
    rect via5 [expr {$tx - 0.6}] [expr {$ty - 0.6}] [expr {$tx + 0.6}] [expr {$ty + 0.6}]
    rect via4 [expr {$tx - 0.2}] [expr {$ty - 0.6}] [expr {$tx + 0.2}] [expr {$ty + 0.6}]
    lappend block(y,$top) $ty

    # Bottom plate
    set bx [trunk_x $bottom]
    set by [expr {$y - $size / 2.0}]
    rect metal5 $x [expr {$by - 0.5}] [expr {$bx + 0.5}] [expr {$by + 0.5}]
    lappend block(metal5) [expr {$by - 0.5}] [expr {$by + 0.5}]
    rect via4 [expr {$bx - 0.2}] [expr {$by - 0.4}] [expr {$bx + 0.2}] [expr {$by + 0.4}]
    lappend block(y,$bottom) $by
}
