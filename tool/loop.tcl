# olive loop: the slow time constant of the self-biased loop from the ACM devices and the node capacitances

namespace eval loop {
    # gate nodes of the loop and the devices whose gates load them
    variable gates {
        pg   {M6 M7 M4 M11 MSP}
        ng   {M8 M9 MBN}
        vref {M1 M2 M3 M8C MT3 MT2 MT1 MT0}
        pc   {M6C M7C M4C M11C MBP}
    }
}

# Currents of the stack, the pair and the mirrors at node voltages pg, ng, vref, n1, n2. The
# mirror outputs are saturated and scaled from M6 by r4, r7 and r11. Around the op, the pair
# follows its source with the extracted coefficient s and its V_T falls with its own V_DS, M8's
# drain following VREF through M8C. t1, t2, t3, t8 and t9 shift V_T of M1, M2, M3, M8 and M9.
proc loop::currents {model pg ng vref n1 n2} {
    dict with model {}
    set stack_n [dict get $stack n]
    set vt [dict get $stack vt0]
    set beta [dict get $stack beta]
    set vds0 [dict get $stack vds]
    set vp1 [expr {($vref - ($vt + $t1 + $beta * ($vds0 - ($vref - $n1) / $k1))) / $stack_n}]
    set vp2 [expr {($vref - ($vt + $t2 + $beta * ($vds0 - ($n1 - $n2) / $k2))) / $stack_n}]
    set vp3 [expr {($vref - ($vt + $t3 + $beta * ($vds0 - $n2 / $k3))) / $stack_n}]
    set i1 [expr {$is1 * ([acm::Finv [expr {($vp1 - $n1) / $ut}]] - [acm::Finv [expr {($vp1 - $vref) / $ut}]])}]
    set i2 [expr {$is2 * ([acm::Finv [expr {($vp2 - $n2) / $ut}]] - [acm::Finv [expr {($vp2 - $n1) / $ut}]])}]
    set i3 [expr {$is3 * ([acm::Finv [expr {$vp3 / $ut}]] - [acm::Finv [expr {($vp3 - $n2) / $ut}]])}]

    set pair_beta [dict get $pair beta]
    set vt8 [expr {[dict get $pair vt0] + $t8 - $pair_beta * ($vref - $vgs8c - $n1 - $vds8)}]
    set vt9 [expr {[dict get $pair vt0] + $t9 - $pair_beta * ($ng - $n2 - $vds9)}]
    set source8 [expr {$n1_op + $source * ($n1 - $n1_op)}]
    set source9 [expr {$n2_op + $source * ($n2 - $n2_op)}]
    set i8 [expr {$is8 * [acm::Finv [expr {(($ng - $vt8) / [dict get $pair n] - $source8) / $ut}]]}]
    set i9 [expr {$is9 * [acm::Finv [expr {(($ng - $vt9) / [dict get $pair n] - $source9) / $ut}]]}]

    set vpm [expr {($vdd - $pg - [dict get $mirror vt0]) / [dict get $mirror n]}]
    set i6 [degenerated $is6 $vpm $ut $r6]
    return [dict create i1 $i1 i2 $i2 i3 $i3 i8 $i8 i9 $i9 i6 $i6 i7 [expr {$i6 * $r7}] i4 [expr {$i6 * $r4}] \
        i11 [expr {$i6 * $r11}]]
}

# Current of a mirror device whose source sits I R below its bulk: i = I_S Finv((V_P - I R) / U_T),
# by Newton from the undegenerated current, which is the largest
proc loop::degenerated {is vp ut resistance} {
    variable last
    set current [expr {$is * [acm::Finv [expr {$vp / $ut}]]}]
    if {$resistance == 0.0} {
        return $current
    }
    # the previous call's current is usually a few percent away, the undegenerated one is not
    if {[info exists last] && $last < $current && $last > 0.2 * $current} {
        set current $last
    }
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set level [acm::Finv [expr {($vp - $current * $resistance) / $ut}]]
        set error [expr {$current - $is * $level}]
        set slope [expr {1.0 + $is * 2.0 * (sqrt(1.0 + $level) - 1.0) * $resistance / $ut}]
        set next [expr {max($current - $error / $slope, 0.1 * $current)}]
        if {abs($next - $current) <= 1e-11 * $current} {
            set last $next
            return $next
        }
        set current $next
    }
    error "the degenerated mirror current did not settle"
}

