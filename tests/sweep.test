# The K sweep: the limits reader, the core, the predictions' margins, the run readers and the choice

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {acm parse run extract limits core size sweep loop mismatch degeneration headroom} {
    source [file join $root tool $module.tcl]
}

set sweep_cases [file join $root tests cases sweep]
set sweep_scratch [file join $root build tests sweep]
file delete -force $sweep_scratch
file mkdir $sweep_scratch

proc sweep_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc sweep_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc sweep_limits {} {
    limits::read [file join $::root signoff olive_ref.limits.toml]
}

proc sweep_case_limits {name} {
    limits::read [file join $::sweep_cases $name.limits.toml]
}

# the design's spec and the extraction results, read as locals
proc sweep_spec {} {
    source [file join $::root design olive_ref spec.tcl]
    set spec
}

proc sweep_acm {} {
    set acm {}
    foreach corner {tt ss ff sf fs} {
        source [file join $::root build acm $corner.tcl]
    }
    source [file join $::root build acm mismatch.tcl]
    dict set acm mismatch $mismatch
    source [file join $::root build acm degeneration.tcl]
    dict set acm degeneration $degeneration
    set acm
}

proc sweep_candidate {k args} {
    set spec [sweep_spec]
    foreach {key value} $args {
        dict set spec sizing $key $value
    }
    size::candidate [sweep_acm] $spec [sweep_limits] $k
}

# limits::read
test limits-real {the specification table gives its five corners and rows} -body {
    set limits [sweep_limits]
    list [dict keys [dict get $limits corners]] [dict get $limits corners ss_cold process] \
        [dict get $limits corners ss_cold temp] [dict get $limits specs supply_current max] \
        [dict get $limits specs reference_current min] [dict get $limits specs reference_current max] \
        [dict get $limits specs trimmed_vref_error corners]
} -result {{tt ss_cold ff_hot fs_cold sf_hot} ss -40 50 0.7 6.0 {tt ss_cold ff_hot fs_cold sf_hot}}

test limits-garbled-line {a line without "=" fails with its number} -body {
    sweep_case_limits garbled
} -returnCodes error -match glob -result {*garbled.limits.toml:13: cannot read "max 50"}

test limits-missing-file {a limits file that does not exist fails} -body {
    sweep_case_limits nothing
} -returnCodes error -match glob -result {no limits file *nothing.limits.toml}

test limits-corner-twice {a corner given twice fails} -body {
    sweep_case_limits twice
} -returnCodes error -match glob -result {*twice.limits.toml:*: corner tt is given twice}

test limits-row-unnamed {a row without a name fails} -body {
    sweep_case_limits unnamed
} -returnCodes error -match glob -result {*unnamed.limits.toml:*: a \[\[spec\]\] has no name}

# A misspelled table header would otherwise drop its row from signoff without a word.
test limits-unknown-table {a table other than corner or spec fails} -body {
    sweep_case_limits misspelled
} -returnCodes error -match glob -result {*misspelled.limits.toml:13: *spce*}

# core against doc/first_sizing.rst
proc sweep_hand_conditions {{beta 0} {vds 0.4}} {
    set device [dict create n 1.27 isq 141e-9 vt0 0.46 beta $beta vds $vds]
    dict create ut 0.02585 stack $device pair $device source 1.0
}

proc sweep_hand_point {args} {
    core::solve [sweep_hand_conditions {*}$args] {k1 8 k2 3 k3 3 a 5 b 2} 0.05 0.125
}

test core-hand-currents {IREF and the inversion levels of the hand sizing within 1 %} -body {
    set point [sweep_hand_point]
    lmap {key expected} {iref 2.76e-9 if1 3.13 if2 5.48 if3 9.00} {
        sweep_near [dict get $point $key] $expected 0.01
    }
} -result {1 1 1 1}

test core-hand-voltages {VREF, V(N1) and V(N2) of the hand sizing within 0.5 mV} -body {
    set point [sweep_hand_point]
    lmap {key expected} {vref 0.5235 vn1 0.0483 vn2 0.0246} {
        expr {abs([dict get $point $key] - $expected) <= 0.5e-3}
    }
} -result {1 1 1}

