# Series MOSFET stack: one diffusion strip under N gates, contacted at its two ends only

namespace eval stack {
    # sky130 rules, um
    variable contact 0.17
    variable diff_enclosure 0.06
    variable gate_to_contact_centre 0.145
    variable poly_space 0.21
    variable poly_endcap 0.13
    # strip edge to the gate bar's contact centre, as in the kit's pfet generator
    variable poly_contact_offset 0.32
    variable poly_contact_enclosure 0.08
    variable li_enclosure 0.08
    variable m1_enclosure_short 0.03
    variable m1_enclosure_long 0.06
    variable well_enclosure 0.18
    # keeps the gate bar's li and metal1 clear of the end contacts
    variable bar_inset 0.3

    variable types {
        nfet_01v8_lvt {diff ndiff diff_contact ndc gate nfetlvt well {}}
        pfet_01v8_lvt {diff pdiff diff_contact pdc gate pfetlvt well nwell}
    }
}

proc stack::rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %di [expr {round($v * 200)}]}]
    paint $layer
}

# from the strip's one end to the centre of its contact
proc stack::end {} {
    variable diff_enclosure
    variable contact
    return [expr {$diff_enclosure + $contact / 2.0}]
}

proc stack::length {l n} {
    variable gate_to_contact_centre
    variable poly_space
    return [expr {2 * ([end] + $gate_to_contact_centre) + $n * $l + ($n - 1) * $poly_space}]
}

# Draws the stack into a new cell named CELL and returns its geometry in um, origin at
# the left end of the strip, y = 0 on the strip's centre line:
#   length, left and right (x of the end contacts), bar (y of the gate bar's centre line),
#   gate_left and gate_right (x span of the gate bar's metal1), top and bottom (poly).
# The gate bar lies above the strip. Tie is none, left or right: the end whose contact
# joins the gate net in metal1, for a diode-connected stack.
proc stack::draw {cell model w l n {tie none}} {
    variable contact
    variable diff_enclosure
    variable gate_to_contact_centre
    variable poly_space
    variable poly_endcap
    variable poly_contact_offset
    variable poly_contact_enclosure
    variable li_enclosure
    variable m1_enclosure_short
    variable m1_enclosure_long
    variable well_enclosure
    variable bar_inset
    variable types

    if {![dict exists $types $model]} {
        error "stack: no layers for $model"
    }
    if {![string is integer -strict $n] || $n < 1 || !([string is double -strict $w] && $w > 0)
            || !([string is double -strict $l] && $l > 0)} {
        error "stack: $n gates of $w by $l"
    }
    lassign [lmap key {diff diff_contact gate well} {dict get $types $model $key}] \
        diff diff_contact gate well
    set half_contact [expr {$contact / 2.0}]
    set length [length $l $n]
    set left [end]
    set right [expr {$length - $left}]
    set gate_first [expr {$left + $gate_to_contact_centre}]
    set gate_last [expr {$length - $gate_first}]
    set top [expr {$w / 2.0}]
    set bar [expr {$top + $poly_contact_offset}]
    set bar_low [expr {$bar - $half_contact - $poly_contact_enclosure}]
    set bar_high [expr {$bar + $half_contact + $poly_contact_enclosure}]
    set bottom [expr {-$top - $poly_endcap}]

    cellname create $cell
    pushstack $cell

    # strip and gates
    rect $diff 0 -$top $length $top
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$gate_first + $i * ($l + $poly_space)}]
        rect poly $x $bottom [expr {$x + $l}] $bar_high
    }
    rect poly $gate_first $bar_low $gate_last $bar_high

    # end contacts
    foreach x [list $left $right] {
        set x1 [expr {$x - $half_contact}]
        set x2 [expr {$x + $half_contact}]
        set y [expr {$top - $diff_enclosure}]
        rect mcon $x1 -$y $x2 $y
        rect $diff_contact $x1 -$y $x2 $y
        rect li $x1 [expr {-$y - $li_enclosure}] $x2 [expr {$y + $li_enclosure}]
        rect m1 [expr {$x1 - $m1_enclosure_short}] [expr {-$y - $m1_enclosure_long}] \
            [expr {$x2 + $m1_enclosure_short}] [expr {$y + $m1_enclosure_long}]
    }

    # gate bar, contacted along all gates
    set x1 [expr {$gate_first + $bar_inset}]
    set x2 [expr {$gate_last - $bar_inset}]
    set y1 [expr {$bar - $half_contact}]
    set y2 [expr {$bar + $half_contact}]
    rect mcon $x1 $y1 $x2 $y2
    rect pc $x1 $y1 $x2 $y2
    rect li [expr {$x1 - $li_enclosure}] $y1 [expr {$x2 + $li_enclosure}] $y2
    set m1_low [expr {$y1 - $m1_enclosure_short}]
    set m1_high [expr {$y2 + $m1_enclosure_short}]
    set gate_left [expr {$x1 - $m1_enclosure_long}]
    set gate_right [expr {$x2 + $m1_enclosure_long}]
    rect m1 $gate_left $m1_low $gate_right $m1_high

    # channels last, so that the contacts do not cut them
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$gate_first + $i * ($l + $poly_space)}]
        rect $gate $x -$top [expr {$x + $l}] $top
    }

    if {$tie ne "none"} {
        set x [expr {$tie eq "left" ? $left : $right}]
        set x1 [expr {$x - $half_contact - $m1_enclosure_short}]
        set x2 [expr {$x + $half_contact + $m1_enclosure_short}]
        rect m1 $x1 0 $x2 $m1_high
        rect m1 [expr {min($x1, $gate_left)}] $m1_low [expr {max($x2, $gate_right)}] $m1_high
    }

    if {$well ne ""} {
        rect $well -$well_enclosure [expr {-$top - $well_enclosure}] \
            [expr {$length + $well_enclosure}] [expr {$bar_high + $well_enclosure}]
    }

    popstack
    return [dict create length $length left $left right $right bar $bar \
        gate_left $gate_left gate_right $gate_right top $bar_high bottom $bottom]
}
