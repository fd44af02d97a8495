# Headroom of the simulated op, the degeneration segment's resistance and the sweep's front

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {parse run extract core degeneration headroom sweep} {
    source [file join $root tool $module.tcl]
}
set headroom_cases [file join $root tests cases headroom]
set degeneration_cases [file join $root tests cases degeneration]

# Every device with 200 mV at 1.0 V, except where a test moves a node; 4 U_T is 80.4 mV at -40 C
proc roomy {} {
    dict create vref 0.55 iout 0.40 pg 0.40 pc 0.30 ng 0.35 d8 0.20 n1 0.0 n2 0.0 \
        x6 0.60 x7 0.55 x4 0.75 x11 0.60 s6 0.80 s7 0.80 s4 0.95 s11 0.80 sb 0.95
}

proc limit_cold {} {
    expr {4 * [core::thermal_voltage -40]}
}

# V_DS of M8C just under and just over 4 U_T
test headroom-just-under {M8C 0.1 mV under 4 U_T is the worst and under its limit} -body {
    set voltages [dict replace [roomy] d8 [expr {0.40 - [limit_cold] + 1e-4}]]
    lassign [headroom::check $voltages 1.0 -40 4] devices worst
    lassign $worst device vds limit
    list $device [expr {$vds < $limit}]
} -result {M8C 1}

test headroom-just-over {M8C 0.1 mV over 4 U_T passes} -body {
    set voltages [dict replace [roomy] d8 [expr {0.40 - [limit_cold] - 1e-4}]]
    lassign [headroom::check $voltages 1.0 -40 4] devices worst
    lassign $worst device vds limit
    list $device [expr {$vds < $limit}]
} -result {M8C 0}

# two devices short by unequal margins, in both orders
test headroom-worst-first {M6 shorter than M7C: M6 is named} -body {
    set voltages [dict replace [roomy] x6 0.75 x7 0.40]
    lindex [headroom::check $voltages 1.0 -40 4] 1 0
} -result M6

test headroom-worst-second {M7C shorter than M6: M7C is named} -body {
    set voltages [dict replace [roomy] x6 0.72 x7 0.36]
    lindex [headroom::check $voltages 1.0 -40 4] 1 0
} -result M7C

test headroom-hot-limit {4 U_T at 85 C is 123 mV} -body {
    lassign [headroom::check [roomy] 1.0 85 4] devices worst
    format %.1f [expr {1000 * [lindex $worst 2]}]
} -result 123.5

test headroom-missing-node {a node missing from the op fails} -body {
    headroom::check [dict remove [roomy] s7] 1.0 -40 4
} -returnCodes error -result {no voltage of S7 for M7}

test headroom-drops {the drop across each stack is VDD less its drain} -body {
    lmap {device drop} [headroom::drops [roomy] 1.0] {format "%s %.2f" $device $drop}
} -result {{RD6 0.20} {RD7 0.20} {RD4 0.05} {RD11 0.20} {RDB 0.05}}

# the reader of the batched op
test headroom-read {both candidates with every node} -body {
    set result [headroom::read [file join $headroom_cases good.out] {3 7}]
    list [dict keys $result] [dict get $result 7 pg] [dict get $result 3 sb]
} -result {{3 7} 0.31 0.95}

test headroom-read-garbled {a garbled voltage fails} -body {
    headroom::read [file join $headroom_cases garbled.out] {3 7}
} -returnCodes error -match glob -result {*garbled.out:3: "0.2l" is not a number}

test headroom-read-missing {a candidate without its line fails} -body {
    headroom::read [file join $headroom_cases missing.out] {3 7}
} -returnCodes error -match glob -result {*missing.out: no voltages of candidate 7}

test headroom-read-unfinished {a run without its last line fails} -body {
    headroom::read [file join $headroom_cases unfinished.out] {3 7}
} -returnCodes error -match glob -result {*unfinished.out: the run did not finish}

test headroom-read-error {an ngspice error fails} -body {
    headroom::read [file join $headroom_cases error.out] {3 7}
} -returnCodes error -match glob -result {*error.out:1: ngspice: Error: no convergence*}

test headroom-read-short {a line with too few voltages fails} -body {
    headroom::read [file join $headroom_cases short.out] {3 7}
} -returnCodes error -match glob -result {*short.out:3: 15 voltages, not 17}

test headroom-read-unexpected {a candidate not in the deck fails} -body {
    headroom::read [file join $headroom_cases good.out] {3}
} -returnCodes error -match glob -result {*good.out:3: candidate 7 is not expected here}

test headroom-read-no-file {a missing run fails} -body {
    headroom::read [file join $headroom_cases absent.out] {3}
} -returnCodes error -match glob -result {*no ngspice headroom run}

# the degeneration segment
set degeneration_block {model pfet_01v8_lvt w 0.42 l 20 vsd 0.05 vdd {1.0 1.8 0.1} temps {-40 27 85}}

test degeneration-read {three temperatures of nine supplies} -body {
    set table [degeneration::read [file join $degeneration_cases good.out] $degeneration_block]
    list [dict keys $table] [lindex [dict get $table 27] end]
} -result {{-40 27 85} 0.8e6}

test degeneration-negative {a negative resistance fails} -body {
    degeneration::read [file join $degeneration_cases negative.out] $degeneration_block
} -returnCodes error -match glob -result {*negative.out:2: resistance -1.5e6 is not positive}

test degeneration-missing {a missing temperature fails} -body {
    degeneration::read [file join $degeneration_cases missing.out] $degeneration_block
} -returnCodes error -match glob -result {*missing.out: no resistances at 85 C}

test degeneration-short {a line short of a supply fails} -body {
    degeneration::read [file join $degeneration_cases short.out] $degeneration_block
} -returnCodes error -match glob -result {*short.out:3: 8 resistances at 85 C, not 9}

test degeneration-garbled {a garbled resistance fails} -body {
    degeneration::read [file join $degeneration_cases garbled.out] $degeneration_block
} -returnCodes error -match glob -result {*garbled.out:2: "O.95e6" is not a number}

test degeneration-interpolate {a table point comes back, and the supply is linear between points} -body {
    set table [dict create supplies {1.0 1.1 1.2} temps {-40 27 85} \
        tt {-40 {3e6 2e6 1e6} 27 {3e6 2e6 1e6} 85 {3e6 2e6 1e6}}]
    list [format %.4g [degeneration::resistance $table tt 27 1.1]] [format %.4g [degeneration::resistance $table tt 27 1.15]]
} -result {2e+06 1.5e+06}

test degeneration-no-process {a process outside the table fails} -body {
    degeneration::resistance {supplies {1.0 1.1} temps {-40 27 85} tt {}} nokit 27 1.0
} -returnCodes error -result {no degeneration resistance at nokit}

# the front of sigma against the slowest start-up
test front-unequal-orders {a point beaten in both figures leaves the front, in either order} -body {
    list [sweep::front {1 {1.5 1800} 2 {1.6 1900} 3 {1.2 2500}}] \
        [sweep::front {2 {1.6 1900} 3 {1.2 2500} 1 {1.5 1800}}]
} -result {{3 1} {3 1}}

test front-tie {of two points equal in sigma the faster stays} -body {
    sweep::front {1 {1.5 1900} 2 {1.5 1800}}
} -result 2