test core-hand-gains {G1, G2 and the gain of the hand sizing} -body {
    set point [sweep_hand_point]
    lmap {key expected} {g1 1.75 g2 2.875 gain 3.9} {
        sweep_near [dict get $point $key] $expected 0.01
    }
} -result {1 1 1}

# With V_T0 taken at 0.4 V, the segments run far below it and sit at a higher V_T.
test core-dibl-low-vds {V_T0 quoted at 0.4 V raises VREF, by less than beta times 0.4 V} -body {
    set shift [expr {[dict get [sweep_hand_point 0.01 0.4] vref] - [dict get [sweep_hand_point] vref]}]
    expr {$shift > 0 && $shift < 0.01 * 0.4}
} -result 1

test core-dibl-high-vds {V_T0 quoted at 0 V: a lower V_T at the segments' V_DS lowers VREF} -body {
    expr {[dict get [sweep_hand_point 0.01 0.0] vref] < [dict get [sweep_hand_point] vref]}
} -result 1

test core-first-level-weak-limit {no level at or below ln K = ln G1, one just above} -body {
    set just_above [core::first_level [expr {log(1.75) + 1e-3}] 1.75]
    list [core::first_level [expr {log(1.75)}] 1.75] [core::first_level [expr {log(1.7)}] 1.75] \
        [expr {$just_above > 0 && $just_above < 0.01}]
} -result {{} {} 1}

test core-first-level-g1 {G1 of 1 or below fails} -body {
    list [catch {core::first_level 1.0 1.0} message] $message [catch {core::first_level 1.0 0.5}]
} -result {1 {G1 = 1.0 is not above 1} 1}

test core-interpolate-quadratic {exact on a quadratic inside and outside the three temperatures} -body {
    set quadratic {t {expr {0.5 - 1e-3 * $t + 2e-6 * $t * $t}}}
    set values [lmap t {-40 27 85} {apply $quadratic $t}]
    lmap t {-40 0 50 120} {
        expr {abs([core::interpolate {-40 27 85} $values $t] - [apply $quadratic $t]) < 1e-12}
    }
} -result {1 1 1 1}

test core-interpolate-two {two temperatures fail} -body {
    core::interpolate {-40 85} {0.5 0.4} 27
} -returnCodes error -result {interpolation needs three temperatures, got "-40 85"}

test core-interpolate-repeated {a temperature given twice fails} -body {
    core::interpolate {27 27 85} {0.5 0.48 0.45} 27
} -returnCodes error -match glob -result *

test core-gain-difference {the gain matches a central difference of first_level} -body {
    set step 1e-4
    lmap {k g1} {2.5 1.75 8 3.0} {
        set lnk [expr {log($k)}]
        set up [core::first_level [expr {$lnk + $step}] $g1]
        set down [core::first_level [expr {$lnk - $step}] $g1]
        sweep_near [core::gain [core::first_level $lnk $g1] $g1] [expr {log($up / $down) / (2 * $step)}] 1e-5
    }
} -result {1 1}

# size::realize_k
test realize-k-exact {K = 2.5 gives five units of M8 and two of M9} -body {
    size::realize_k 2.5 32 8
} -result {5 2}

test realize-k-unreachable {a K that no count reaches fails} -body {
    list [catch {size::realize_k 40 32 8} message] $message [catch {size::realize_k 0.01 32 8}]
} -result {1 {no unit counts up to 32 and 8 give K = 40} 1}

test realize-k-max-a {one unit of M8 short of 5/2 falls back to 3/1} -body {
    list [size::realize_k 2.5 4 8] [size::realize_k 2.5 5 8]
} -result {{3 1} {5 2}}

test realize-k-nearer-first {the nearer ratio wins when it comes first} -body {
    size::realize_k 2.45 32 3
} -result {5 2}

test realize-k-nearer-second {the nearer ratio wins when it comes second} -body {
    size::realize_k 2.34 32 3
} -result {7 3}

test realize-k-tie {equal ratios go to fewer units} -body {
    list [size::realize_k 2 32 8] [size::realize_k 2.5 32 8]
} -result {{2 1} {5 2}}

test realize-k-min-b {the least count of M9 is kept} -body {
    list [size::realize_k 2.5 32 8 3] [size::realize_k 2 32 8 3]
} -result {{10 4} {6 3}}

