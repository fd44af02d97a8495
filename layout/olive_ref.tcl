# olive_ref layout, drawn by Magic into the top cell olive_ref; writes olive_ref.gds here

set here [file dirname [file normalize [info script]]]

# OLIVE_SIZES draws another set of sizes; a relative path is taken from the project's root
set sizes_file design/olive_ref/sizes.tcl
if {[info exists env(OLIVE_SIZES)] && $env(OLIVE_SIZES) ne ""} {
    set sizes_file $env(OLIVE_SIZES)
}
source [file join $here .. $sizes_file]
source [file join $here stack.tcl]
source [file join $here degeneration.tcl]

# um
set margin 1.0
set tap_width 0.6
set ring_metal 0.5
set well_overhang 0.4
set wire 0.3
set stripe 0.23
set pad 0.4
set m1_space 0.14
set track_pitch 0.9
set stripe_clear 0.8
set riser_pitch 1.0
set msi_pitch 2.0
set line_pitch 0.7
set fold_space 0.4
set cap_m3_space 1.4

proc size {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

proc internal {value} {
    return [format %di [expr {round($value * 200)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Magic's via sizes include the minimum metal enclosure of the cut
proc via {cut x y} {
    global pad
    lassign [dict get {via1 {m1 m2 0.26} via2 {m2 m3 0.28} via3 {m3 m4 0.32}} $cut] below above size
    rect $cut [expr {$x - $size / 2.0}] [expr {$y - $size / 2.0}] \
        [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]
    foreach layer [list $below $above] {
        rect $layer [expr {$x - $pad / 2.0}] [expr {$y - $pad / 2.0}] \
            [expr {$x + $pad / 2.0}] [expr {$y + $pad / 2.0}]
    }
}

# metal2 from a via1 at (x, y1) to a via2 on a bus track at y2
proc riser {x y1 y2} {
    global pad
    via via1 $x $y1
    vwire m2 $x $y1 $y2 $pad
    via via2 $x $y2
}

proc place {cell name x y} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [internal $x] [internal $y]]
    select cell $instance
    identify $name
    select clear
}

proc cell_bbox {cell {types {}}} {
    pushstack $cell
    select top cell
    if {$types eq ""} {
        set bbox [box values]
    } else {
        select clear
        select area $types
        set bbox [select bbox]
    }
    select clear
    popstack
    return [lmap v $bbox {expr {$v / 200.0}}]
}

# Kit MOSFET cell for device NAME; measures, relative to the centre of its diffusion,
# the left edge of its gates, its gate contacts and its extent above and below.
proc mos_cell {name args} {
    global mos_cells
    if {[info exists mos_cells($name)]} {
        return $mos_cells($name)
    }
    set model [size $name model]
    set channel [dict get {nfet_01v8_lvt nfetlvt pfet_01v8_lvt pfetlvt pfet_01v8 pfet} $model]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w [size $name w] l [size $name l] \
        nf [size $name parallel] guard 0 {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete

    lassign [cell_bbox $cell $channel] gx1 gy1 gx2 gy2
    lassign [cell_bbox $cell pc] px1 py1 px2 py2
    lassign [cell_bbox $cell] bx1 by1 bx2 by2
    set dy [expr {($gy1 + $gy2) / 2.0}]
    set half_contact [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    set mos_cells($name) [dict create cell $cell dy $dy gate_left $gx1 \
        gate [expr {$py2 - $half_contact - $dy}] bottom_gate [expr {$py1 + $half_contact - $dy}] \
        above [expr {$by2 - $dy}] below [expr {$dy - $by1}]]
    return $mos_cells($name)
}

# Places device NAME with the centre of its diffusion at (x, y). Returns the x of its
# source and drain contacts, left to right, the y of its top and bottom gate contacts,
# and its top and bottom.
proc mos {name x y args} {
    set made [mos_cell $name {*}$args]
    place [dict get $made cell] $name $x [expr {$y - [dict get $made dy]}]
    set to_contact [dict get $sky130::ruleset gate_to_diffcont]
    set l [size $name l]
    set contacts {}
    for {set j 0} {$j <= [size $name parallel]} {incr j} {
        lappend contacts [expr {$x + [dict get $made gate_left] - $to_contact + $j * ($l + 2 * $to_contact)}]
    }
    return [dict create contacts $contacts \
        gate [expr {$y + [dict get $made gate]}] bottom_gate [expr {$y + [dict get $made bottom_gate]}] \
        top [expr {$y + [dict get $made above]}] bottom [expr {$y - [dict get $made below]}]]
}

# even and odd contacts of a multi-finger device
proc alternate {contacts} {
    set even {}
    set odd {}
    foreach {first second} $contacts {
        lappend even $first
        if {$second ne ""} {
            lappend odd $second
        }
    }
    return [list $even $odd]
}

proc gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc gate_centre {device} {
    lassign [dict get $device contacts] first second
    return [expr {($first + $second) / 2.0}]
}

# Stack of COUNT segments of device NAME, drawn once as CELL; returns its geometry in the cell
proc strip_cell {name cell count {tie none}} {
    global strips
    if {![dict exists $strips $cell]} {
        dict set strips $cell [stack::draw $cell [size $name model] [size $name w] [size $name l] $count $tie]
    }
    return [dict get $strips $cell]
}

# The stack CELL placed as INSTANCE with the left end of its strip at (x, y); returns its geometry
# in the top cell, with its gate bar as the one span in bars
proc strip {name cell instance count x y {tie none}} {
    set geometry [strip_cell $name $cell $count $tie]
    place $cell $instance $x $y
    foreach key {left right gate_left gate_right} {
        dict set geometry $key [expr {[dict get $geometry $key] + $x}]
    }
    foreach key {bar top bottom} {
        dict set geometry $key [expr {[dict get $geometry $key] + $y}]
    }
    dict set geometry bars [list [list [dict get $geometry gate_left] [dict get $geometry gate_right]]]
    return $geometry
}

# Series stack NAME from stack.tcl with the left end of its strip at (x, y); returns its
# geometry in the top cell. The trimmed device is drawn as two stacks, its fixed part at the
# drain end, joined in metal1 at the tap; its geometry also holds the tap's x.
proc series {name x y {tie none}} {
    global trim drain_ends stripe_clear stripe wire
    if {$name ne [dict get $trim device]} {
        return [strip $name olive_ref_$name $name [size $name series] $x $y $tie]
    }
    set parts {}
    foreach part {fixed bridge} {
        if {[dict get $trim $part] > 0} {
            lappend parts $part
        }
    }
    if {[dict get $drain_ends $name] eq "right"} {
        set parts [lreverse $parts]
    }
    set drawn {}
    foreach part $parts {
        set part_tie none
        if {($tie eq "left" && $part eq [lindex $parts 0]) || ($tie eq "right" && $part eq [lindex $parts end])} {
            set part_tie $tie
        }
        set geometry [strip $name olive_ref_${name}_$part ${name}_$part [dict get $trim $part] $x $y $part_tie]
        lappend drawn $geometry
        set x [expr {[dict get $geometry right] + [stack::end] + $stripe_clear}]
    }

    set first [lindex $drawn 0]
    set last [lindex $drawn end]
    set geometry [dict merge $first [dict create length [series_length $name] right [dict get $last right] \
        gate_right [dict get $last gate_right] bars [concat {*}[lmap part $drawn {dict get $part bars}]]]]
    if {[llength $drawn] == 2} {
        hwire m1 [dict get $first right] [dict get $last left] $y $wire
        hwire m1 [dict get $first gate_right] [dict get $last gate_left] [dict get $first bar] $stripe
        dict set geometry tap [expr {([dict get $first right] + [dict get $last left]) / 2.0}]
    } else {
        dict set geometry tap [dict get $geometry [dict get $drain_ends $name]]
    }
    return $geometry
}

proc series_length {name} {
    global trim stripe_clear
    if {$name ne [dict get $trim device]} {
        return [stack::length [size $name l] [size $name series]]
    }
    set length [stack::length [size $name l] [dict get $trim bridge]]
    if {[dict get $trim fixed] > 0} {
        set length [expr {$length + $stripe_clear + [stack::length [size $name l] [dict get $trim fixed]]}]
    }
    return $length
}

# Spans, a pad inside their ends, on the gate bars of every given stack
proc bar_spans {stacks} {
    global pad
    set spans {{-1e9 1e9}}
    foreach stack $stacks {
        set next {}
        foreach span $spans {
            lassign $span left right
            foreach bar [dict get $stack bars] {
                lassign $bar bar_left bar_right
                set low [expr {max($left, $bar_left + $pad)}]
                set high [expr {min($right, $bar_right - $pad)}]
                if {$low <= $high} {
                    lappend next [list $low $high]
                }
            }
        }
        set spans $next
    }
    return $spans
}

# Leftmost x on the gate bars of all the given stacks where a metal2 wire keeps clear of the
# wires at the x in avoid; empty when there is none
proc shared_bar {stacks {avoid {}}} {
    global pad m1_space
    set clear [expr {$pad + $m1_space}]
    set found {}
    foreach span [bar_spans $stacks] {
        lassign $span left right
        foreach x [lsort -real [concat $left [lmap other $avoid {expr {$other + $clear}}]]] {
            if {$x < $left || $x > $right} {
                continue
            }
            set free 1
            foreach other $avoid {
                if {abs($other - $x) < $clear - 1e-6} {
                    set free 0
                }
            }
            if {$free} {
                lappend found $x
                break
            }
        }
    }
    if {$found eq ""} {
        return ""
    }
    return [tcl::mathfunc::min {*}$found]
}

# x on the gate bar of STACK nearest to x
proc on_bar {stack x} {
    set best ""
    foreach span [bar_spans [list $stack]] {
        lassign $span left right
        set nearest [expr {min(max($x, $left), $right)}]
        if {$best eq "" || abs($nearest - $x) < abs($best - $x)} {
            set best $nearest
        }
    }
    return $best
}

# x inside the gate bars of all the given stacks, clear of their ends by a pad
proc on_bars {args} {
    global pad
    set left [tcl::mathfunc::max {*}[lmap stack $args {dict get $stack gate_left}]]
    set right [tcl::mathfunc::min {*}[lmap stack $args {dict get $stack gate_right}]]
    if {$right - $left < 2 * $pad} {
        error "gate bars do not overlap"
    }
    return [expr {$right - $pad}]
}

# Horizontal tap centred at y, contacted from x1 to x2 and reaching a tap width beyond both
proc tap_line {tap contact x1 x2 y} {
    global tap_width ring_metal
    set t $tap_width
    set half_contact [expr {$stack::contact / 2.0}]
    set li_half [expr {$half_contact + $stack::li_enclosure}]
    set a [expr {$x1 - $t}]
    set c [expr {$x2 + $t}]
    rect $tap $a [expr {$y - $t / 2.0}] $c [expr {$y + $t / 2.0}]
    set cut [list $x1 [expr {$y - $half_contact}] $x2 [expr {$y + $half_contact}]]
    rect mcon {*}$cut
    rect $contact {*}$cut
    rect li $a [expr {$y - $li_half}] $c [expr {$y + $li_half}]
    hwire m1 $a $c $y $ring_metal
}

# tap ring whose tap diffusion has the inner edges x1 y1 x2 y2
proc ring {tap contact x1 y1 x2 y2} {
    global tap_width ring_metal
    set t $tap_width
    set half_contact [expr {$stack::contact / 2.0}]
    set li_half [expr {$half_contact + $stack::li_enclosure}]
    tap_line $tap $contact $x1 $x2 [expr {$y1 - $t / 2.0}]
    tap_line $tap $contact $x1 $x2 [expr {$y2 + $t / 2.0}]
    foreach side [list [list [expr {$x1 - $t}] $y1 $x1 $y2] [list $x2 $y1 [expr {$x2 + $t}] $y2]] {
        lassign $side a b c d
        rect $tap $a $b $c $d
        set cx [expr {($a + $c) / 2.0}]
        set cut [list [expr {$cx - $half_contact}] [expr {$b + $t}] [expr {$cx + $half_contact}] [expr {$d - $t}]]
        rect mcon {*}$cut
        rect $contact {*}$cut
        rect li [expr {$cx - $li_half}] [expr {$b - $t}] [expr {$cx + $li_half}] [expr {$d + $t}]
        vwire m1 $cx [expr {$b - $t}] [expr {$d + $t}] $ring_metal
    }
}

proc pin {net layer x1 y1 x2 y2} {
    global ports
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $net c $layer
    port make [expr {[lsearch -exact $ports $net] + 1}]
    port use [expr {$net eq "VDD" ? "power" : $net eq "VSS" ? "ground" : "signal"}]
    port class [expr {[string match TRIM* $net] ? "input" : "bidirectional"}]
}

proc net_label {net layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
}

# a failed run must leave no layout behind
file delete -force olive_ref.gds
load olive_ref
set to_contact [dict get $sky130::ruleset gate_to_diffcont]
set ports {VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0}
set strips {}

# trim map, checked against the devices this layout can split
if {![info exists trim]} {
    error "sizes.tcl has no trim map"
}
set drain_ends {M1 left M2 right}
set trim_nets {M1 {VREF N1} M2 {N1 N2}}
set trimmed [dict get $trim device]
if {![dict exists $drain_ends $trimmed]} {
    error "trim map: the layout trims M1 or M2, not \"$trimmed\""
}
lassign [dict get $trim_nets $trimmed] drain_net source_net
if {[dict get $trim fixed] < 0 || [dict get $trim bridge] < 1 ||
        [dict get $trim fixed] + [dict get $trim bridge] != [size $trimmed series]} {
    error "trim map: $trimmed has [size $trimmed series] segments, not [dict get $trim fixed] fixed and [dict get $trim bridge] bridged"
}
set tap_net [expr {[dict get $trim fixed] == 0 ? $drain_net : "${trimmed}_[dict get $trim fixed]"}]
if {[dict get $trim tap] ne $tap_net || [dict get $trim source] ne $source_net} {
    error "trim map: tap [dict get $trim tap] and source [dict get $trim source], where the layout has $tap_net and $source_net"
}
set bits [dict get $trim bits]
if {[lsort [dict keys $bits]] ne {TRIM0 TRIM1 TRIM2 TRIM3} || [lsort [dict values $bits]] ne {MT0 MT1 MT2 MT3}} {
    error "trim map: each of TRIM3 to TRIM0 must drive one of MT3 to MT0, not \"$bits\""
}

# devices drawn as series stacks and as fingers; all others are single
foreach name [dict keys $sizes] {
    set series [size $name series]
    set parallel [size $name parallel]
    if {$name in {M1 M2 M3 M6 M7 M4 M11 MBP MSP MT3 MT2 MT1 MT0 RD6 RD7 RD4 RD11 RDB}} {
        set drawable [expr {$parallel == 1}]
    } elseif {$name in {M8 M9}} {
        set drawable [expr {$series == 1}]
    } else {
        set drawable [expr {$series == 1 && $parallel == 1}]
    }
    if {!$drawable} {
        error "$name: the layout has no drawing for $series in series and $parallel in parallel"
    }
}

# nmos rows inside the p-tap ring, whose inner corner is (0, 0): M1, then M3 and M2
# M1 ends over M2 so that N1 drops straight down; when M3 and M2 are longer, M1 moves right
set yA [expr {$margin + [size M1 w] / 2.0 + $stack::poly_endcap}]
set x1 [expr {$margin + max(0.0, [series_length M3] + $stripe_clear + [series_length M2] - [series_length M1])}]
set M1 [series M1 $x1 $yA left]
set yB [expr {[dict get $M1 top] + $margin + [size M3 w] / 2.0 + $stack::poly_endcap}]
set M3 [series M3 $margin $yB]
set M2 [series M2 [expr {$margin + [series_length M3] + $stripe_clear}] $yB]
if {[dict get $M2 right] > [dict get $M1 right] + 1e-6} {
    error "M2 reaches past the N1 end of M1"
}
set n2 [expr {([dict get $M3 right] + [dict get $M2 left]) / 2.0}]

# N1 (and N2) and D8 lines between the M2 gate bar and the row above
set yN1 [expr {[dict get $M2 top] + $m1_space + $wire}]
set yD8 [expr {$yN1 + $line_pitch}]
set yNC [expr {$yD8 + $line_pitch}]

# MBN, M8C, M9 over the N2 junction where there is room, M8; all bottom-aligned at yNC
set x [expr {$margin + [size MBN l] / 2.0 + 2 * $to_contact}]
set MBN [mos MBN $x [expr {$yNC + [size MBN w] / 2.0}] botc 0]
set x [expr {[lindex [dict get $MBN contacts] end] + 2 * $to_contact + $margin + [size M8C l] / 2.0}]
set M8C [mos M8C $x [expr {$yNC + [size M8C w] / 2.0}] botc 0]
set y9 [expr {$yNC + [size M9 w] / 2.0}]
set m9_half [expr {[size M9 parallel] * ([size M9 l] + 2 * $to_contact) / 2.0}]
set x [expr {[lindex [dict get $M8C contacts] end] + 2 * $to_contact + $margin + $m9_half}]
set M9 [mos M9 [expr {max($n2, $x)}] $y9 botc 0]
set x [expr {[lindex [dict get $M9 contacts] end] + 2 * $to_contact + $margin + \
    [size M8 parallel] * ([size M8 l] + 2 * $to_contact) / 2.0}]
set y8 [expr {$yNC + [size M8 w] / 2.0}]
set M8 [mos M8 $x $y8 botc 0]
set x [expr {[lindex [dict get $M8 contacts] end] + 2 * $to_contact + $margin + [size MSF l] / 2.0 + $to_contact}]
set yF [expr {$yNC + [size MSF w] / 2.0}]
set MSF [mos MSF $x $yF botc 0]
set nmos_right [expr {max([dict get $M1 right], [lindex [dict get $MSF contacts] end]) + $to_contact}]
set nmos_top [tcl::mathfunc::max {*}[lmap device [list $MBN $M8C $M9 $M8 $MSF] {dict get $device top}]]

# extents of the N1 and N2 lines. When M9 reaches past the end of M2, N1 runs in metal3
# over the N2 line; M1 and M2 then stop below the N2 line in metal1 and cross it in metal2,
# and the capacitor keeps its metal3 spacing from the line's end.
lassign [alternate [dict get $M8 contacts]] m8_drains m8_sources
lassign [alternate [dict get $M9 contacts]] m9_drains m9_sources
set n1_left [expr {min([dict get $M2 right], [lindex $m8_sources 0])}]
set n1_right [expr {max([dict get $M1 right], [lindex $m8_sources end])}]
set n2_left [expr {min($n2, [lindex $m9_sources 0])}]
set n2_right [expr {max($n2, [lindex $m9_sources end])}]
set n1_over [expr {$n1_left < $n2_right + $riser_pitch}]
set cap_clear [expr {$n1_over ? $cap_m3_space : 0.0}]

# mim capacitor beside the rows
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CS w [size CS w] l [size CS l]
set cap_cell [instance list celldef CS]
select cell CS
delete
lassign [cell_bbox $cap_cell] cx1 cy1 cx2 cy2
lassign [cell_bbox $cap_cell mimcap] kx1 ky1 kx2 ky2
set cap_x [expr {$nmos_right + $margin + $cap_clear - $cx1}]
set inner_top [expr {max($nmos_top, $cy2 - $cy1 + $margin) + $margin}]
set cap_y [expr {$inner_top - $margin - $cy2}]
place $cap_cell CS $cap_x $cap_y
set nmos_inner_right [expr {$cap_x + $cx2 + $margin}]

# bus tracks in metal3 between the two rings
set bus_bottom [expr {$inner_top + $tap_width + $margin}]
set tracks {}
foreach net {VREF PG NG PC SX IOUT} {
    dict set tracks $net [expr {$bus_bottom + [dict size $tracks] * $track_pitch}]
}
set pmos_bottom [expr {[dict get $tracks IOUT] + $margin + $well_overhang + $tap_width}]

# pmos columns: stacks, cascodes, drain risers between the cascodes, stacks
foreach name {M6C M4C M7C M11C} {
    mos_cell $name
}
set startup_row {MSI1 MSI2 MSC1 MSC2}
set startup_width [expr {-$margin}]
foreach name $startup_row {
    set startup_width [expr {$startup_width + [size $name l] + 4 * $to_contact + $margin}]
}
set left_column [tcl::mathfunc::max {*}[lmap name {M6 M4 MBP} {series_length $name}]]
set cascode_left [expr {$margin + $left_column + $margin + [size M6C l] / 2.0 + 2 * $to_contact}]
set stripe_left [expr {$cascode_left + [size M6C l] / 2.0 + $to_contact}]
set risers {}
foreach net {VREF PG NG IOUT} {
    dict set risers $net [expr {$stripe_left + $stripe_clear + [dict size $risers] * $riser_pitch}]
}
set stripe_right [expr {[dict get $risers IOUT] + $stripe_clear}]
set cascode_right [expr {$stripe_right + [size M7C l] / 2.0 + $to_contact}]
set right_column_x [expr {$cascode_right + [size M7C l] / 2.0 + 2 * $to_contact + $margin}]
set msp_column [expr {max([series_length M7], $startup_width + 2 * $msi_pitch + [series_length MSP])}]
set right_column [expr {max([series_length M11], $msp_column)}]
set pmos_inner_right [expr {$right_column_x + $right_column + $margin}]
set inner_right [expr {max($nmos_inner_right, $pmos_inner_right)}]

# Degeneration stacks, folded into strips as long as the mirror stacks that they degenerate (RDB
# as long as the left column), all cut alike so that RD11 has the rows of RD4, each r times as long
set folds [dict create RD6 [fold RD6 [series_length M6]] RD7 [fold RD7 [series_length M7]] \
    RD4 [fold RD4 [series_length M4]] RD11 [fold RD11 [series_length M11]] RDB [fold RDB $left_column]]
set fold_above 0.0
set fold_below 0.0
dict for {name rows} $folds {
    set first [strip_cell $name olive_ref_${name}_[lindex $rows 0] [lindex $rows 0]]
    set fold_above [expr {max($fold_above, [dict get $first top])}]
    set fold_below [expr {max($fold_below, -[dict get $first bottom])}]
}
set fold_pitch [expr {$fold_above + $fold_below + $fold_space}]

# pmos rows, bottom up: the start-up injectors and compensators beside RDB; MBP and MSP; an n-tap
# line; RD4 and RD11; M4 and M11 with their cascodes; another n-tap line; M6 and M7; RD6 and RD7.
# The start-up row sits in the right column, because the risers of MBN and M8C come up to their
# tracks under the left one. Each degeneration stack has its drain row next to its mirror. The
# tap lines keep every p-diffusion within 15 um of an n-tap (LU.3) when the stacks take many rows.
set below_s [tcl::mathfunc::max {*}[lmap name $startup_row {dict get [mos_cell $name botc 0] below}]]
set yPS [expr {$pmos_bottom + $margin + $below_s}]
set x $right_column_x
set startup {}
foreach name $startup_row {
    set half [expr {[size $name l] / 2.0 + 2 * $to_contact}]
    dict set startup $name [mos $name [expr {$x + $half}] $yPS botc 0]
    set x [expr {$x + 2 * $half + $margin}]
}
set y [expr {$pmos_bottom + $margin + $fold_below + ([fold_count RDB] - 1) * $fold_pitch}]
set fold_y [dict create RDB [fold_rows $y [fold_count RDB] -1]]
set ps_top [tcl::mathfunc::max [expr {$y + $fold_above}] \
    {*}[lmap name $startup_row {dict get $startup $name top}]]

set row_half [expr {max([size MBP w], [size MSP w]) / 2.0}]
set yPC [expr {$ps_top + $margin + $row_half + $stack::poly_endcap}]
set MBP [series MBP [expr {$margin + $left_column - [series_length MBP]}] $yPC right]
set MSP [series MSP [expr {$right_column_x + $msp_column - [series_length MSP]}] $yPC]
set pc_top [tcl::mathfunc::max {*}[lmap device [list $MBP $MSP] {dict get $device top}]]

set yVDD [expr {$pc_top + $margin + $tap_width / 2.0}]
set y [expr {$yVDD + $tap_width / 2.0 + $margin + $fold_below + ([fold_count RD4 RD11] - 1) * $fold_pitch}]
foreach name {RD4 RD11} {
    dict set fold_y $name [fold_rows $y [fold_count RD4 RD11] -1]
}

set above [tcl::mathfunc::max {*}[lmap name {M6C M4C M7C M11C} {dict get [mos_cell $name] above}]]
set below [tcl::mathfunc::max {*}[lmap name {M6C M4C M7C M11C} {dict get [mos_cell $name] below}]]
set yPB [expr {$y + $fold_above + $margin + $below}]
set yTap [expr {$yPB + $above + ($margin + $tap_width) / 2.0}]
set yPA [expr {$yTap + ($margin + $tap_width) / 2.0 + $below}]
set y [expr {$yPA + $above + $margin + $fold_below}]
foreach name {RD6 RD7} {
    dict set fold_y $name [fold_rows $y [fold_count RD6 RD7] 1]
}
set pmos_top [expr {$y + ([fold_count RD6 RD7] - 1) * $fold_pitch + $fold_above + $margin}]

set pmos {}
foreach {left cascode_l cascode_r right y} [list M4 M4C M11C M11 $yPB M6 M6C M7C M7 $yPA] {
    dict set pmos $left [series $left [expr {$margin + $left_column - [series_length $left]}] $y]
    dict set pmos $right [series $right $right_column_x $y]
    dict set pmos $cascode_l [mos $cascode_l $cascode_left $y]
    dict set pmos $cascode_r [mos $cascode_r $cascode_right $y]
}

# each stack's outer end at the source end of its mirror, RDB's at the left column's edge
set degeneration {}
foreach {name mirror side} {RD6 M6 left RD7 M7 right RD4 M4 left RD11 M11 right} {
    set edge [expr {[dict get $pmos $mirror $side] + ($side eq "left" ? -1 : 1) * [stack::end]}]
    dict set degeneration $name [snake $name [dict get $folds $name] $side $edge [dict get $fold_y $name]]
}
dict set degeneration RDB [snake RDB [dict get $folds RDB] left $margin [dict get $fold_y RDB]]

# Trim units in rows under the core, the largest unit on top. Every unit is cut into equal strips,
# all in the same orientation; a row holds strips of one unit only, in series left to right, and
# a unit's last row ends in its switch at the right.
set units [lmap entry [lsort -integer -decreasing -index 1 \
    [lmap unit [dict values $bits] {list $unit [size $unit series]}]] {lindex $entry 0}]
set segments 0
foreach unit $units {
    set segments [gcd $segments [size $unit series]]
    foreach key {model w l} {
        if {[size $unit $key] ne [size [lindex $units 0] $key]} {
            error "$unit: the trim units differ in $key"
        }
    }
}
set unit_strip [strip_cell [lindex $units 0] olive_ref_trim_strip $segments]
set pitch [expr {[dict get $unit_strip length] + $stripe_clear}]
set switches [lmap unit $units {string map {MT MW} $unit}]
set row_above [tcl::mathfunc::max [dict get $unit_strip top] \
    {*}[lmap switch $switches {dict get [mos_cell $switch botc 0] above}]]
set row_below [tcl::mathfunc::max [expr {-[dict get $unit_strip bottom]}] \
    {*}[lmap switch $switches {dict get [mos_cell $switch botc 0] below}]]
set row_pitch [expr {$row_above + $row_below + $margin}]
set switch_l [tcl::mathfunc::max {*}[lmap switch $switches {size $switch l}]]

# as many strips to a row as fit under the rest of the block, and no more than the largest unit has
set spine_x $margin
set trim_left [expr {$spine_x + $riser_pitch}]
set switch_room [expr {$margin + 4 * $to_contact + $switch_l + $riser_pitch + $pad / 2.0 + $margin}]
set largest [expr {[size [lindex $units 0] series] / $segments}]
set columns [expr {max(1, min($largest, int(($inner_right - $trim_left - $switch_room + $stripe_clear) / $pitch)))}]
set trim_right [expr {$trim_left + $columns * $pitch - $stripe_clear}]
set switch_x [expr {$trim_right + $margin + 2 * $to_contact + $switch_l / 2.0}]

set channel [expr {[dict get $M1 bottom] - $margin}]
set y [expr {$channel - $margin - $row_above}]
set rows {}
foreach unit $units switch $switches {
    set count [expr {[size $unit series] / $segments}]
    for {set first 0} {$first < $count} {incr first $columns} {
        set row [dict create unit $unit y $y first [expr {$first == 0}] strips {}]
        for {set index $first} {$index < min($count, $first + $columns)} {incr index} {
            set x [expr {$trim_left + ($index - $first) * $pitch}]
            dict lappend row strips [strip $unit olive_ref_trim_strip ${unit}_$index $segments $x $y]
        }
        if {$first + $columns >= $count} {
            dict set row switch [mos $switch $switch_x $y botc 0]
        }
        lappend rows $row
        set y [expr {$y - $row_pitch}]
    }
}
set trim_bottom [expr {$y + $row_pitch - $row_below - $margin}]
set source_spine_x [expr {[tcl::mathfunc::max {*}[lmap row $rows {
    if {![dict exists $row switch]} continue
    lindex [dict get $row switch contacts] end
}]] + $riser_pitch}]
set inner_right [expr {max($inner_right, $source_spine_x + $pad / 2.0 + $margin)}]

# wells and rings
ring psd psc 0 $trim_bottom $inner_right $inner_top
ring nsd nsc 0 $pmos_bottom $inner_right $pmos_top
tap_line nsd nsc 0 $inner_right $yVDD
tap_line nsd nsc 0 $inner_right $yTap
set block_left [expr {-$tap_width - $well_overhang}]
set block_right [expr {$inner_right + $tap_width + $well_overhang}]
rect nwell $block_left [expr {$pmos_bottom - $tap_width - $well_overhang}] \
    $block_right [expr {$pmos_top + $tap_width + $well_overhang}]
set ring_left [expr {-$tap_width / 2.0}]
set ring_right [expr {$inner_right + $tap_width / 2.0}]
set vdd_ring_bottom [expr {$pmos_bottom - $tap_width / 2.0}]

# M1, M3, M2: gate bars, N2, VSS
# VREF joins the M1 gate bar to whichever bar of the row above lies over it
set x [shared_bar [list $M1 $M3]]
if {$x eq ""} {
    set x [shared_bar [list $M1 $M2]]
}
if {$x eq ""} {
    error "the M1 gate bar lies under neither M3 nor M2"
}
vwire m1 $x [dict get $M1 bar] [dict get $M3 bar] $wire
hwire m1 [dict get $M3 gate_right] [dict get $M2 gate_left] [dict get $M3 bar] $stripe
hwire m1 [dict get $M3 right] [dict get $M2 left] $yB $wire
hwire m1 $ring_left [dict get $M3 left] $yB $wire

# N1: M1, M2 and the sources of M8
# The N1 and N2 lines are drawn as wide as their via pads, because a pad that stands out of a
# narrower line leaves a notch against a drop that lands next to it.
if {$n1_over} {
    if {[lindex $m8_sources 0] < $n2_right + $riser_pitch} {
        error "the sources of M8 run into the N2 line"
    }
    set y_stop [expr {$yN1 - $pad - $m1_space}]
    hwire m3 $n1_left $n1_right $yN1 $pad
    foreach x [lsort -unique -real [list [dict get $M1 right] [dict get $M2 right]]] {
        foreach source $m9_sources {
            if {abs($source - $x) < $pad + $m1_space} {
                error "the N1 crossing at $x um runs into an M9 source riser"
            }
        }
        via via1 $x $y_stop
        vwire m2 $x $y_stop $yN1 $pad
        via via2 $x $yN1
    }
    vwire m1 [dict get $M1 right] $yA $y_stop $wire
    vwire m1 [dict get $M2 right] $yB $y_stop $wire
} else {
    hwire m1 $n1_left $n1_right $yN1 $pad
    vwire m1 [dict get $M1 right] $yA $yN1 $wire
    vwire m1 [dict get $M2 right] $yB $yN1 $wire
}
foreach x $m8_sources {
    via via1 $x $y8
    vwire m2 $x $yN1 $y8 $pad
    via [expr {$n1_over ? "via2" : "via1"}] $x $yN1
}

# N2: sources of M9 on their own line at the height of N1, down to the junction
hwire m1 $n2_left $n2_right $yN1 $pad
foreach x $m9_sources {
    via via1 $x $y9
    vwire m2 $x $yN1 $y9 $pad
    via via1 $x $yN1
}
via via1 $n2 $yN1
vwire m2 $n2 $yB $yN1 $pad
via via1 $n2 $yB

# D8: drains of M8, source of M8C
set m8c_source [lindex [dict get $M8C contacts] 1]
hwire m1 $m8c_source [lindex $m8_drains end] $yD8 $wire
foreach x [concat $m8_drains $m8c_source] {
    vwire m1 $x $yD8 [expr {$yNC + $stripe}] $stripe
}

# NG: gates of M9 and M8, drains of M9
set ng_y [dict get $M9 gate]
hwire m1 [expr {[lindex [dict get $M9 contacts] 0] - $stripe / 2.0}] \
    [expr {[lindex [dict get $M8 contacts] end] - $to_contact - $pad}] $ng_y $stripe
foreach x $m9_drains {
    vwire m1 $x $y9 $ng_y $stripe
}

# MBN source to VSS
set y [expr {$yNC + [size MBN w] / 2.0}]
hwire m1 $ring_left [lindex [dict get $MBN contacts] 0] $y $wire

# nmos risers; VREF passes from the M3 gate bar through the M8C gate
set vias {}
set x [lindex [dict get $MBN contacts] 1]
riser $x $y [dict get $tracks PC]
dict lappend vias PC $x
set x [gate_centre $MBN]
riser $x [dict get $MBN gate] [dict get $tracks NG]
dict lappend vias NG $x
set nmos_ng $x
set x [lindex [dict get $M8C contacts] 0]
riser $x [expr {$yNC + [size M8C w] / 2.0}] [dict get $tracks PG]
dict lappend vias PG $x
# the via lands on a gate bar on the same side of the N2 riser as the M8C gate
set x [gate_centre $M8C]
set landing [on_bar [expr {$x > $n2 ? $M2 : $M3}] $x]
via via1 $landing [dict get $M3 bar]
if {$landing != $x} {
    hwire m2 $landing $x [dict get $M3 bar] $pad
}
vwire m2 $x [dict get $M3 bar] [dict get $M8C gate] $pad
riser $x [dict get $M8C gate] [dict get $tracks VREF]
dict lappend vias VREF $x
set x [gate_centre $M9]
riser $x $ng_y [dict get $tracks NG]
dict lappend vias NG $x

# capacitor: top plate (SX) up to its track in metal4, bottom plate (VSS) to the ring
set x [expr {$cap_x + $kx1 + 2 * $pad}]
rect m4 [expr {$x - $pad}] [expr {$cap_y + $ky2 - 2 * $pad}] [expr {$x + $pad}] [dict get $tracks SX]
via via3 $x [dict get $tracks SX]
dict lappend vias SX $x
set y [expr {$cap_y + ($cy1 + $cy2) / 2.0}]
rect m3 [expr {$cap_x + $cx2 - 2 * $pad}] [expr {$y - $pad}] [expr {$ring_right + $pad / 2.0}] [expr {$y + $pad}]
via via2 $ring_right $y
via via1 $ring_right $y

# trim: the tap and the source net down to the channel under the core, the tap along it to the
# spine at the left of the rows, the source net to the spine at the right of the switches
if {$trimmed eq "M1"} {
    set core_y $yA
    set tap_x [dict get $M1 tap]
    set source_x [dict get $M1 right]
} else {
    set core_y $yB
    set tap_x [dict get $M2 tap]
    set source_x $n2
}
via via1 $tap_x $core_y
vwire m2 $tap_x $channel $core_y $pad
via via1 $tap_x $channel
hwire m1 $spine_x $tap_x $channel $wire
via via1 $spine_x $channel
via via1 $source_x $core_y
vwire m2 $source_x $channel $core_y $pad
via via2 $source_x $channel
hwire m3 $source_x $source_spine_x $channel $pad
via via2 $source_spine_x $channel

# VREF from the M1 gate bar down through the trim rows, in one wire where the bars line up
set bars [lmap row $rows {dict create bars [concat {*}[lmap stack [dict get $row strips] {dict get $stack bars}]]}]
set bar_y [lmap row $rows {dict get [lindex [dict get $row strips] 0] bar}]
set x [shared_bar [list $M1 {*}$bars] [list $tap_x $source_x]]
set vref_x $x
if {$x eq ""} {
    set x [shared_bar [list $M1 [lindex $bars 0]] [list $tap_x $source_x]]
    set vref_x [shared_bar $bars]
}
if {$x eq ""} {
    error "no room for VREF between the M1 gate bar and the trim rows"
}
via via1 $x [dict get $M1 bar]
vwire m2 $x [lindex $bar_y 0] [dict get $M1 bar] $pad
via via1 $x [lindex $bar_y 0]
foreach y $bar_y {
    via via1 $vref_x $y
}
vwire m2 $vref_x [lindex $bar_y end] [lindex $bar_y 0] $pad

# Trim rows: gate line, strips in series, then the tap at a unit's start or the return from the
# row above, and the switch at a unit's end. The return runs in metal3 between the rows.
set tap_bottom $channel
set source_bottom $channel
set gates {}
foreach row $rows {
    set y [dict get $row y]
    set row_strips [dict get $row strips]
    set first [lindex $row_strips 0]
    set last [lindex $row_strips end]
    hwire m1 [dict get $first gate_left] [dict get $last gate_right] [dict get $first bar] $stripe
    foreach left [lrange $row_strips 0 end-1] right [lrange $row_strips 1 end] {
        hwire m1 [dict get $left right] [dict get $right left] $y $wire
    }

    if {[dict get $row first]} {
        hwire m1 $spine_x [dict get $first left] $y $wire
        via via1 $spine_x $y
        set tap_bottom $y
    } else {
        set above_y [expr {$y + $row_pitch}]
        set between [expr {$y + $row_above + $margin / 2.0}]
        via via1 $previous_end $above_y
        vwire m2 $previous_end $between $above_y $pad
        via via2 $previous_end $between
        hwire m3 [dict get $first left] $previous_end $between $pad
        via via2 [dict get $first left] $between
        vwire m2 [dict get $first left] $y $between $pad
        via via1 [dict get $first left] $y
    }

    if {[dict exists $row switch]} {
        set switch [dict get $row switch]
        lassign [dict get $switch contacts] drain source
        hwire m1 [dict get $last right] $drain $y $wire
        hwire m1 $source $source_spine_x $y $wire
        via via1 $source_spine_x $y
        set source_bottom $y
        dict set gates [dict get $row unit] [list [gate_centre $switch] [dict get $switch gate]]
    }
    set previous_end [dict get $last right]
}
vwire m2 $spine_x $tap_bottom $channel $pad
vwire m2 $source_spine_x $source_bottom $channel $pad

# pmos: X bridges to the cascodes, cascode drains to their risers
foreach {left cascode_l cascode_r right y} [list M4 M4C M11C M11 $yPB M6 M6C M7C M7 $yPA] {
    hwire m1 [dict get $pmos $left right] [lindex [dict get $pmos $cascode_l contacts] 0] $y $wire
    hwire m1 [lindex [dict get $pmos $cascode_r contacts] 1] [dict get $pmos $right left] $y $wire
}
foreach {net device side y} [list PG M6C 1 $yPA NG M7C 0 $yPA VREF M4C 1 $yPB IOUT M11C 0 $yPB] {
    set x [dict get $risers $net]
    hwire m1 [lindex [dict get $pmos $device contacts] $side] $x $y $wire
    riser $x $y [dict get $tracks $net]
    dict lappend vias $net $x
}

# PC: cascode gates and MBP
foreach {upper lower x} [list M6C M4C $cascode_left M7C M11C $cascode_right] {
    via via1 $x [dict get $pmos $upper bottom_gate]
    via via1 $x [dict get $pmos $lower gate]
    vwire m2 $x [dict get $pmos $lower bottom_gate] [dict get $pmos $upper bottom_gate] $pad
    riser $x [dict get $pmos $lower bottom_gate] [dict get $tracks PC]
    dict lappend vias PC $x
}
hwire m1 [dict get $MBP right] $cascode_left $yPC $wire
via via1 $cascode_left $yPC

# degeneration: drains to the mirror sources, sources to the ring or the tap line under RD4 and RD11
foreach {name mirror end y} [list RD6 M6 left $yPA RD7 M7 right $yPA RD4 M4 left $yPB RD11 M11 right $yPB] {
    drop [dict get $degeneration $name drain] $y [dict get $pmos $mirror $end]
}
drop [dict get $degeneration RDB drain] $yPC [dict get $MBP left]
foreach name {RD6 RD7} {
    drop [dict get $degeneration $name source] [expr {$pmos_top + $tap_width / 2.0}]
}
foreach name {RD4 RD11} {
    drop [dict get $degeneration $name source] $yVDD
}
drop [dict get $degeneration RDB source] $vdd_ring_bottom

# VSS: a spine at each side of the block from the p-tap ring up to the gate bars
set vss_y [expr {$inner_top + $tap_width / 2.0}]
set vss_left [expr {$margin / 2.0}]
set vss_right [expr {$inner_right - $margin / 2.0}]
set left_gates [concat {*}[lmap name {RD6 RD4 RDB} {dict get $degeneration $name gates}]]
set right_gates [concat {*}[lmap name {RD7 RD11} {dict get $degeneration $name gates}]]
tie_gates $left_gates $vss_left $vss_y
tie_gates $right_gates $vss_right $vss_y

# PG: pmos gate bars
set x [on_bars [dict get $pmos M6] [dict get $pmos M4]]
keep_clear "the PG riser" $x $left_gates $vss_left
via via1 $x [dict get $pmos M6 bar]
vwire m2 $x [dict get $pmos M4 bar] [dict get $pmos M6 bar] $pad
riser $x [dict get $pmos M4 bar] [dict get $tracks PG]
dict lappend vias PG $x
# on the right the riser keeps to the left end of the bars, clear of the VSS wires to RD11
set x [shared_bar [list [dict get $pmos M7] [dict get $pmos M11] $MSP]]
if {$x ne ""} {
    keep_clear "the PG riser" $x $right_gates $vss_right
    via via1 $x [dict get $pmos M7 bar]
    via via1 $x [dict get $pmos M11 bar]
    vwire m2 $x [dict get $MSP bar] [dict get $pmos M7 bar] $pad
    riser $x [dict get $MSP bar] [dict get $tracks PG]
    dict lappend vias PG $x
} else {
    # short mirrors end before MSP begins, so MSP gets a riser of its own
    set x [shared_bar [list [dict get $pmos M7] [dict get $pmos M11]]]
    if {$x eq ""} {
        error "the gate bars of M7 and M11 do not overlap"
    }
    keep_clear "the PG riser" $x $right_gates $vss_right
    via via1 $x [dict get $pmos M7 bar]
    vwire m2 $x [dict get $pmos M11 bar] [dict get $pmos M7 bar] $pad
    riser $x [dict get $pmos M11 bar] [dict get $tracks PG]
    dict lappend vias PG $x
    set x [on_bars $MSP]
    riser $x [dict get $MSP bar] [dict get $tracks PG]
    dict lappend vias PG $x
}

# MSP: VDD at its right end, SX from its left end down to the track
hwire m1 [dict get $MSP right] $ring_right $yPC $wire
riser [dict get $MSP left] $yPC [dict get $tracks SX]
dict lappend vias SX [dict get $MSP left]

# injectors and compensators: sources to VDD, drains to their tracks; the injector gates on SX,
# the compensator gates on their own sources, so that they stay off
foreach {name net} {MSI1 VREF MSI2 NG MSC1 PG MSC2 IOUT} {
    set device [dict get $startup $name]
    lassign [dict get $device contacts] source drain
    vwire m1 $source $vdd_ring_bottom $yPS $stripe
    riser $drain $yPS [dict get $tracks $net]
    dict lappend vias $net $drain
    if {$name in {MSC1 MSC2}} {
        vwire m1 $source $yPS [dict get $device gate] $stripe
        hwire m1 $source [gate_centre $device] [dict get $device gate] $stripe
    }
}
set MSI1 [dict get $startup MSI1]
set MSI2 [dict get $startup MSI2]
set sx_y [dict get $MSI1 gate]
hwire m1 [gate_centre $MSI1] [gate_centre $MSI2] $sx_y $stripe
set sx_x [expr {([lindex [dict get $MSI1 contacts] 1] + [lindex [dict get $MSI2 contacts] 0]) / 2.0}]
riser $sx_x $sx_y [dict get $tracks SX]
dict lappend vias SX $sx_x

# MSF: gate and source on the VSS ring above it, drain up to the SX track
lassign [dict get $MSF contacts] source drain
vwire m1 $source $yF [expr {$inner_top + $tap_width / 2.0}] $stripe
hwire m1 $source [gate_centre $MSF] [dict get $MSF gate] $stripe
riser $drain $yF [dict get $tracks SX]
dict lappend vias SX $drain

# the VSS spines cross the bus between the rings
foreach x [concat {*}[dict values $vias]] {
    foreach spine [list $vss_left $vss_right] {
        if {abs($x - $spine) < $pad + $m1_space} {
            error "the riser at $x um runs into the VSS spine at $spine um"
        }
    }
}

# bus tracks, each from its leftmost to its rightmost via; VREF and IOUT out to the block's sides
dict lappend vias VREF [expr {$block_left + $pad}]
dict lappend vias IOUT [expr {$block_right - $pad}]
dict for {net xs} $vias {
    set xs [lsort -real $xs]
    hwire m3 [expr {[lindex $xs 0] - $pad / 2.0}] [expr {[lindex $xs end] + $pad / 2.0}] \
        [dict get $tracks $net] $pad
}
via via2 [expr {$block_left + $pad}] [dict get $tracks VREF]
via via2 [expr {$block_right - $pad}] [dict get $tracks IOUT]

# each switch gate out to the right side in metal3, as the port that the trim map gives its unit
dict for {port unit} $bits {
    lassign [dict get $gates $unit] x y
    via via1 $x $y
    via via2 $x $y
    hwire m3 $x $block_right $y $pad
    pin $port m3 [expr {$block_right - $pad / 2.0}] [expr {$y - $pad / 2.0}] $block_right [expr {$y + $pad / 2.0}]
}

# ports on metal, internal nodes labelled for the benches
set y [dict get $tracks VREF]
rect m2 $block_left [expr {$y - $pad}] [expr {$block_left + 2 * $pad}] [expr {$y + $pad}]
pin VREF m2 $block_left [expr {$y - $pad}] [expr {$block_left + $pad / 2.0}] [expr {$y + $pad}]
set y [dict get $tracks IOUT]
rect m2 [expr {$block_right - 2 * $pad}] [expr {$y - $pad}] $block_right [expr {$y + $pad}]
pin IOUT m2 [expr {$block_right - $pad / 2.0}] [expr {$y - $pad}] $block_right [expr {$y + $pad}]
set x1 [expr {-($tap_width + $ring_metal) / 2.0}]
set x2 [expr {-($tap_width - $ring_metal) / 2.0}]
pin VSS m1 $x1 [expr {$trim_bottom + $x1}] $x2 [expr {$trim_bottom + $x2}]
pin VDD m1 $x1 [expr {$pmos_top - $x2}] $x2 [expr {$pmos_top - $x1}]
net_label N1 m1 [dict get $M1 right] [expr {($yA + $yN1) / 2.0}]
net_label N2 m2 $n2 [expr {($yB + $yN1) / 2.0}]
net_label D8 m1 [expr {($m8c_source + [lindex $m8_drains 0]) / 2.0}] $yD8
net_label NG m2 $nmos_ng [expr {$inner_top + $tap_width / 2.0}]
net_label PG m2 [dict get $risers PG] [expr {($yPB + $yPA) / 2.0}]
net_label PC m1 [expr {([dict get $MBP right] + $cascode_left) / 2.0}] $yPC
net_label SX m2 $sx_x [expr {($sx_y + $vdd_ring_bottom) / 2.0}]
foreach {net name y} [list S6 RD6 $yPA S7 RD7 $yPA S4 RD4 $yPB S11 RD11 $yPB SB RDB $yPC] {
    lassign [dict get $degeneration $name drain] x drain_y
    net_label $net m1 $x [expr {($drain_y + $y) / 2.0}]
}

select top cell
gds write olive_ref.gds
quit -noprompt
