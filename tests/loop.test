# The loop's slow time constant, the mismatch model of the core and the design budgets

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {acm parse run extract limits core size sweep loop degeneration} {
    source [file join $root tool $module.tcl]
}

proc loop_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc loop_sorted {values} {
    lsort -real [lmap value $values {format %.6f [lindex $value 0]}]
}

# eigenvalues
test eigen-diagonal {a diagonal matrix gives its diagonal} -body {
    loop_sorted [loop::eigenvalues {{-1 0 0} {0 -2 0} {0 0 -3}}]
} -result {-3.000000 -2.000000 -1.000000}

test eigen-coupled {a triangular matrix gives its diagonal whatever lies above it} -body {
    loop_sorted [loop::eigenvalues {{-4 7 1} {0 -0.5 3} {0 0 -2}}]
} -result {-4.000000 -2.000000 -0.500000}

# -1 +/- 2i from the 2 x 2 block and -5 alone
test eigen-complex {a rotating block gives a complex pair} -body {
    set values [loop::eigenvalues {{-1 -2 0} {2 -1 0} {0 0 -5}}]
    lsort [lmap value $values {format "%.6f %.6f" {*}[lmap part $value {expr {abs($part)}}]}]
} -result {{1.000000 2.000000} {1.000000 2.000000} {5.000000 0.000000}}

test slowest-orders {the slowest eigenvalue is found in either order} -body {
    list [loop::slowest {{-3 0} {-0.2 0} {-1 0}}] [loop::slowest {{-0.2 0} {-1 0} {-3 0}}]
} -result {{-0.2 0} {-0.2 0}}

test slowest-unstable {a right-half-plane eigenvalue fails} -body {
    loop::slowest {{-3 0} {0.01 0}}
} -returnCodes error -match glob -result {the loop is not stable*}

test slowest-zero {an eigenvalue at zero fails} -body {
    loop::slowest {{0.0 0} {-1 0}}
} -returnCodes error -match glob -result {the loop is not stable*}

test slowest-empty {no eigenvalues fail} -body {
    loop::slowest {}
} -returnCodes error -result {no eigenvalues}

# mismatch by hand: 5.456 mV um over the 60 um2 of twelve 0.5 x 10 segments gives 0.7044 mV;
# gm / I_D = 2 / (1.27 * 25.85 mV * (1 + sqrt(1.05))) = 30.09 /V
test vt-sigma-hand {the V_T sigma of a series stack matches the hand figure} -body {
    format %.4f [expr {1000 * [size::vt_sigma 5.456e-3 {model nfet_01v8_lvt w 0.5 l 10 series 12 parallel 1}]}]
} -result 0.7044

test vt-sigma-area {four times the area halves the sigma} -body {
    set small [size::vt_sigma 5.456e-3 {w 1 l 8 series 1 parallel 4}]
    set large [size::vt_sigma 5.456e-3 {w 1 l 8 series 1 parallel 16}]
    loop_near [expr {$small / $large}] 2.0 1e-9
} -result 1

test gm-over-id-hand {gm / I_D in weak to moderate inversion matches the hand figure} -body {
    format %.2f [size::gm_over_id 1.27 0.02585 0.05]
} -result 30.09

test gm-over-id-strong {at i_f = 100 gm / I_D is 2 / (1 + sqrt(101)) of its weak-inversion value} -body {
    loop_near [expr {[size::gm_over_id 1.3 0.025 100] * 1.3 * 0.025}] [expr {2.0 / (1.0 + sqrt(101.0))}] 1e-12
} -result 1

# design budgets, one case just inside and one just past each
set loop_budgets {sigma_vref 1.3 sigma_lniref 0.10 startup_corner ss_cold t99_us 2000 samples_z 2.25}

proc loop_predictions {sigma_tt sigma_ss lniref t99} {
    dict create tt [dict create sigma_vref $sigma_tt sigma_lniref 0.05 t99_us 100] \
        ss_cold [dict create sigma_vref $sigma_ss sigma_lniref $lniref t99_us $t99]
}

test budgets-inside {a point just inside every budget misses none} -body {
    size::design_misses [dict create budgets $loop_budgets] [loop_predictions 1.29 1.3 0.099 1590]
} -result {}

test budgets-sigma-vref {sigma of VREF just past the budget at either corner is a miss} -body {
    list [llength [size::design_misses [dict create budgets $loop_budgets] [loop_predictions 1.31 1.2 0.05 100]]] \
        [llength [size::design_misses [dict create budgets $loop_budgets] [loop_predictions 1.2 1.31 0.05 100]]]
} -result {1 1}

test budgets-lniref {sigma of ln IREF just past 0.10 is a miss} -body {
    size::design_misses [dict create budgets $loop_budgets] [loop_predictions 1.0 1.0 0.101 100]
} -result {{ss_cold: sigma ln IREF 0.101 above 0.1}}