# size::margins and size::worst
proc sweep_margin {predictions key {area 20000}} {
    format %.4f [dict get [size::margins [sweep_limits] $predictions $area] $key]
}

test margins-supply {50.5 nA of supply misses by 1 %, 49.5 nA passes by 1 %} -body {
    list [sweep_margin {tt {supply 50.5e-9} ss_cold {supply 40e-9}} {supply_current tt}] \
        [sweep_margin {tt {supply 40e-9} ss_cold {supply 49.5e-9}} {supply_current ss_cold}]
} -result {-0.0100 0.0100}

test margins-iref-low {IREF of 0.695 nA fails, 0.705 nA passes} -body {
    list [sweep_margin {tt {iref 0.695e-9}} {reference_current tt}] \
        [sweep_margin {tt {iref 0.705e-9}} {reference_current tt}]
} -result {-0.0071 0.0071}

test margins-iref-high {IREF of 6.05 nA fails, 5.95 nA passes} -body {
    list [sweep_margin {ff_hot {iref 6.05e-9}} {reference_current ff_hot}] \
        [sweep_margin {ff_hot {iref 5.95e-9}} {reference_current ff_hot}]
} -result {-0.0083 0.0083}

test margins-area {30100 um2 fails, 29900 um2 passes} -body {
    list [sweep_margin {tt {iref 2.5e-9}} {area all} 30100.0] [sweep_margin {tt {iref 2.5e-9}} {area all} 29900.0]
} -result {-0.0033 0.0033}

test margins-whole-numbers {a figure and a limit that are both whole numbers give the same margins} -body {
    list [sweep_margin {tt {iref 2.5e-9}} {area all} 30100] [sweep_margin {tt {t99_us 2001}} {startup_time tt}]
} -result {-0.0033 -0.0005}

test margins-rows {rows without a prediction and stretch rows are left out} -body {
    dict keys [size::margins [sweep_limits] {tt {supply 20e-9 iref_tc 3000}} 20000]
} -result {{supply_current tt} {area all}}

test margins-missing-corner {a figure present at one corner and missing at another fails} -body {
    size::margins [sweep_limits] {tt {supply 20e-9 iref 2.5e-9} ss_cold {iref 2.5e-9}} 20000
} -returnCodes error -result {supply is missing at ss_cold}

test worst-least-second {the least margin wins when it comes second} -body {
    size::worst {{supply_current tt} 0.2 {reference_current tt} 0.1}
} -result {{reference_current tt} 0.1}

test worst-least-first {the least margin wins when it comes first} -body {
    size::worst {{supply_current tt} -0.1 {reference_current tt} 0.1}
} -result {{supply_current tt} -0.1}

test worst-no-margins {an empty margins dict fails} -body {
    size::worst {}
} -returnCodes error -result {no margins to compare}

# size::candidate on the extraction results
test candidate-k-2.5 {K = 2.5 gives counts in range and predictions at the three corners} -body {
    set result [sweep_candidate 2.5]
    set counts [dict get $result counts]
    list [lsort [dict keys $counts]] \
        [lmap key {k1 k2 k3} {expr {[dict get $counts $key] >= 1 && [dict get $counts $key] <= 40}}] \
        [expr {double([dict get $counts a]) / [dict get $counts b]}] [dict keys [dict get $result predictions]]
} -result {{a b k1 k2 k3} {1 1 1} 2.5 {tt ss_cold ff_hot}}

test candidate-no-window {an IREF window no count reaches makes the point infeasible} -body {
    set result [sweep_candidate 2.5 iref_window {1e-12 2e-12}]
    list [dict exists $result counts] [dict get $result reasons]
} -result {0 {{no series counts from 1 to 40 put IREF at tt within 1e-12 A to 2e-12 A}}}

test candidate-max-segments-3 {three segments at most leave no counts} -body {
    set result [sweep_candidate 2.5 max_segments 3]
    list [dict exists $result counts] [dict get $result reasons]
} -result {0 {{no series counts from 1 to 3 put IREF at tt within 2e-9 A to 3e-9 A}}}