# N1 and N2 settle fast against the gate nodes, so they are solved for at every pg, ng and vref
proc loop::inner {model pg ng vref guess} {
    lassign $guess n1 n2
    set ut [dict get $model ut]
    for {set iteration 0} {$iteration < 80} {incr iteration} {
        set f [inner_residual $model $pg $ng $vref $n1 $n2]
        set scale [expr {max([dict get $model current], 1e-30)}]
        if {max(abs([lindex $f 0]), abs([lindex $f 1])) < 1e-9 * $scale} {
            return [list $n1 $n2]
        }
        set step 1e-7
        set f1 [inner_residual $model $pg $ng $vref [expr {$n1 + $step}] $n2]
        set f2 [inner_residual $model $pg $ng $vref $n1 [expr {$n2 + $step}]]
        set matrix [list \
            [list [expr {([lindex $f1 0] - [lindex $f 0]) / $step}] [expr {([lindex $f2 0] - [lindex $f 0]) / $step}]] \
            [list [expr {([lindex $f1 1] - [lindex $f 1]) / $step}] [expr {([lindex $f2 1] - [lindex $f 1]) / $step}]]]
        lassign [acm::solve $matrix [list [expr {-[lindex $f 0]}] [expr {-[lindex $f 1]}]]] d1 d2
        set limit [expr {min(1.0, $ut / max(abs($d1), abs($d2), 1e-30))}]
        set n1 [expr {$n1 + $limit * $d1}]
        set n2 [expr {$n2 + $limit * $d2}]
    }
    error "the source nodes N1 and N2 did not settle"
}

# KCL at N1 (M1 and M8 in, M2 out) and at N2 (M2 and M9 in, M3 out)
proc loop::inner_residual {model pg ng vref n1 n2} {
    set c [currents $model $pg $ng $vref $n1 $n2]
    dict with c {}
    list [expr {$i1 + $i8 - $i2}] [expr {$i2 + $i9 - $i3}]
}

# currents into PG, NG and VREF, with N1 and N2 settled
proc loop::charge {model x guess} {
    lassign $x pg ng vref
    set sources [inner $model $pg $ng $vref $guess]
    set c [currents $model $pg $ng $vref {*}$sources]
    dict with c {}
    list [list [expr {$i6 - $i8}] [expr {$i7 - $i9}] [expr {$i4 - $i1}]] $sources
}

# The ACM loop at one corner: devices of the sizes at their W/L, and the op point of core::solve
# as the first guess of pg, ng, vref, n1 and n2
proc loop::model {conditions point sizes segment unit vdd {resistance 0.0}} {
    set ut [dict get $conditions ut]
    set stack [dict get $conditions stack]
    set pair [dict get $conditions pair]
    set mirror [dict get $conditions mirror]
    set model [dict create ut $ut vdd $vdd stack $stack pair $pair mirror $mirror current [dict get $point iref]]
    foreach j {1 2 3} {
        dict set model k$j [dict get $sizes M$j series]
        dict set model is$j [expr {[dict get $stack isq] * [size::ratio [dict get $sizes M$j]]}]
    }
    dict set model is8 [expr {[dict get $pair isq] * [size::ratio [dict get $sizes M8]]}]
    dict set model is9 [expr {[dict get $pair isq] * [size::ratio [dict get $sizes M9]]}]
    dict set model is6 [expr {[dict get $mirror isq] * [size::ratio [dict get $sizes M6]]}]
    dict set model r6 [expr {[dict exists $sizes RD6] ? $resistance * [dict get $sizes RD6 series] : 0.0}]
    foreach name {M7 M4 M11} key {r7 r4 r11} {
        dict set model $key [expr {[size::ratio [dict get $sizes $name]] / [size::ratio [dict get $sizes M6]]}]
    }
    foreach key {t1 t2 t3 t8 t9} {
        dict set model $key 0.0
    }

    # op references of the pair's source and drain terms
    set d8 [size::source_voltage $pair $ut [dict get $point i8] [size::ratio [dict get $sizes M8C]] [dict get $point vref]]
    dict set model vgs8c [expr {[dict get $point vref] - $d8}]
    dict set model vds8 [expr {$d8 - [dict get $point vn1]}]
    dict set model n1_op [dict get $point vn1]
    dict set model n2_op [dict get $point vn2]
    dict set model source [dict get $conditions source]
    dict set model vds9 0.0
    dict set model vds9 [expr {[first_guess $model $point ng] - [dict get $point vn2]}]
    return $model
}

