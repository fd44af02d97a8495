# The self-cascode core in ACM terms: parameters at a corner, the solved operating point and
# the predictions that follow from it

namespace eval core {
    variable boltzmann_over_q 8.617333262e-5
}

proc core::thermal_voltage {temp} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp + 273.15)}]
}

# quadratic through the three extracted temperatures; outside them it extrapolates
proc core::interpolate {temps values temp} {
    if {[llength $temps] != 3 || [llength $values] != 3 || [llength [lsort -unique -real $temps]] != 3} {
        error "interpolation needs three temperatures, got \"$temps\""
    }
    set result 0.0
    foreach ti $temps vi $values {
        set term $vi
        foreach tj $temps {
            if {$tj != $ti} {
                set term [expr {$term * ($temp - $tj) / double($ti - $tj)}]
            }
        }
        set result [expr {$result + $term}]
    }
    return $result
}

# {n isq vt0 beta vds} of a device at any temperature; fit is primary or gmid
proc core::device {acm process device fit temp} {
    if {![dict exists $acm $process devices $device]} {
        error "no ACM parameters of $device at $process"
    }
    set table [dict get $acm $process devices $device]
    set temps [lsort -real [dict keys $table]]
    foreach key {n isq vt0 beta} {
        set values {}
        foreach t $temps {
            set entry [dict get $table $t]
            set value [expr {$fit ne "primary" && $key ne "beta" ? [dict get $entry $fit $key] : [dict get $entry $key]}]
            lappend values [expr {$key eq "isq" ? log($value) : $value}]
        }
        set $key [interpolate $temps $values $temp]
    }
    set vds [dict get $table [lindex $temps 0] vds]
    return [dict create n $n isq [expr {exp($isq)}] vt0 $vt0 beta $beta vds $vds]
}

# relative output conductance in 1/V of an output case at any temperature
proc core::conductance {acm process case kind temp} {
    if {![dict exists $acm $process output $case]} {
        error "no output conductance of $case at $process"
    }
    set table [dict get $acm $process output $case]
    set temps [lsort -real [dict keys $table]]
    set values [lmap t $temps {dict get $table $t $kind}]
    return [expr {[interpolate $temps $values $temp] / 100.0}]
}

# Everything the core equations need at one process and temperature
proc core::conditions {acm sizing process temp} {
    set models [dict get $sizing models]
    return [dict create temp $temp ut [thermal_voltage $temp] \
        stack [device $acm $process [dict get $models stack device] [dict get $models stack fit] $temp] \
        pair [device $acm $process [dict get $models pair device] [dict get $models pair fit] $temp] \
        mirror [device $acm $process [dict get $models mirror device] [dict get $models mirror fit] $temp] \
        mirror_gmid [device $acm $process [dict get $models mirror device] gmid $temp] \
        source [mismatch::source_slope [dict get $acm mismatch] $process $temp] \
        g8_local [conductance $acm $process M8 local $temp] \
        gmirror [conductance $acm $process mirror cascode $temp]]
}

# inversion level from the ACM F, for any real argument
proc core::level {v} {
    return [acm::Finv $v]
}

# ln K = F(G1 i) - F(i) for i; ln K must exceed ln G1, the weak-inversion limit
proc core::first_level {lnk g1} {
    if {$g1 <= 1.0} {
        error "G1 = $g1 is not above 1"
    }
    if {$lnk <= log($g1)} {
        return ""
    }
    set low -30.0
    set high 12.0
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        set i [expr {exp($middle)}]
        if {[acm::F [expr {$g1 * $i}]] - [acm::F $i] < $lnk} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(0.5 * ($low + $high))}]
}

# d ln i_f1 / d ln K at i_f1 and G1
proc core::gain {if1 g1} {
    set slope [list apply {{x} {expr {$x / (2.0 * (sqrt(1.0 + $x) - 1.0))}}}]
    expr {1.0 / ([{*}$slope [expr {$g1 * $if1}]] - [{*}$slope $if1])}
}

# G1 and G2 of a sizing; r4 = I4 / I6 and r7 = I7 / I6 are the mirror ratios
proc core::gains {counts r4 r7} {
    dict with counts {
        set s1 [expr {1.0 / $k1}]
        set s2 [expr {1.0 / $k2}]
        set s3 [expr {1.0 / $k3}]
    }
    set g1 [expr {1.0 + (1.0 + 1.0 / $r4) * $s1 / $s2}]
    set g2 [expr {$g1 + (1.0 + 1.0 / $r4 + $r7 / $r4) * $s1 / $s3}]
    return [list $g1 $g2]
}