# 1600 us * exp(2.25 * 0.099) = 1999 us, and 1602 us gives 2001.5 us
test budgets-t99 {the slowest sample's start-up just past 2000 us is a miss} -body {
    list [size::design_misses [dict create budgets $loop_budgets] [loop_predictions 1.0 1.0 0.099 1600]] \
        [size::design_misses [dict create budgets $loop_budgets] [loop_predictions 1.0 1.0 0.099 1602]]
} -result {{} {{ss_cold: t99 of the slowest sample 2002 us above 2000 us}}}

test budgets-no-corner {predictions without the start-up corner fail} -body {
    size::design_misses [dict create budgets $loop_budgets] [dict create tt {sigma_vref 1.0 sigma_lniref 0.05 t99_us 100}]
} -returnCodes error -result {no prediction at the start-up corner ss_cold}

# the sweep's sigma from simulated shifts: a 1 mV rise of M8 moves VREF by 2 mV and IREF by
# 5 %, and M8 (15 um2 of nfet) has a V_T sigma of 5.456 mV um / sqrt(15 um2) = 1.409 mV
proc loop_values {args} {
    set values [dict create op {2e-9 0.5 -1e-8}]
    foreach device $sweep::matched {
        dict set values shift_$device {2e-9 0.5}
    }
    foreach {device shift} $args {
        dict set values shift_$device $shift
    }
    return $values
}

proc loop_sizes {} {
    set sizes {}
    foreach device $sweep::matched {
        dict set sizes $device {model nfet_01v8_lvt w 1 l 15 series 1 parallel 1}
    }
    return $sizes
}

test simulated-sigma-hand {one shifted device gives its sensitivity times its V_T sigma} -body {
    set result [sweep::simulated_sigma [loop_values M8 [list [expr {2e-9 * 1.05}] 0.502]] [loop_sizes] \
        {nfet_01v8_lvt 5.456e-3}]
    list [format %.4f [dict get $result sigma_vref]] [format %.4f [dict get $result sigma_lniref]]
} -result {0.5635 0.0687}

test simulated-sigma-two {two devices add in squares, in either order} -body {
    set first [sweep::simulated_sigma [loop_values M8 {2e-9 0.502} M9 {2e-9 0.499}] [loop_sizes] {nfet_01v8_lvt 5.456e-3}]
    set second [sweep::simulated_sigma [loop_values M8 {2e-9 0.499} M9 {2e-9 0.502}] [loop_sizes] {nfet_01v8_lvt 5.456e-3}]
    list [expr {[dict get $first sigma_vref] == [dict get $second sigma_vref]}] \
        [loop_near [dict get $first sigma_vref] [expr {100 * sqrt(5.0) * 1.4087e-3 / 0.5}] 1e-3]
} -result {1 1}

test simulated-sigma-missing {a device without its shifted op fails} -body {
    set values [loop_values]
    dict unset values shift_M3
    sweep::simulated_sigma $values [loop_sizes] {nfet_01v8_lvt 5.456e-3}
} -returnCodes error -match glob -result {*shift_M3*}

test simulated-sigma-no-current {a shifted op without current fails} -body {
    sweep::simulated_sigma [loop_values M1 {0 0.5}] [loop_sizes] {nfet_01v8_lvt 5.456e-3}
} -returnCodes error -result {no operating point with M1 shifted}

test simulated-sigma-no-coefficient {a model without a coefficient fails} -body {
    sweep::simulated_sigma [loop_values] [loop_sizes] {pfet_01v8_lvt 10.89e-3}
} -returnCodes error -match glob -result {*nfet_01v8_lvt*}

# choice among complete points
proc loop_point {design margin sigma t99} {
    dict create simulated_design $design simulated_margin $margin simulated_sigma_vref $sigma simulated_t99_mismatch $t99
}

test preference-classes {meeting the budgets beats the least sigma, which beats the fastest start-up} -body {
    set met [sweep::preference [loop_point {} 0.1 1.2 1500]]
    set sigma [sweep::preference [loop_point {{tt: simulated sigma VREF 1.5 %}} 0.5 1.5 1500]]
    set slow [sweep::preference [loop_point {{ss_cold: simulated t99 of the slowest sample 2500 us}} 0.5 1.1 2500]]
    list [sweep::better $met $sigma] [sweep::better $sigma $met] [sweep::better $sigma $slow] [sweep::better $slow $sigma]
} -result {1 0 1 0}

test preference-within-class {inside a class the larger margin or the smaller sigma wins, in either order} -body {
    set a [sweep::preference [loop_point {} 0.3 1.2 1500]]
    set b [sweep::preference [loop_point {} 0.2 1.0 1500]]
    set c [sweep::preference [loop_point {{tt: simulated sigma VREF 1.6 %}} 0.3 1.6 1500]]
    set d [sweep::preference [loop_point {{tt: simulated sigma VREF 1.5 %}} 0.1 1.5 1500]]
    list [sweep::better $a $b] [sweep::better $b $a] [sweep::better $d $c] [sweep::better $c $d]
} -result {1 0 1 0}