# PG and NG of the core's operating point, from the mirror and M9 at their currents
proc loop::first_guess {model point node} {
    set ut [dict get $model ut]
    if {$node eq "ng"} {
        set pair [dict get $model pair]
        return [expr {[dict get $pair vt0] + [dict get $pair n] * \
            ([dict get $point vn2] + $ut * [acm::F [expr {[dict get $point i9] / [dict get $model is9]}]])}]
    }
    set mirror [dict get $model mirror]
    set i8 [dict get $point i8]
    expr {[dict get $model vdd] - [dict get $mirror vt0] - [dict get $mirror n] * \
        ($ut * [acm::F [expr {$i8 / [dict get $model is6]}]] + $i8 * [dict get $model r6])}
}

# Equilibrium of PG, NG and VREF by Newton, from the core's operating point or from a given start
# {x guess}. Returns {x guess}.
proc loop::settle {model point {start {}}} {
    set ut [dict get $model ut]
    if {$start eq ""} {
        set x [list [first_guess $model $point pg] [first_guess $model $point ng] [dict get $point vref]]
        set guess [list [dict get $point vn1] [dict get $point vn2]]
    } else {
        lassign $start x guess
    }
    set scale [dict get $model current]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        lassign [charge $model $x $guess] f guess
        if {max(abs([lindex $f 0]), abs([lindex $f 1]), abs([lindex $f 2])) < 1e-8 * $scale} {
            return [list $x $guess]
        }
        set matrix [jacobian $model $x $guess]
        set delta [acm::solve $matrix [lmap value $f {expr {-$value}}]]
        set limit [expr {min(1.0, 2.0 * $ut / max(abs([lindex $delta 0]), abs([lindex $delta 1]), abs([lindex $delta 2]), 1e-30))}]
        set x [lmap value $x change $delta {expr {$value + $limit * $change}}]
    }
    error "the loop's gate nodes did not settle"
}

# VREF and IOUT at a settled state
proc loop::outputs {model state} {
    lassign $state x guess
    lassign $x pg ng vref
    set c [currents $model $pg $ng $vref {*}$guess]
    list $vref [dict get $c i11]
}

# d(current into node) / d(node voltage) by central differences; rows are the nodes
proc loop::jacobian {model x guess} {
    set step 1e-5
    set columns {}
    foreach column {0 1 2} {
        set up [lreplace $x $column $column [expr {[lindex $x $column] + $step}]]
        set down [lreplace $x $column $column [expr {[lindex $x $column] - $step}]]
        set fu [lindex [charge $model $up $guess] 0]
        set fd [lindex [charge $model $down $guess] 0]
        lappend columns [lmap a $fu b $fd {expr {($a - $b) / (2.0 * $step)}}]
    }
    lmap row {0 1 2} {lmap column {0 1 2} {lindex $columns $column $row}}
}

