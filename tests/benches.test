# The bench decks' measurements on a stand-in block whose response is known (tests/cases/standin.spice)

set root [file dirname [file dirname [file normalize [info script]]]]

# figures a bench prints: name -> value
proc bench {deck netlist args} {
    global root
    set output [exec sh -c "cd $root && benches/run.sh $netlist $deck tt 1.2 27 $args 2>&1"]
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^tt 27: (\w+) += +(\S+)} $line -> name value] || ![string is double -strict $value]} {
            error "cannot read \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc standin {deck args} {
    bench benches/$deck.sp tests/cases/standin.spice {*}$args
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "near" : "$value, not $expected"}
}

# op
test op-currents {supply current counts the output, IREF is the load current} -body {
    set figures [standin op i0=3n isup=7n v0=0.53]
    list [near [dict get $figures supply_current_na] 10 1e-6] [near [dict get $figures iref_na] 3 1e-6] \
        [near [dict get $figures vref_v] 0.53 1e-9] [near [dict get $figures vn1_mv] 50 1e-6] \
        [near [dict get $figures vn2_mv] 25 1e-6]
} -result {near near near near near}

# line: (VREF(1.8) - VREF(1.0)) / (VREF(1.2) 0.8 V) on either side of 1 %/V, and either slope
test line-past-limit {a slope of 5.05 mV/V on 0.5 V reads 1.01 %/V} -body {
    near [dict get [standin line line=0.00505] vref_ls_pct_per_v] 1.01 1e-6
} -result near

test line-under-limit {a slope of 4.95 mV/V on 0.5 V reads 0.99 %/V} -body {
    near [dict get [standin line line=0.00495] vref_ls_pct_per_v] 0.99 1e-6
} -result near

test line-falling {a falling VREF reads the same magnitude} -body {
    near [dict get [standin line line=-0.00505] vref_ls_pct_per_v] 1.01 1e-6
} -result near

test line-current {IREF rising 10 % per volt reads 10 %/V, 10.1 % per volt 10.1 %/V} -body {
    list [near [dict get [standin line iline=0.1] iref_ls_pct_per_v] 10 1e-6] \
        [near [dict get [standin line iline=-0.101] iref_ls_pct_per_v] 10.1 1e-6]
} -result {near near}

# temp: box method over -40 C to 85 C
proc box {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    expr {1e6 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($mean * 125)}
}

proc curve {center} {
    set values {}
    for {set temp -40} {$temp <= 85} {incr temp 5} {
        lappend values [expr {0.5 + 1e-6 * ($temp - $center) ** 2}]
    }
    return $values
}

test temp-linear {a slope of 10 uV/K on 0.5 V reads about 20 ppm/C} -body {
    near [dict get [standin temp tcoef=1e-5] vref_tc_ppm_per_c] 20.0018 1e-3
} -result near

test temp-hot-end {a bowl centred at 20 C, highest at 85 C} -body {
    near [dict get [standin temp curve=1e-6 center=20] vref_tc_ppm_per_c] [box [curve 20]] 1e-3
} -result near

test temp-cold-end {a bowl centred at 30 C, highest at -40 C} -body {
    near [dict get [standin temp curve=1e-6 center=30] vref_tc_ppm_per_c] [box [curve 30]] 1e-3
} -result near

# startup: VDD crosses 1.0 V at 8.33 us on the fast ramp and at 833.33 us on the slow one
test startup-fast-worse {VREF settling at 1.546 ms makes the fast ramp the worst} -body {
    set figures [standin startup tsettle=1.5m tau=10u]
    set settled [expr {1500 + 10 * log(100)}]
    list [near [dict get $figures t99_fast_us] [expr {$settled - 8.333}] 1] \
        [near [dict get $figures t99_slow_us] [expr {$settled - 833.333}] 1] \
        [near [dict get $figures t99_us] [expr {$settled - 8.333}] 1]
} -result {near near near}

