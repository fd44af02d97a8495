# The ACM model of tool/acm.tcl and its fits, on known points and synthetic curves

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool acm.tcl]

proc acm_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# synthetic transfer curve, vg from 0 to 1.2 V in 5 mV steps, vd 0.6 V above vs: {vg id}
proc acm_curve {n isq vt0 s vs} {
    set vd [expr {$vs + 0.6}]
    set params [dict create n $n isq $isq vt0 $vt0]
    set vg {}
    set id {}
    for {set k 0} {$k <= 240} {incr k} {
        lappend vg [expr {$k * 0.005}]
        lappend id [acm::current $params [lindex $vg end] $vs $vd 0.025852 $s]
    }
    list $vg $id
}

# hand-made curve from the steps of ln I, 0.1 V apart: {vg id}
proc acm_steps {steps} {
    set vg 0.0
    set id [expr {exp(-20.0)}]
    set level -20.0
    foreach step $steps {
        set level [expr {$level + $step}]
        lappend vg [expr {[llength $vg] / 10.0}]
        lappend id [expr {exp($level)}]
    }
    list $vg $id
}

set acm_ut 0.025852
set acm_sets {
    first {n 1.27 isq 141e-9 vt0 0.46 s 0.2 vs 0.0}
    second {n 1.45 isq 23e-9 vt0 0.62 s 0.05 vs 0.1}
}
foreach name {first second} {
    dict with acm_sets $name {}
    dict set acm_sets $name curve [acm_curve $n $isq $vt0 $s $vs]
    dict set acm_sets $name start [dict create n [expr {$n * 1.2}] isq [expr {$isq * 0.8}] vt0 [expr {$vt0 + 0.05}]]
}

# F and its inverse
test acm-F-3 {F(3) is zero} -body {
    expr {abs([acm::F 3]) < 1e-12}
} -result 1

test acm-F-8 {F(8) is 1 + ln 2} -body {
    acm_near [acm::F 8] 1.6931471805599453 1e-12
} -result 1

test acm-F-quarter {F(0.25) against the value worked by hand} -body {
    acm_near [acm::F 0.25] -3.0187486669888608 1e-12
} -result 1

test acm-F-nonpositive {F of zero or a negative level fails} -body {
    list [catch {acm::F 0}] [catch {acm::F -1e-3}] [catch {acm::F x}]
} -result {1 1 1}

test acm-Finv-roundtrip {Finv undoes F from weak to strong inversion} -body {
    lmap i {1e-12 1e-3 1 3 100 1e4} {acm_near [acm::Finv [acm::F $i]] $i 1e-9}
} -result {1 1 1 1 1 1}

test acm-Finv-0 {Finv(0) is 3} -body {
    acm_near [acm::Finv 0] 3 1e-12
} -result 1

test acm-Finv-weak {deep in weak inversion F(i) tends to ln(i/2) - 1, so i to 2 exp(v + 1)} -body {
    acm_near [acm::Finv -30] [expr {2.0 * exp(-29.0)}] 1e-6
} -result 1

test acm-Finv-range {F undoes Finv from -40 to 200} -body {
    lmap v {-40 -5 0 10 200} {expr {abs([acm::F [acm::Finv $v]] - $v) < 1e-9}}
} -result {1 1 1 1 1}

test acm-Finv-garbled {Finv of a non-number fails} -body {
    acm::Finv 1.2.3
} -returnCodes error -result {acm::Finv: v is not a finite number: "1.2.3"}

# current
test acm-current-known {at vg = vt0 + n vs the forward level is 3} -body {
    set params {n 1.27 isq 141e-9 vt0 0.46}
    acm_near [acm::current $params [expr {0.46 + 1.27 * 0.1}] 0.1 0.7 0.025852 0.2] 84.6e-9 1e-9
} -result 1

test acm-current-drain {the drain term counts below saturation} -body {
    set params {n 1.27 isq 141e-9 vt0 0.46}
    set reverse [acm::Finv [expr {-0.05 / 0.025852}]]
    list [acm_near [acm::current $params 0.46 0.0 0.05 0.025852 0.2] [expr {141e-9 * 0.2 * (3 - $reverse)}] 1e-12] \
        [acm::current $params 0.6 0.2 0.2 0.025852 0.2] \
        [acm_near [acm::current $params 0.6 0.3 0.1 0.025852 0.2] [expr {-[acm::current $params 0.6 0.1 0.3 0.025852 0.2]}] 1e-12]
} -result {1 0.0 1}