test candidate-max-segments-4 {four segments at most give no count above 4} -body {
    lmap k {5 6} {
        set counts [dict get [sweep_candidate $k max_segments 4] counts]
        expr {max([dict get $counts k1], [dict get $counts k2], [dict get $counts k3]) <= 4}
    }
} -result {1 1}

# sweep::read on the committed run of make_logs.tcl
proc sweep_case_logs {} {
    source [file join $::sweep_cases logs.tcl]
    list $manifest $logs
}
lassign [sweep_case_logs] sweep_manifest sweep_logs

proc sweep_read {name {manifest ""}} {
    global sweep_scratch sweep_logs sweep_manifest
    if {$manifest eq ""} {
        set manifest $sweep_manifest
    }
    sweep::read [sweep_write [file join $sweep_scratch $name.log] [dict get $sweep_logs $name]] $manifest
}

test read-complete {the clean run gives every kind of both candidates} -body {
    set values [sweep_read tt]
    list [dict keys $values] [dict keys [dict get $values 1]] [llength [dict get $values 0 op]] \
        [llength [dict get $values 1 temp_down_vref]]
} -result {{0 1} {op line_up_vref line_up_iref line_down_vref line_down_iref temp_up_vref temp_up_iref temp_down_vref temp_down_iref} 3 14}

test read-missing {a kind missing fails} -body {
    sweep_read missing
} -returnCodes error -match glob -result {*missing.log: no temp_up_iref of candidate 1}

test read-garbled {a garbled number fails} -body {
    sweep_read garbled
} -returnCodes error -match glob -result {*garbled.log:*: "*.*.3" is not a number}

test read-short {a value count short fails} -body {
    sweep_read short
} -returnCodes error -match glob -result {*short.log:*: line_down_vref of candidate 1 has 1 values, not 2}

test read-twice {a kind printed twice fails} -body {
    sweep_read twice
} -returnCodes error -match glob -result {*twice.log:*: op of candidate 1 is printed twice}

test read-error {an ngspice error line fails} -body {
    sweep_read error
} -returnCodes error -match glob -result {*error.log:*: ngspice: Error: no such vector vref_0}

test read-unfinished {a run without "olive done" fails} -body {
    sweep_read unfinished
} -returnCodes error -match glob -result {*unfinished.log: the run did not finish}

test read-other-candidate {a candidate outside the manifest fails} -body {
    sweep_read tt [list 0 [lindex $sweep_manifest 1]]
} -returnCodes error -match glob -result {*tt.log:*: cannot read "olive op 1 *"}

test read-no-file {a run without output fails} -body {
    sweep::read [file join $sweep_scratch nothing.log] $sweep_manifest
} -returnCodes error -match glob -result {no output *nothing.log}

test read-supply-positive {the current drawn from VDD reads positive and above twice IREF} -body {
    set figures [sweep::figures [dict get [sweep_read tt] 0] 0.8]
    expr {[dict get $figures supply] > 2 * [dict get $figures iref]}
} -result 1

# sweep::read_startup on hand-written logs
proc sweep_startup {name} {
    sweep::read_startup [file join $::sweep_cases startup_$name.log]
}

test startup-read-normal {a finished run gives t99 and its point count} -body {
    sweep_startup normal
} -result {388.33 0 1569}

test startup-read-stopped {a run stopped at the point limit counts as stopped with the whole run as t99} -body {
    sweep_startup stopped
} -result {6000 1 12000}

# a run stopped by the point limit after both ramps came within 1 % still counts as stopped,
# because nothing shows that it stays there
test startup-read-stopped-early {a stopped run that measured t99 before the stop is read as stopped} -body {
    sweep_startup stopped_early
} -result {1500 1 12000}

test startup-read-no-t99 {a run without t99 fails} -body {
    sweep_startup no_t99
} -returnCodes error -match glob -result {*startup_no_t99.log: no t99_us}

test startup-read-t99-twice {t99 printed twice fails} -body {
    sweep_startup t99_twice
} -returnCodes error -match glob -result {*startup_t99_twice.log:19: t99_us is printed twice}

test startup-read-no-points {a run without a point count fails} -body {
    sweep_startup no_points
} -returnCodes error -match glob -result {*startup_no_points.log: no count of time points}