# Operating point of the core. counts holds the series counts k1, k2, k3 of the stack segment and
# the pair units a (M8) and b (M9). V_T of every stack device follows its segments' own V_DS.
# Returns a dict of vref, vn1, vn2, iref, i8, i9, if1, if2, if3, if8, if9.
proc core::solve {conditions counts segment unit {r4 1.0} {r7 1.0} {d8 1.0}} {
    set ut [dict get $conditions ut]
    set stack [dict get $conditions stack]
    set pair [dict get $conditions pair]
    dict with counts {}
    set k [expr {double($a) / $b}]
    # The pair follows its source with s / U_T, not 1 / U_T (the extracted source coefficient s),
    # so a change of the ratio moves V_DS2 by U_T / s. The op itself keeps U_T ln K, which the
    # agreement holds within a few percent, because M8 and M9 also sit at different drain voltages.
    set source [dict get $conditions source]
    set vds2 [expr {$ut * (log($k) + log($r7 * $d8) / $source)}]
    set isegment [expr {[dict get $stack isq] * $segment}]
    foreach j {1 2 3} {
        set is$j [expr {$isegment / [set k$j]}]
    }
    set n [dict get $stack n]

    # start from the closed form at a constant V_T0
    lassign [gains $counts $r4 $r7] g1 g2
    set if1 [first_level [expr {log($k * $r7 * $d8)}] $g1]
    if {$if1 eq ""} {
        error "no operating point: ln K [format %.3f [expr {log($k * $r7 * $d8)}]] is not above ln G1 [format %.3f [expr {log($g1)}]]"
    }
    set vt0 [expr {[dict get $stack vt0] + [dict get $stack beta] * [dict get $stack vds]}]
    set x [list [expr {$vt0 + $n * $ut * [acm::F [expr {$g2 * $if1}]]}] \
        [expr {$ut * ([acm::F [expr {$g2 * $if1}]] - [acm::F [expr {$g1 * $if1}]])}] \
        [expr {log($is1 * $if1)}]]

    set residual [list apply {{x stack n ut vds2 k1 k2 k3 is1 is2 is3 r4 r7} {
        lassign $x vref vn2 lni
        set i1 [expr {exp($lni)}]
        set vn1 [expr {$vn2 + $vds2}]
        set vt [dict get $stack vt0]
        set beta [dict get $stack beta]
        set vds0 [dict get $stack vds]
        set vp1 [expr {($vref - ($vt + $beta * ($vds0 - ($vref - $vn1) / $k1))) / $n}]
        set vp2 [expr {($vref - ($vt + $beta * ($vds0 - $vds2 / $k2))) / $n}]
        set vp3 [expr {($vref - ($vt + $beta * ($vds0 - $vn2 / $k3))) / $n}]
        set e1 [expr {$is1 * ([acm::Finv [expr {($vp1 - $vn1) / $ut}]] - [acm::Finv [expr {($vp1 - $vref) / $ut}]]) / $i1 - 1.0}]
        set e2 [expr {$is2 * ([acm::Finv [expr {($vp2 - $vn2) / $ut}]] - [acm::Finv [expr {($vp2 - $vn1) / $ut}]]) / $i1 - (1.0 + 1.0 / $r4)}]
        set e3 [expr {$is3 * ([acm::Finv [expr {$vp3 / $ut}]] - [acm::Finv [expr {($vp3 - $vn2) / $ut}]]) / $i1 - (1.0 + (1.0 + $r7) / $r4)}]
        list $e1 $e2 $e3
    }}]
    set arguments [list $stack $n $ut $vds2 $k1 $k2 $k3 $is1 $is2 $is3 $r4 $r7]

    set steps {1e-6 1e-6 1e-6}
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set f [{*}$residual $x {*}$arguments]
        if {max(abs([lindex $f 0]), abs([lindex $f 1]), abs([lindex $f 2])) < 1e-10} {
            break
        }
        set jacobian {}
        foreach column {0 1 2} step $steps {
            set shifted [lreplace $x $column $column [expr {[lindex $x $column] + $step}]]
            set g [{*}$residual $shifted {*}$arguments]
            lappend jacobian [lmap after $g before $f {expr {($after - $before) / $step}}]
        }
        # rows of the matrix are the equations
        set matrix [lmap row {0 1 2} {lmap column {0 1 2} {lindex $jacobian $column $row}}]
        set delta [acm::solve $matrix [lmap value $f {expr {-$value}}]]
        # limit the voltage steps to a few U_T so that Newton cannot jump branches
        set scale 1.0
        foreach value [lrange $delta 0 1] {
            set scale [expr {min($scale, 3.0 * $ut / max(abs($value), 1e-30))}]
        }
        set scale [expr {min($scale, 1.0 / max(abs([lindex $delta 2]), 1e-30))}]
        set x [lmap value $x change $delta {expr {$value + $scale * $change}}]
    }
    if {$iteration == 60} {
        error "no operating point: the core equations did not converge"
    }
    lassign $x vref vn2 lni
    set i1 [expr {exp($lni)}]
    set vn1 [expr {$vn2 + $vds2}]
    set ipair [expr {[dict get $pair isq] * $unit}]
    return [dict create vref $vref vn1 $vn1 vn2 $vn2 iref $i1 \
        i8 [expr {$i1 / $r4}] i9 [expr {$i1 * $r7 / $r4}] \
        if1 [expr {$i1 / $is1}] if2 [expr {$i1 / $is1 + $i1 * (1.0 + 1.0 / $r4) / $is2}] \
        if3 [expr {$i1 / $is1 + $i1 * (1.0 + 1.0 / $r4) / $is2 + $i1 * (1.0 + (1.0 + $r7) / $r4) / $is3}] \
        if8 [expr {$i1 / $r4 / ($ipair * $a)}] if9 [expr {$i1 * $r7 / $r4 / ($ipair * $b)}] \
        g1 $g1 g2 $g2 gain [gain $if1 $g1]]
}
