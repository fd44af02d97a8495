# ACM MOSFET model: the current, its inverse and the fits of n, isq and vt0

namespace eval acm {}

# input checks
proc acm::number {what value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$what is not a finite number: \"$value\""
    }
    return $value
}

proc acm::positive {what value} {
    if {[number $what $value] <= 0} {
        error "$what must be positive, got $value"
    }
    return $value
}

proc acm::numbers {what values {check number}} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    set k 0
    foreach value $values {
        $check "$what entry $k" $value
        incr k
    }
    return $values
}

proc acm::same_length {caller x y} {
    if {[llength $x] != [llength $y]} {
        error "$caller: the lists differ in length ([llength $x] and [llength $y])"
    }
}

# checks a measured curve and returns ln I
proc acm::curve {caller vg id} {
    numbers "$caller: vg" $vg
    numbers "$caller: id" $id positive
    same_length $caller $vg $id
    for {set k 1} {$k < [llength $vg]} {incr k} {
        if {[lindex $vg $k] <= [lindex $vg $k-1]} {
            error "$caller: vg is not strictly ascending at entry $k"
        }
    }
    lmap value $id {expr {log($value)}}
}

# returns {n ln(isq) vt0}
proc acm::parameters {caller params} {
    foreach key {n isq vt0} {
        if {![dict exists $params $key]} {
            error "$caller: the parameters have no $key"
        }
    }
    positive "$caller: n" [dict get $params n]
    positive "$caller: isq" [dict get $params isq]
    number "$caller: vt0" [dict get $params vt0]
    dict with params {
        list [expr {double($n)}] [expr {log($isq)}] [expr {double($vt0)}]
    }
}

proc acm::bias {caller vs vd ut s} {
    number "$caller: vs" $vs
    number "$caller: vd" $vd
    positive "$caller: ut" $ut
    positive "$caller: s" $s
}

# checks the inputs of a fit of the current; returns {ln(id) p}
proc acm::fit_inputs {caller vg id s vs vd ut params} {
    set lnid [curve $caller $vg $id]
    bias $caller $vs $vd $ut $s
    if {$vd <= $vs} {
        error "$caller: vd ($vd) must be above vs ($vs) for a positive current"
    }
    list $lnid [parameters $caller $params]
}

# q = sqrt(1 + i) - 1 from q + ln q = v + 1, by Newton on u = ln q
proc acm::charge {v} {
    set x [expr {$v + 1.0}]
    set u [expr {$x > 1.0 ? log($x) : $x}]
    for {set k 0} {$k < 100} {incr k} {
        set step [expr {(exp($u) + $u - $x) / (exp($u) + 1.0)}]
        set u [expr {$u - $step}]
        if {abs($step) <= 1e-13 * max(1.0, abs($u))} {
            return [expr {exp($u)}]
        }
    }
    error "acm::Finv: no convergence at v = $v"
}

proc acm::F {i} {
    if {[number "acm::F: i" $i] <= 0} {
        error "acm::F: the inversion level must be positive, got $i"
    }
    set q [expr {$i / (sqrt(1.0 + $i) + 1.0)}]
    expr {$q - 1.0 + log($q)}
}

proc acm::Finv {v} {
    set q [charge [number "acm::Finv: v" $v]]
    expr {$q * ($q + 2.0)}
}

proc acm::current {params vg vs vd ut s} {
    lassign [parameters acm::current $params] n -> vt0
    number "acm::current: vg" $vg
    bias acm::current $vs $vd $ut $s
    set vp [expr {($vg - $vt0) / $n}]
    set forward [Finv [expr {($vp - $vs) / $ut}]]
    set reverse [Finv [expr {($vp - $vd) / $ut}]]
    expr {[dict get $params isq] * $s * ($forward - $reverse)}
}

# log residual and its derivatives in n, ln isq and vt0, one row a point;
# empty when the parameters give no positive current
proc acm::residuals {p points vs vd ut s} {
    lassign $p n a vt0
    if {$n <= 0} {
        return {}
    }
    set rows {}
    foreach {vg lnid} $points {
        set vp [expr {($vg - $vt0) / $n}]
        set qf [charge [expr {($vp - $vs) / $ut}]]
        set qr [charge [expr {($vp - $vd) / $ut}]]
        if {$qf <= $qr} {
            return {}
        }
        set level [expr {($qf - $qr) * ($qf + $qr + 2.0)}]
        set slope [expr {2.0 / (($qf + $qr + 2.0) * $n * $ut)}]
        lappend rows [list [expr {$a + log($s * $level) - $lnid}] [expr {-$slope * $vp}] 1.0 [expr {-$slope}]]
    }
    return $rows
}

