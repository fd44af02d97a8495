# Degeneration stacks, folded into rows of strips beside the mirror stacks they degenerate

# Segments in each row, near row first: as many as fit in SPAN um, the remainder in the last row
proc fold {name span} {
    set l [size $name l]
    set one [stack::length $l 1]
    if {$one > $span + 1e-6} {
        error "$name: one segment is longer than the $span um beside it"
    }
    set most [expr {int(($span - $one) / ($l + $stack::poly_space) + 1e-6) + 1}]
    set rows {}
    for {set left [size $name series]} {$left > 0} {incr left -$most} {
        lappend rows [expr {min($left, $most)}]
    }
    return $rows
}

# heights of COUNT rows from Y, one fold pitch apart in DIRECTION (1 up, -1 down)
proc fold_rows {y count direction} {
    global fold_pitch
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ys [expr {$y + $direction * $i * $fold_pitch}]
    }
    return $ys
}

# the most rows that any of the named stacks takes
proc fold_count {args} {
    global folds
    return [tcl::mathfunc::max {*}[lmap name $args {llength [dict get $folds $name]}]]
}

# Draws stack NAME folded into ROWS (segments per row, near row first) at the heights YS. SIDE
# is the side of the block that the rows line up on, and EDGE the x of their outer ends. The drain
# is the outer end of the near row; the rows then run inward and outward by turns, joined in metal1
# at their ends. A short last row that is entered from the inside is reached along its own centre
# line, beyond its inner end.
# Returns the drain and the source as {x y}, and in gates the points a pad in from the outer end
# of every gate bar.
proc snake {name rows side edge ys} {
    global pad
    set gates {}
    set index 0
    foreach count $rows {
        set y [lindex $ys $index]
        if {$side eq "left"} {
            set strip [strip $name olive_ref_${name}_$count ${name}_$index $count $edge $y]
            set outer [dict get $strip left]
            set inner [dict get $strip right]
            lappend gates [list [expr {[dict get $strip gate_left] + $pad}] [dict get $strip bar]]
        } else {
            set x [expr {$edge - [stack::length [size $name l] $count]}]
            set strip [strip $name olive_ref_${name}_$count ${name}_$index $count $x $y]
            set outer [dict get $strip right]
            set inner [dict get $strip left]
            lappend gates [list [expr {[dict get $strip gate_right] - $pad}] [dict get $strip bar]]
        }

        # even rows are entered at their outer end
        set inward [expr {$index % 2 == 1}]
        set entry [expr {$inward ? $inner : $outer}]
        if {$index == 0} {
            set drain [list $entry $y]
        } else {
            drop $exit $y $entry
        }
        set exit [list [expr {$inward ? $outer : $inner}] $y]
        incr index
    }
    return [dict create drain $drain source $exit gates $gates]
}

# metal1 from POINT straight up or down to the height Y, then along it to X
proc drop {point y {x ""}} {
    global wire
    lassign $point from_x from_y
    vwire m1 $from_x $from_y $y $wire
    if {$x ne "" && abs($x - $from_x) > 1e-6} {
        hwire m1 $from_x $x $y $wire
    }
}

# VSS onto gate bars: a via on each point, metal2 out to the spine at SPINE_X and the spine
# down to BOTTOM
proc tie_gates {points spine_x bottom} {
    global pad
    set top $bottom
    foreach point $points {
        lassign $point x y
        via via1 $x $y
        hwire m2 $spine_x $x $y $pad
        set top [expr {max($top, $y)}]
    }
    via via1 $spine_x $bottom
    vwire m2 $spine_x $bottom $top $pad
}

# Fails when a vertical metal2 wire at X comes within spacing of the VSS wire from SPINE_X to
# any of the gate points
proc keep_clear {what x points spine_x} {
    global pad m1_space
    set reach [expr {$pad + $m1_space - 1e-6}]
    foreach point $points {
        set low [expr {min($spine_x, [lindex $point 0])}]
        set high [expr {max($spine_x, [lindex $point 0])}]
        if {$x > $low - $reach && $x < $high + $reach} {
            error "$what at $x um runs into the VSS wire to the gate bar at [lindex $point 0] um"
        }
    }
}