test startup-read-negative {a negative t99 fails} -body {
    sweep_startup negative
} -returnCodes error -match glob -result {*startup_negative.log:18: "-12.5" is not a time}

test startup-read-error {an ngspice error in a run that was not stopped fails} -body {
    sweep_startup error
} -returnCodes error -match glob -result {*startup_error.log:*: ngspice: Error: measure*}

test startup-read-no-file {a start-up run without output fails} -body {
    sweep_startup nothing
} -returnCodes error -match glob -result {no output *startup_nothing.log}

# sweep::figures and sweep::curve
proc sweep_range {from to step} {
    set list {}
    for {set value $from} {$step > 0 ? $value <= $to : $value >= $to} {incr value $step} {
        lappend list $value
    }
    return $list
}

# VREF rises by 20 ppm/C and IREF falls by 400 ppm/C about their values at 22.5 C, the middle of the range
proc sweep_values {from args} {
    set vref {t {expr {0.5 * (1 + 2e-5 * ($t - 22.5))}}}
    set iref {t {expr {2.5e-9 * (1 - 4e-4 * ($t - 22.5))}}}
    set values [dict create op {2.5e-9 0.5 12e-9} \
        line_up_vref {0.5 0.5008 0.5014 0.502} line_down_vref {0.5 0.499} \
        line_up_iref {2.5e-9 2.55e-9 2.58e-9 2.6e-9} line_down_iref {2.5e-9 2.45e-9}]
    if {$from < 85} {
        dict set values temp_up_vref [lmap t [sweep_range $from 85 5] {apply $vref $t}]
        dict set values temp_up_iref [lmap t [sweep_range $from 85 5] {apply $iref $t}]
    }
    if {$from > -40} {
        dict set values temp_down_vref [lmap t [sweep_range $from -40 -5] {apply $vref $t}]
        dict set values temp_down_iref [lmap t [sweep_range $from -40 -5] {apply $iref $t}]
    }
    dict merge $values $args
}

proc sweep_rounded {figures} {
    lmap key {vref_ls iref_ls vref_tc vref_slope iref_tc iref_slope} {format %.4f [dict get $figures $key]}
}

test figures-both-sweeps {line sensitivities and box TCs from sweeps up and down from 25 C} -body {
    sweep_rounded [sweep::figures [sweep_values 25] 0.8]
} -result {0.7500 7.5000 20.0000 20.0000 400.0000 -400.0000}

test figures-one-sweep {the same figures from one sweep up from -40 C} -body {
    sweep_rounded [sweep::figures [sweep_values -40] 0.8]
} -result {0.7500 7.5000 20.0000 20.0000 400.0000 -400.0000}

test figures-zero-iref {IREF of zero at the op fails} -body {
    sweep::figures [sweep_values 25 op {0.0 0.5 12e-9}] 0.8
} -returnCodes error -match glob -result {no operating point (IREF 0.0 A, VREF 0.5 V)}

test figures-negative-curve {a negative IREF on the temperature curve fails} -body {
    sweep::figures [sweep_values -40 temp_up_iref [concat -1e-12 [lrepeat 25 2.5e-9]]] 0.8
} -returnCodes error -match glob -result {no operating point *}

test curve-joined {a sweep down and a sweep up join without repeating their first point} -body {
    sweep::curve {temp_up_vref {3 4 5} temp_down_vref {3 2 1}} vref
} -result {1 2 3 4 5}

test curve-one-side {a sweep up alone or down alone gives the curve from the cold end} -body {
    list [sweep::curve {temp_up_iref {1 2 3}} iref] [sweep::curve {temp_down_iref {5 4 3}} iref]
} -result {{1 2 3} {3 4 5}}

# sweep::choose
proc sweep_chosen {results} {
    lmap result [sweep::choose $results] {
        expr {$result eq "" ? "none" : [dict get $result index]}
    }
}

set sweep_results {
    low       {index 0 reasons {} complete 1 margin 0.3 simulated_margin 0.1 simulated_design {}}
    high      {index 1 reasons {} complete 1 margin 0.1 simulated_margin 0.4 simulated_design {}}
    unstarted {index 2 reasons {} margin 0.5 simulated_margin 0.9 simulated_design {}}
    two       {index 3 reasons {{row a missed} {row b missed}} margin 0.5}
    one_low   {index 4 reasons {{row a missed}} margin -0.3}
    one_high  {index 5 reasons {{row b missed}} margin 0.2}
    no_counts {index 6 reasons {{no series counts}}}
}