# eigenvalues of a real 3 x 3 matrix, as {re im} pairs, from its characteristic cubic
proc loop::eigenvalues {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    set trace [expr {$a + $e + $i}]
    set minors [expr {$a * $e - $b * $d + $a * $i - $c * $g + $e * $i - $f * $h}]
    set det [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    # lambda^3 - trace lambda^2 + minors lambda - det = 0
    set cubic [list apply {{l t m d} {expr {(($l - $t) * $l + $m) * $l - $d}}}]
    set bound [expr {1.0 + max(abs($trace), abs($minors), abs($det))}]
    set low [expr {-$bound}]
    set high $bound
    for {set k 0} {$k < 300} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$cubic $middle $trace $minors $det] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set root [expr {0.5 * ($low + $high)}]
    # the remaining quadratic: lambda^2 + p lambda + q
    set p [expr {$root - $trace}]
    set q [expr {$det / $root}]
    set discriminant [expr {$p * $p - 4.0 * $q}]
    if {$discriminant >= 0} {
        set s [expr {sqrt($discriminant)}]
        set others [list [list [expr {(-$p + $s) / 2.0}] 0.0] [list [expr {(-$p - $s) / 2.0}] 0.0]]
    } else {
        set s [expr {sqrt(-$discriminant)}]
        set others [list [list [expr {-$p / 2.0}] [expr {$s / 2.0}]] [list [expr {-$p / 2.0}] [expr {-$s / 2.0}]]]
    }
    return [linsert $others 0 [list $root 0.0]]
}

# the eigenvalue {re im} with the real part nearest zero; any eigenvalue at or right of zero fails
proc loop::slowest {values} {
    if {[llength $values] == 0} {
        error "no eigenvalues"
    }
    set slowest {}
    foreach value $values {
        lassign $value re im
        if {$re >= 0} {
            error [format "the loop is not stable at its operating point (eigenvalue %.3g /s)" $re]
        }
        if {$slowest eq "" || abs($re) < abs([lindex $slowest 0])} {
            set slowest $value
        }
    }
    return $slowest
}

# Slow time constant of the loop at one corner: the eigenvalue of C^-1 dI/dV nearest zero, with
# the capacitance of PG, NG and VREF from the gates on them (plus the load on VREF). PC is a
# separate pole of MBP's gm, because the cascodes hardly change the mirror currents. capacitance
# is a command prefix that returns the gate capacitance of a device in F.
proc loop::time_constant {conditions model state sizes load capacitance ibias} {
    variable gates
    lassign $state x guess
    set matrix [jacobian $model $x $guess]
    foreach node {pg ng vref pc} {
        set total [expr {$node eq "vref" ? $load : 0.0}]
        foreach device [dict get $gates $node] {
            if {[dict exists $sizes $device]} {
                set total [expr {$total + [{*}$capacitance $device]}]
            }
        }
        set cap($node) $total
    }
    set scaled {}
    foreach row $matrix node {pg ng vref} {
        lappend scaled [lmap value $row {expr {$value / $cap($node)}}]
    }
    set slowest [slowest [eigenvalues $scaled]]
    set tau_loop [expr {-1.0 / [lindex $slowest 0]}]

    set ut [dict get $conditions ut]
    set mirror [dict get $conditions mirror]
    set level [expr {$ibias / ([dict get $mirror isq] * [size::ratio [dict get $sizes MBP]])}]
    set gm [expr {$ibias * [size::gm_over_id [dict get $mirror n] $ut $level]}]
    if {[dict exists $sizes RDB]} {
        set gm [expr {$gm / (1.0 + [dict get $mirror n] * $gm * [dict get $model r6] * [dict get $sizes RDB series] / [dict get $sizes RD6 series])}]
    }
    set tau_pc [expr {$cap(pc) / $gm}]
    return [dict create tau [expr {max($tau_loop, $tau_pc)}] tau_loop $tau_loop tau_pc $tau_pc \
        oscillating [expr {[lindex $slowest 1] != 0.0}] \
        cpg $cap(pg) cng $cap(ng) cvref $cap(vref) cpc $cap(pc)]
}