test acm-current-params {a parameter set without vt0 fails} -body {
    acm::current {n 1.27 isq 141e-9} 0.6 0 0.6 0.025852 0.2
} -returnCodes error -result {acm::current: the parameters have no vt0}

test acm-current-integers {integer inputs are not divided as integers} -body {
    acm_near [acm::current {n 2 isq 1 vt0 0} 1 0 1 1 1] [expr {[acm::Finv 0.5] - [acm::Finv -0.5]}] 1e-12
} -result 1

# normal equations
test acm-solve-pivot {a zero leading entry needs a row swap} -body {
    lmap value [acm::solve {{0 2 1} {1 1 1} {2 1 0}} {5 6 4}] {format %.12g $value}
} -result {1.66666666667 0.666666666667 3.66666666667}

test acm-solve-singular {a singular matrix fails} -body {
    acm::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {acm: singular normal equations}

# primary fit
foreach name {first second} {
    test acm-primary-$name {the primary fit recovers n, isq and vt0 within 1 %} -body {
        dict with acm_sets $name {
            lassign $curve vg id
            set fit [acm::fit_primary $vg $id $s $vs [expr {$vs + 0.6}] $acm_ut {0.01 20} $start]
            lmap key {n isq vt0} {acm_near [dict get $fit $key] [set $key] 0.01}
        }
    } -result {1 1 1}
}

test acm-primary-report {the fit reports its residual and its window} -body {
    dict with acm_sets first {
        lassign $curve vg id
        set fit [acm::fit_primary $vg $id $s $vs 0.6 $acm_ut {0.01 20} $start]
    }
    list [expr {[dict get $fit rms] < 1e-9}] [expr {[dict get $fit points] > 30}] \
        [expr {[dict get $fit first_vg] < 0.46 && [dict get $fit last_vg] > 0.46}]
} -result {1 1 1}

test acm-primary-start {two start points give the same fit} -body {
    dict with acm_sets second {
        lassign $curve vg id
        set low [acm::fit_primary $vg $id $s $vs 0.7 $acm_ut {0.01 20} $start]
        set high [acm::fit_primary $vg $id $s $vs 0.7 $acm_ut {0.01 20} \
            [dict create n [expr {$n * 0.8}] isq [expr {$isq * 1.2}] vt0 [expr {$vt0 - 0.05}]]]
    }
    lmap key {n isq vt0} {acm_near [dict get $low $key] [dict get $high $key] 1e-6}
} -result {1 1 1}

test acm-primary-double {doubling isq doubles the fitted isq} -body {
    dict with acm_sets first {
        lassign $curve vg id
        set single [acm::fit_primary $vg $id $s $vs 0.6 $acm_ut {0.01 20} $start]
        set double [acm::fit_primary $vg [lmap value $id {expr {2 * $value}}] $s $vs 0.6 $acm_ut {0.01 20} $start]
    }
    list [acm_near [dict get $double isq] [expr {2 * [dict get $single isq]}] 1e-6] \
        [acm_near [dict get $double isq] [expr {2 * 141e-9}] 0.01]
} -result {1 1}

test acm-primary-source {the source voltage enters the fit} -body {
    dict with acm_sets second {
        lassign $curve vg id
        set fit [acm::fit_primary $vg $id $s 0.0 0.7 $acm_ut {0.01 20} $start]
    }
    set fitted [dict get $fit vt0]
    list [expr {abs($fitted - 0.62) > 0.1}] [expr {abs($fitted - (0.62 + 1.45 * 0.1)) < 1e-3}]
} -result {1 1}

test acm-primary-few {a window holding fewer than 6 points fails} -body {
    dict with acm_sets first {
        lassign $curve vg id
        acm::fit_primary $vg $id $s $vs 0.6 $acm_ut {2.9 3.1} $start
    }
} -returnCodes error -match glob -result {acm::fit_primary: * points in the window {2.9 3.1}, at least 6 needed}

test acm-primary-garbled {a non-numeric gate voltage fails} -body {
    dict with acm_sets first {
        lassign $curve vg id
        acm::fit_primary [lreplace $vg 7 7 0.03.5] $id $s $vs 0.6 $acm_ut {0.01 20} $start
    }
} -returnCodes error -result {acm::fit_primary: vg entry 7 is not a finite number: "0.03.5"}

test acm-primary-drain {a drain at or below the source fails} -body {
    dict with acm_sets first {
        lassign $curve vg id
        acm::fit_primary $vg $id $s $vs 0.0 $acm_ut {0.01 20} $start
    }
} -returnCodes error -result {acm::fit_primary: vd (0.0) must be above vs (0.0) for a positive current}

# vt0 alone
foreach name {first second} {
    test acm-vt0-$name {vt0 within 1 mV with n and isq given} -body {
        dict with acm_sets $name {
            lassign $curve vg id
            set fitted [acm::fit_vt0 $vg $id $s $vs [expr {$vs + 0.6}] $acm_ut {0.01 20} \
                [dict create n $n isq $isq vt0 [expr {$vt0 - 0.08}]]]
            expr {abs($fitted - $vt0) < 1e-3}
        }
    } -result 1
}

# gm/ID fit
foreach name {first second} {
    test acm-gmid-$name {the gm/ID fit recovers n, isq and vt0 within 1 %} -body {
        dict with acm_sets $name {
            lassign $curve vg id
            set fit [acm::fit_gmid $vg $id $s $vs $acm_ut]
            lmap key {n isq vt0} {acm_near [dict get $fit $key] [set $key] 0.01}
        }
    } -result {1 1 1}
}

test acm-gmid-early {the largest gm/ID early, a smaller peak after it} -body {
    lassign [acm_steps {3 2 1 1.6 1.8 0.4 0.2}] vg id
    set fit [acm::fit_gmid $vg $id 0.2 0.1 $acm_ut]
    list [format %.6f [dict get $fit plateau]] [dict get $fit plateau_vg] [format %.6f [dict get $fit vg_at_3]] \
        [acm_near [dict get $fit n] [expr {1.0 / (25 * $acm_ut)}] 1e-9] \
        [acm_near [dict get $fit isq] [expr {exp(-20.0 + 3 + 2 * 5 / 6.0) / 3 / 0.2}] 1e-9] \
        [acm_near [dict get $fit vt0] [expr {0.55 / 3 - 0.1 / (25 * $acm_ut)}] 1e-9]
} -result {25.000000 0.1 0.183333 1 1 1}

test acm-gmid-late {the largest gm/ID late, a smaller peak and a dip before it} -body {
    lassign [acm_steps {1 3 0.6 1.4 4 1 0.5 0.2}] vg id
    set fit [acm::fit_gmid $vg $id 0.2 0.0 $acm_ut]
    list [format %.6f [dict get $fit plateau]] [dict get $fit plateau_vg] [format %.6f [dict get $fit vg_at_3]] \
        [acm_near [dict get $fit isq] [expr {exp(-9.6) / 3 / 0.2}] 1e-9]
} -result {27.000000 0.4 0.540000 1}

test acm-gmid-no-fall {gm/ID that never falls to 2/3 of its plateau fails} -body {
    lassign [acm_steps {1 3 2.5 2.2 2 1.9}] vg id
    acm::fit_gmid $vg $id 0.2 0.0 $acm_ut
} -returnCodes error -match glob -result {acm::fit_gmid: gm/ID never falls to 2/3 of its plateau *}

test acm-gmid-last {the plateau at the last interior point fails} -body {
    lassign [acm_steps {1 1.5 2 2.5}] vg id
    acm::fit_gmid $vg $id 0.2 0.0 $acm_ut
} -returnCodes error -result {acm::fit_gmid: the largest gm/ID is at the last interior point}

test acm-gmid-lengths {lists of unequal length fail} -body {
    lassign [acm_steps {3 2 1 1.6 1.8 0.4 0.2}] vg id
    acm::fit_gmid $vg [lrange $id 1 end] 0.2 0.0 $acm_ut
} -returnCodes error -result {acm::fit_gmid: the lists differ in length (8 and 7)}

test acm-gmid-negative {a negative current fails} -body {
    lassign [acm_steps {3 2 1 1.6 1.8 0.4 0.2}] vg id
    acm::fit_gmid $vg [lreplace $id 3 3 -1e-9] 0.2 0.0 $acm_ut
} -returnCodes error -result {acm::fit_gmid: id entry 3 must be positive, got -1e-9}

test acm-gmid-garbled {a non-numeric current fails} -body {
    lassign [acm_steps {3 2 1 1.6 1.8 0.4 0.2}] vg id
    acm::fit_gmid $vg [lreplace $id 2 2 n/a] 0.2 0.0 $acm_ut
} -returnCodes error -result {acm::fit_gmid: id entry 2 is not a finite number: "n/a"}

test acm-gmid-order {gate voltages out of order fail} -body {
    lassign [acm_steps {3 2 1 1.6 1.8 0.4 0.2}] vg id
    acm::fit_gmid [lreplace $vg 4 5 0.5 0.4] $id 0.2 0.0 $acm_ut
} -returnCodes error -result {acm::fit_gmid: vg is not strictly ascending at entry 5}

test acm-gmid-short {fewer than 5 points fail} -body {
    acm::fit_gmid {0 0.1 0.2 0.3} {1e-9 2e-9 4e-9 6e-9} 0.2 0.0 $acm_ut
} -returnCodes error -result {acm::fit_gmid: 4 points, at least 5 needed}

# straight lines
test acm-line-rising {a rising line} -body {
    set fit [acm::fit_line {0 1 2 3} {1 3 5 7}]
    list [format %.12g [dict get $fit slope]] [format %.12g [dict get $fit intercept]]
} -result {2 1}

test acm-line-falling {a falling line} -body {
    set fit [acm::fit_line {1 2 3 4} {10 7 4 1}]
    list [format %.12g [dict get $fit slope]] [format %.12g [dict get $fit intercept]]
} -result {-3 13}

test acm-line-scatter {least squares through three scattered points} -body {
    set fit [acm::fit_line {0 1 2} {0 1 1}]
    list [format %.12g [dict get $fit slope]] [format %.12g [dict get $fit intercept]]
} -result {0.5 0.166666666667}

test acm-line-errors {one point, unequal lengths, equal x and a non-number fail} -body {
    lmap pair {{{1} {2}} {{1 2} {1 2 3}} {{2 2.0 2} {1 2 3}} {{1 2} {1 x}} {{} {}}} {
        catch {acm::fit_line {*}$pair}
    }
} -result {1 1 1 1 1}

test acm-line-equal {all x equal is named} -body {
    acm::fit_line {2 2.0 2} {1 2 3}
} -returnCodes error -result {acm::fit_line: all x are equal}

test acm-slope-rising {relative slope of a growing current} -body {
    set x {0 0.5 1 1.5 2}
    acm_near [acm::rel_slope $x [lmap v $x {expr {2e-6 * exp(0.05 * $v)}}]] 0.05 1e-9
} -result 1

test acm-slope-falling {relative slope of a falling current} -body {
    set x {0.2 0.4 0.9 1.8}
    acm_near [acm::rel_slope $x [lmap v $x {expr {3e-6 * exp(-0.2 * $v)}}]] -0.2 1e-9
} -result 1

test acm-slope-errors {zero or negative y, equal x and unequal lengths fail} -body {
    list [catch {acm::rel_slope {0 1 2} {1 0 2}}] [catch {acm::rel_slope {0 1 2} {1 -2 2}}] \
        [catch {acm::rel_slope {1 1} {1 2}}] [catch {acm::rel_slope {0 1 2} {1 2}}]
} -result {1 1 1 1}

test acm-slope-named {a non-positive y is named} -body {
    acm::rel_slope {0 1 2} {1 0 2}
} -returnCodes error -result {acm::rel_slope: y entry 1 must be positive, got 0}

rename acm_near {}
rename acm_curve {}
rename acm_steps {}
unset acm_ut acm_sets