proc sweep_pick {args} {
    sweep_chosen [lmap name $args {dict get $::sweep_results $name}]
}

test choose-larger-second {the larger simulated margin wins when it comes second} -body {
    sweep_pick low high
} -result {1 none}

test choose-larger-first {the larger simulated margin wins when it comes first} -body {
    sweep_pick high low
} -result {1 none}

# within a class the trim's shortfall decides, then the sigma
test better-shortfall-first {the smaller shortfall wins when it comes first} -body {
    list [sweep::better {1 0.050 2.4} {1 0.090 1.9}] [sweep::better {1 0.090 1.9} {1 0.050 2.4}]
} -result {1 0}

test better-shortfall-tolerance {shortfalls 1.9 mV apart tie, and the sigma decides} -body {
    list [sweep::better {1 0.0500 2.4} {1 0.0519 1.9}] [sweep::better {1 0.0519 1.9} {1 0.0500 2.4}]
} -result {0 1}

test better-shortfall-past-tolerance {shortfalls 2.1 mV apart do not tie} -body {
    sweep::better {1 0.0521 1.9} {1 0.0500 2.4}
} -result 0

test better-shortfall-infinite {a point without a trim design loses to one with it, and two without tie} -body {
    list [sweep::better {1 Inf 1.0} {1 0.2 3.0}] [sweep::better {1 Inf 1.0} {1 Inf 3.0}]
} -result {0 1}

test better-class-first {the class comes before the shortfall} -body {
    sweep::better {2 0.01 1.0} {1 0.2 3.0}
} -result 0

test choose-incomplete {a feasible point without its start-up is never chosen} -body {
    list [sweep_pick unstarted low] [sweep_pick low unstarted] [sweep_pick unstarted]
} -result {{0 none} {0 none} {none none}}

test choose-fewest-reasons {with none feasible the nearest has the fewest reasons} -body {
    list [sweep_pick two one_low] [sweep_pick one_low two]
} -result {{none 4} {none 4}}

test choose-tie-margin {among equal reasons the larger predicted margin is nearest} -body {
    list [sweep_pick one_low one_high] [sweep_pick one_high one_low] [sweep_pick no_counts one_low] \
        [sweep_pick one_low no_counts]
} -result {{none 5} {none 5} {none 4} {none 4}}

# sweep::steps and sweep::sweeps
set sweep_line_spec {sizing {line_vdd {1.0 1.2 1.8} op_vdd 1.2 temp_step 5}}

test steps-whole {whole step counts in both directions} -body {
    list [sweep::steps 1.0 1.2 0.2] [sweep::steps -40 85 5] [sweep::steps 25 -40 -5]
} -result {1 25 13}

test steps-not-whole {a step count that is not whole fails} -body {
    list [catch {sweep::steps -40 85 10} message] $message [catch {sweep::steps 1.0 1.3 0.2}]
} -result {1 {-40 to 85 is not a whole number of 10 steps} 1}

test steps-wrong-way {a step away from the end fails} -body {
    sweep::steps 1.2 1.0 0.2
} -returnCodes error -result {1.2 to 1.0 is not a whole number of 0.2 steps}

test sweeps-ss-cold {at -40 C the temperature sweeps only up} -body {
    sweep::sweeps $sweep_line_spec [sweep_limits] ss_cold
} -result {{line_up vsup 1.2 1.8 0.2} {line_down vsup 1.2 1.0 -0.2} {temp_up temp -40 85 5}}

test sweeps-ff-hot {at 85 C the temperature sweeps only down} -body {
    lrange [sweep::sweeps $sweep_line_spec [sweep_limits] ff_hot] 2 end
} -result {{temp_down temp 85 -40 -5}}

test sweeps-tt {at 27 C the temperature sweeps both ways from 25 C} -body {
    lrange [sweep::sweeps $sweep_line_spec [sweep_limits] tt] 2 end
} -result {{temp_up temp 25 85 5} {temp_down temp 25 -40 -5}}