test startup-slow-worse {IREF low while VDD is under 1.18 V makes the slow ramp the worst} -body {
    set figures [standin startup iramp=0.5]
    list [near [dict get $figures t99_fast_us] 1.5 0.5] [near [dict get $figures t99_slow_us] 150 1] \
        [near [dict get $figures t99_us] 150 1]
} -result {near near near}

test startup-end-past-limit {a run that ends 1.1 % from the operating point has not settled} -body {
    set figures [standin startup endoff=0.011]
    list [dict get $figures end_error_fast_pct] [dict get $figures t99_us]
} -result {1.1 6000}

test startup-end-under-limit {a run that ends 0.9 % from the operating point has settled} -body {
    set figures [standin startup tsettle=1.5m tau=10u endoff=0.009]
    set settled [expr {1500 + 10 * log(1 / (1 - 0.99 / 0.991))}]
    near [dict get $figures t99_us] [expr {$settled - 8.333}] 1
} -result near

test startup-settled-early {a block inside 1 % before VDD reaches 1.0 V counts zero} -body {
    dict get [standin startup] t99_us
} -result 0

# garbled inputs
test bench-no-netlist {a missing netlist fails} -body {
    bench benches/op.sp tests/cases/nothing.spice
} -returnCodes error -match glob -result {*no netlist*}

test bench-garbled-netlist {a netlist that ngspice cannot read fails} -body {
    bench benches/op.sp tests/cases/garbled.spice
} -returnCodes error -match glob -result {*ngspice*}

test bench-wrong-block {a netlist without a subcircuit named olive_ref fails} -body {
    bench benches/op.sp tests/cases/wrong_name.spice
} -returnCodes error -match glob -result {*ngspice*}

# kick: slow time constant from the decay between 1/e and 1/e^3 of the peak
test kick-rc {100 Mohm on 1 pF decays with 100 us} -body {
    near [dict get [bench review/kick.sp tests/cases/rc_standin.spice] slow_tau_us] 100 2
} -result near

test kick-rc-slower {300 Mohm on 1 pF decays with 300 us} -body {
    near [dict get [bench review/kick.sp tests/cases/rc_standin.spice rhold=300meg] slow_tau_us] 300 6
} -result near

# gm/ID estimate against the plan's hand figures for nfet_01v8_lvt 2/10 at tt, 27 C:
# n = 1.27, V_T0 = 0.46 V, I_SQ = 141 nA
test gmid-nfet-plan {the gm/ID run lands near the plan's estimate} -body {
    set figures [bench review/gmid.sp build/netlist/olive_ref.spice]
    list [near [dict get $figures n_nfet] 1.27 0.07] [near [dict get $figures vt0_nfet] 0.46 0.02] \
        [near [dict get $figures isq_nfet_na] 141 35]
} -result {near near near}

test gmid-pfet-sense {the pfet run reads a negative gate threshold and a positive current} -body {
    set figures [bench review/gmid.sp build/netlist/olive_ref.spice]
    list [expr {[dict get $figures vt0_pfet] < -0.3}] [expr {[dict get $figures isq_pfet_na] > 5}]
} -result {1 1}

# ramp: the startup bench's measurement on one ramp of any length
test ramp-iref-late {a 1 ms ramp with IREF low under 1.18 V settles 150 us after 1.0 V} -body {
    near [dict get [bench review/ramp.sp tests/cases/standin.spice ramp=1m iramp=0.5] t99_us] 150 1
} -result near

test ramp-short {a 100 us ramp with IREF low under 1.18 V settles 15 us after 1.0 V} -body {
    near [dict get [bench review/ramp.sp tests/cases/standin.spice ramp=100u iramp=0.5] t99_us] 15 0.5
} -result near

test ramp-end-past-limit {a run that ends 1.1 % from the operating point has not settled} -body {
    dict get [bench review/ramp.sp tests/cases/standin.spice ramp=100u endoff=0.011] t99_us
} -result 6000

test ramp-no-length {a ramp without a length fails} -body {
    bench review/ramp.sp tests/cases/standin.spice
} -returnCodes error -match glob -result {*ngspice*}