proc acm::cost {rows} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 0] ** 2}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting
proc acm::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    for {set j 0} {$j < $size} {incr j} {
        lset matrix $j end+1 [lindex $vector $j]
        foreach value [lrange [lindex $matrix $j] 0 end-1] {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set j [expr {$column + 1}]} {$j < $size} {incr j} {
            if {abs([lindex $matrix $j $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $j
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-14 * $scale} {
            error "acm: singular normal equations"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $row
        for {set j [expr {$column + 1}]} {$j < $size} {incr j} {
            set factor [expr {double([lindex $matrix $j $column]) / [lindex $row $column]}]
            lset matrix $j [lmap a [lindex $matrix $j] b $row {expr {$a - $factor * $b}}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set j [expr {$size - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $matrix $j end]
        for {set k [expr {$j + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $j $k] * [lindex $result $k]}]
        }
        lset result $j [expr {double($sum) / [lindex $matrix $j $j]}]
    }
    return $result
}

# Levenberg-Marquardt over the parameters whose indices are in free
proc acm::levenberg {caller p free points vs vd ut s} {
    set rows [residuals $p $points $vs $vd $ut $s]
    if {$rows eq {}} {
        error "$caller: the start point gives no positive current"
    }
    set cost [cost $rows]
    set lambda 1e-3
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set matrix {}
        set vector {}
        foreach j $free {
            set line {}
            foreach k $free {
                set sum 0.0
                foreach row $rows {
                    set sum [expr {$sum + [lindex $row $j+1] * [lindex $row $k+1]}]
                }
                lappend line [expr {$j == $k ? $sum * (1.0 + $lambda) : $sum}]
            }
            lappend matrix $line
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum - [lindex $row 0] * [lindex $row $j+1]}]
            }
            lappend vector $sum
        }
        set step [solve $matrix $vector]

        # steps below 1e-10 of n, of ln isq and of a volt
        set trial $p
        set done 1
        foreach j $free delta $step {
            set scale [expr {$j == 0 ? [lindex $p 0] : 1.0}]
            if {abs($delta) > 1e-10 * $scale} {
                set done 0
            }
            lset trial $j [expr {[lindex $p $j] + $delta}]
        }
        if {$done} {
            return $p
        }

        set next [residuals $trial $points $vs $vd $ut $s]
        if {$next ne {} && [cost $next] < $cost} {
            lassign [list $trial $next [cost $next]] p rows cost
            set lambda [expr {max($lambda / 10.0, 1e-12)}]
        } else {
            set lambda [expr {$lambda * 10.0}]
        }
    }
    error "$caller: no convergence in 200 iterations"
}

# indices of the points whose measured level I_D / I_S lies in the window
proc acm::inside {p lnid window s} {
    set low [expr {log([lindex $window 0] * $s) + [lindex $p 1]}]
    set high [expr {log([lindex $window 1] * $s) + [lindex $p 1]}]
    set chosen {}
    set k 0
    foreach value $lnid {
        if {$value >= $low && $value <= $high} {
            lappend chosen $k
        }
        incr k
    }
    return $chosen
}

# Fits until the window holds the same points before and after; returns {p points}.
# A point on the window's edge can make the set alternate, and then the fit takes the
# union of the sets that repeat.
proc acm::rounds {caller p free vg lnid window s vs vd ut} {
    numbers "$caller: window" $window
    lassign $window low high
    if {[llength $window] != 2 || $low <= 0 || $high <= $low} {
        error "$caller: the window must be two inversion levels 0 < low < high, got \"$window\""
    }
    set chosen [inside $p $lnid $window $s]
    set history {}
    set union 0
    for {set round 0} {$round < 20} {incr round} {
        if {[llength $chosen] < 6} {
            error "$caller: [llength $chosen] points in the window {$window}, at least 6 needed"
        }
        set points {}
        foreach k $chosen {
            lappend points [lindex $vg $k] [lindex $lnid $k]
        }
        set p [levenberg $caller $p $free $points $vs $vd $ut $s]
        if {$union} {
            return [list $p $points]
        }
        lappend history $chosen
        set next [inside $p $lnid $window $s]
        if {$next eq $chosen} {
            return [list $p $points]
        }
        set seen [lsearch -exact $history $next]
        if {$seen >= 0} {
            set chosen [lsort -integer -unique [concat {*}[lrange $history $seen end]]]
            set union 1
        } else {
            set chosen $next
        }
    }
    error "$caller: the points in the window still change after 20 rounds"
}

proc acm::fit_primary {vg id s vs vd ut window start} {
    lassign [fit_inputs acm::fit_primary $vg $id $s $vs $vd $ut $start] lnid p
    lassign [rounds acm::fit_primary $p {0 1 2} $vg $lnid $window $s $vs $vd $ut] p points
    lassign $p n a vt0
    set count [expr {[llength $points] / 2}]
    dict create n $n isq [expr {exp($a)}] vt0 $vt0 \
        rms [expr {sqrt([cost [residuals $p $points $vs $vd $ut $s]] / $count)}] \
        points $count first_vg [lindex $points 0] last_vg [lindex $points end-1]
}

proc acm::fit_vt0 {vg id s vs vd ut window params} {
    lassign [fit_inputs acm::fit_vt0 $vg $id $s $vs $vd $ut $params] lnid p
    lindex [rounds acm::fit_vt0 $p {2} $vg $lnid $window $s $vs $vd $ut] 0 2
}

proc acm::fit_gmid {vg id s vs ut} {
    set lnid [curve acm::fit_gmid $vg $id]
    number "acm::fit_gmid: vs" $vs
    positive "acm::fit_gmid: ut" $ut
    positive "acm::fit_gmid: s" $s
    set size [llength $vg]
    if {$size < 5} {
        error "acm::fit_gmid: $size points, at least 5 needed"
    }

    # gm/ID at the interior points, index k for point k
    set gmid {{}}
    for {set k 1} {$k < $size - 1} {incr k} {
        lappend gmid [expr {([lindex $lnid $k+1] - [lindex $lnid $k-1]) / ([lindex $vg $k+1] - [lindex $vg $k-1])}]
    }

    # plateau
    set top 1
    for {set k 2} {$k < $size - 1} {incr k} {
        if {[lindex $gmid $k] > [lindex $gmid $top]} {
            set top $k
        }
    }
    if {$top == $size - 2} {
        error "acm::fit_gmid: the largest gm/ID is at the last interior point"
    }
    set plateau [lindex $gmid $top]
    if {$plateau <= 0} {
        error "acm::fit_gmid: gm/ID is nowhere positive"
    }

    # first fall to 2/3 of the plateau, where i_f = 3
    set target [expr {$plateau * 2.0 / 3.0}]
    for {set k [expr {$top + 1}]} {$k < $size - 1} {incr k} {
        if {[lindex $gmid $k] <= $target} {
            break
        }
    }
    if {$k == $size - 1} {
        error "acm::fit_gmid: gm/ID never falls to 2/3 of its plateau $plateau"
    }
    set t [expr {([lindex $gmid $k-1] - $target) / ([lindex $gmid $k-1] - [lindex $gmid $k])}]
    set vg3 [expr {[lindex $vg $k-1] + $t * ([lindex $vg $k] - [lindex $vg $k-1])}]
    set lnid3 [expr {[lindex $lnid $k-1] + $t * ([lindex $lnid $k] - [lindex $lnid $k-1])}]

    set n [expr {1.0 / ($plateau * $ut)}]
    dict create n $n isq [expr {exp($lnid3) / 3.0 / $s}] vt0 [expr {$vg3 - $n * $vs}] \
        plateau $plateau plateau_vg [lindex $vg $top] vg_at_3 $vg3
}

proc acm::line {caller x y} {
    numbers "$caller: x" $x
    numbers "$caller: y" $y
    same_length $caller $x $y
    set count [llength $x]
    if {$count < 2} {
        error "$caller: $count point, at least 2 needed"
    }
    if {[llength [lsort -unique -real $x]] == 1} {
        error "$caller: all x are equal"
    }
    set mx [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach a $x b $y {
        set sxx [expr {$sxx + ($a - $mx) ** 2}]
        set sxy [expr {$sxy + ($a - $mx) * ($b - $my)}]
    }
    set slope [expr {$sxy / $sxx}]
    dict create slope $slope intercept [expr {$my - $slope * $mx}]
}

proc acm::fit_line {x y} {
    line acm::fit_line $x $y
}

proc acm::rel_slope {x y} {
    numbers "acm::rel_slope: y" $y positive
    dict get [line acm::rel_slope $x [lmap value $y {expr {log($value)}}]] slope
}