test sweeps-temp-step {a temperature step that does not divide -40 C to 85 C fails} -body {
    sweep::sweeps {sizing {line_vdd {1.0 1.2 1.8} op_vdd 1.2 temp_step 10}} [sweep_limits] tt
} -returnCodes error -result {-40 to 85 is not a whole number of 10 steps}

test sweeps-line-step {line supplies off a whole step fail} -body {
    sweep::sweeps {sizing {line_vdd {1.0 1.3 1.8} op_vdd 1.3 temp_step 5}} [sweep_limits] tt
} -returnCodes error -match glob -result {* is not a whole number of 0.2 steps}

test sweeps-op-off-grid {an op supply off the line's middle supply fails} -body {
    sweep::sweeps {sizing {line_vdd {1.0 1.2 1.8} op_vdd 1.3 temp_step 5}} [sweep_limits] tt
} -returnCodes error -result {the op supply 1.3 V is not the line's middle supply 1.2 V}

test sweeps-op-above-middle {an op supply on a step but above the middle supply fails} -body {
    sweep::sweeps {sizing {line_vdd {1.0 1.2 1.8} op_vdd 1.4 temp_step 5}} [sweep_limits] tt
} -returnCodes error -result {the op supply 1.4 V is not the line's middle supply 1.2 V}

# tclsh tool/olive.tcl sweep when no point is feasible
proc sweep_olive {args} {
    set code [catch {exec tclsh [file join $::root tool olive.tcl] {*}$args 2>@1} output]
    list $code $output
}

# a build folder with the extraction results and a spec whose IREF window no count reaches
proc sweep_infeasible_build {name} {
    global root sweep_scratch
    set build [file join $sweep_scratch $name]
    file delete -force $build
    file mkdir [file join $build acm] [file join $build sweep]
    foreach path [glob [file join $root build acm *.tcl]] {
        file copy $path [file join $build acm]
    }
    set channel [open [file join $root design olive_ref spec.tcl]]
    set text [read $channel]
    close $channel
    if {![regsub {iref_window\s+\{[^\}]*\}} $text {iref_window {1e-12 2e-12}} text]} {
        error "the spec has no iref_window"
    }
    sweep_write [file join $build spec.tcl] $text
    sweep_write [file join $build sweep sizes.tcl] "set sizes {}\n"
    return $build
}

test sweep-command-infeasible {nothing feasible: a failed run naming the nearest point, and no sizes} -setup {
    set build [sweep_infeasible_build infeasible]
} -body {
    lassign [sweep_olive sweep --build $build --spec [file join $build spec.tcl]] code output
    list $code [string match {*olive sweep: no point of the sweep is feasible; the nearest is K = *: no series counts from 1 to * put IREF at tt within 1e-12 A to 2e-12 A*} $output] \
        [file exists [file join $build sweep sizes.tcl]]
} -result {1 1 0}

test sweep-command-nokit {a kit that is not installed fails the sweep and leaves no sizes} -setup {
    set build [sweep_infeasible_build nokit]
    set saved [array get env PDK]
    set env(PDK) nokit
} -body {
    lassign [sweep_olive sweep --build $build --spec [file join $build spec.tcl]] code output
    list $code [string match {*olive sweep: kit nokit: no combined model library*} $output] \
        [file exists [file join $build sweep sizes.tcl]]
} -cleanup {
    unset env(PDK)
    array set env $saved
} -result {1 1 0}

# k3 sibling of a point from the simulated VREF slope
test corrected-k3-no-bias {with no miss between prediction and simulation the point keeps its k3} -body {
    set counts {k1 12 k2 4 k3 3 a 15 b 6}
    set slope [size::vref_slope [sweep_acm] [sweep_spec] $counts]
    size::corrected_k3 [sweep_acm] [sweep_spec] $counts $slope
} -result 3

test corrected-k3-falling-vref {a simulated VREF that falls with temperature takes a larger k3} -body {
    set counts {k1 12 k2 4 k3 1 a 15 b 6}
    set predicted [size::vref_slope [sweep_acm] [sweep_spec] $counts]
    expr {[size::corrected_k3 [sweep_acm] [sweep_spec] $counts [expr {$predicted + 100.0}]] > 1}
} -result 1

test corrected-k3-rising-vref {a simulated VREF that rises with temperature takes a smaller k3} -body {
    set counts {k1 12 k2 4 k3 4 a 15 b 6}
    set predicted [size::vref_slope [sweep_acm] [sweep_spec] $counts]
    expr {[size::corrected_k3 [sweep_acm] [sweep_spec] $counts [expr {$predicted - 60.0}]] < 4}
} -result 1

# start-up sizing from the core's current
proc startup_sizes {iref} {
    set spec [sweep_spec]
    set sizes [dict create M6 {model pfet_01v8_lvt w 0.5 l 20 series 4 parallel 1}]
    dict merge [size::startup_copy $sizes] [size::startup_capacitor $spec $sizes $iref]
}

test startup-sizing-hand {4 x 2.8 nA for 1.5 us to 0.5 V is 33.6 fF, a 4.1 um square rounded to 4} -body {
    set parts [startup_sizes 2.8e-9]
    list [dict get $parts MSP] [dict get $parts CS]
} -result {{model pfet_01v8_lvt w 0.5 l 20 series 1 parallel 1} {model cap_mim_m3_1 w 4 l 4 series 1 parallel 1}}

test startup-sizing-larger {ten times the current gives 336 fF, a 13 um square} -body {
    dict get [startup_sizes 28e-9] CS w
} -result 13

test startup-sizing-too-small {a current whose square falls under 2 um fails} -body {
    startup_sizes 1e-10
} -returnCodes error -result {CS of 1.2e-15 F needs a side of 1 um, outside 2 um to 30 um}

test startup-sizing-too-large {a current whose square exceeds 30 um fails} -body {
    startup_sizes 2e-7
} -returnCodes error -result {CS of 2.4e-12 F needs a side of 34.5 um, outside 2 um to 30 um}

test startup-sizing-no-current {no current fails} -body {
    startup_sizes 0
} -returnCodes error -result {no start-up for IREF 0 A}

# start-up runs at corners the predictions leave out
test startup-corners-extra {the start-up corners add fs_cold and sf_hot to the sweep's three} -body {
    sweep::startup_corners [sweep_spec]
} -result {tt ss_cold ff_hot fs_cold sf_hot}

test startup-corners-repeated {an extra corner that the sweep already has is not run twice} -body {
    set spec [sweep_spec]
    dict set spec sizing startup_corners {ss_cold fs_cold}
    sweep::startup_corners $spec
} -result {tt ss_cold ff_hot fs_cold}

proc startup_score {fs sf} {
    set result [dict create area 20000 reasons {} \
        simulated {ss_cold {sigma_vref 1.0 sigma_lniref 0.05 t99_us 1500}} \
        startup_only [dict create fs_cold [list t99_us $fs] sf_hot [list t99_us $sf]]]
    set scored [sweep::score $result [sweep_limits] [dict get [sweep_spec] sizing budgets]]
    list [dict get $scored simulated_worst] [format %.4f [dict get $scored simulated_margin]] [dict get $scored reasons]
}

test startup-score-past {1610 us at fs_cold misses the guarded row by 0.5 % and names the corner} -body {
    startup_score 1610 1000
} -result {{startup_time fs_cold} -0.0050 {{simulated: row startup_time fs_cold missed}}}

test startup-score-under {1590 us at sf_hot passes the guarded row by 0.5 %} -body {
    startup_score 1000 1590
} -result {{startup_time sf_hot} 0.0050 {}}

test startup-score-worse-first {the slower of two extra corners binds when it comes first} -body {
    lindex [startup_score 1900 1800] 0
} -result {startup_time fs_cold}

test startup-score-worse-second {the slower of two extra corners binds when it comes second} -body {
    lindex [startup_score 1800 1900] 0
} -result {startup_time sf_hot}

test startup-score-guard {a start-up margin of 25 % keeps 5 % once the guard of a fifth is taken} -body {
    set result [dict create area 20000 reasons {} simulated {ss_cold {sigma_vref 1.0 sigma_lniref 0.05 t99_us 1500}}]
    set budgets [dict get [sweep_spec] sizing budgets]
    format %.4f [dict get [sweep::score $result [sweep_limits] $budgets] simulated_margin]
} -result 0.0500
