# The trim's design: the series count at a code, the coverage of a corner's spread, the nearest code
# and the choice among designs

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {acm parse run extract limits core size trim loop mismatch degeneration} {
    source [file join $root tool $module.tcl]
}

proc trim_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "near" : "$value, not $expected"}
}

# code table rising by equal steps from a start
proc trim_ramp {start step} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$start + $code * $step}}
}

set trim_design {device M2 fixed 2 bridge 3 unit 5}
set trim_flat [lrepeat 16 0.0]

# series count
test trim-count-zero {code 0 leaves the bridged part alone} -body {
    trim_near [trim::count $trim_design 0] 5.0 1e-12
} -result near

test trim-count-msb {TRIM3's unit of 5 segments beside 3: 2 + 1 / (1/3 + 1/5)} -body {
    trim_near [trim::count $trim_design 8] [expr {2 + 1.0 / (1.0 / 3 + 1.0 / 5)}] 1e-12
} -result near

test trim-count-lsb {TRIM0's unit has 40 segments} -body {
    trim_near [trim::count $trim_design 1] [expr {2 + 1.0 / (1.0 / 3 + 1.0 / 40)}] 1e-12
} -result near

test trim-count-switch {an on-switch scales its unit, an off one adds its leakage} -body {
    set corrections {on {3 0.5} leak {0 0.01}}
    trim_near [trim::count $trim_design 8 $corrections] [expr {2 + 1.0 / (1.0 / 3 + 0.5 / 5 + 0.01)}] 1e-12
} -result near

test trim-count-range {code 16 is no code} -body {
    trim::count $trim_design 16
} -returnCodes error -result {trim code "16" is not 0 to 15}

test trim-nodes-wrong-device {only M1 and M2 carry the trim} -body {
    trim::nodes M3 1
} -returnCodes error -result {the trim goes on M1 or M2, not "M3"}

test trim-nodes-tap {the tap is the node after the fixed segments, or the drain} -body {
    list [trim::nodes M2 2] [trim::nodes M1 0]
} -result {{N1 N2 M2_2} {VREF N1 VREF}}

# coverage: a ramp of 8 mV steps from 0.475 V reaches 0.595 V; target 0.535, allowance 4.28 mV
test trim-coverage-covered {a spread of +/- 20 mV inside the inner codes is covered} -body {
    set cover [trim::coverage [trim_ramp 0.475 0.008] $trim_flat 7 0.535 0.008 2.25 [expr {0.02 / 2.25}]]
    list [dict get $cover low] [dict get $cover high] [dict get $cover sense] [dict get $cover gaps]
} -result {0.0 0.0 1 0.0}

test trim-coverage-short {a spread of +/- 60 mV leaves a sample short on both sides} -body {
    set cover [trim::coverage [trim_ramp 0.475 0.008] $trim_flat 7 0.535 0.008 1.0 0.060]
    # code 14 gives 0.587; a sample 60 mV low lands at 0.527, 8 mV under the target, 3.72 mV past the allowance
    list [trim_near [dict get $cover low] 0.00372 1e-9] [trim_near [dict get $cover high] 0.00372 1e-9]
} -result {near near}

test trim-coverage-spare-end {code 15 stays spare: a reach of 56.2 mV is covered, 56.4 mV is not} -body {
    set inside [trim::coverage [trim_ramp 0.475 0.008] $trim_flat 7 0.535 0.008 1.0 0.0562]
    set past [trim::coverage [trim_ramp 0.475 0.008] $trim_flat 7 0.535 0.008 1.0 0.0564]
    list [dict get $inside high] [trim_near [dict get $past high] 0.00012 1e-9]
} -result {0.0 near}

test trim-coverage-step-order {the largest step is found wherever it lies} -body {
    set rising [trim_ramp 0.5 0.002]
    set first [lreplace $rising 1 end {*}[lmap value [lrange $rising 1 end] {expr {$value + 0.009}}]]
    set last [lreplace $rising end end [expr {[lindex $rising end] + 0.009}]]
    list [trim_near [dict get [trim::coverage $first $trim_flat 7 0.535 0.008 2.25 0.0] step] 0.011 1e-12] \
        [trim_near [dict get [trim::coverage $last $trim_flat 7 0.535 0.008 2.25 0.0] step] 0.011 1e-12]
} -result {near near}

test trim-coverage-gap {a step just past twice the allowance inside the spread leaves a gap, one just under does not} -body {
    set under [trim::coverage [trim_ramp 0.5 0.00855] $trim_flat 4 0.535 0.008 1.0 0.02]
    set past [trim::coverage [trim_ramp 0.5 0.00857] $trim_flat 4 0.535 0.008 1.0 0.02]
    list [dict get $under gaps] [expr {[dict get $past gaps] > 0}] [trim_near [dict get $past used_step] 0.00857 1e-12]
} -result {0.0 1 near}

test trim-coverage-used-step {a large step outside the codes that the spread uses does not count there} -body {
    set table [lreplace [trim_ramp 0.5 0.003] 0 0 0.47]
    set cover [trim::coverage $table $trim_flat 12 0.535 0.008 1.0 0.005]
    list [trim_near [dict get $cover step] 0.033 1e-12] [trim_near [dict get $cover used_step] 0.003 1e-12]
} -result {near near}

test trim-coverage-gap-length {two codes 20 mV apart around the target leave 11.44 mV between them} -body {
    set table {0.45 0.46 0.47 0.48 0.49 0.50 0.51 0.525 0.545 0.56 0.57 0.58 0.59 0.60 0.61 0.62}
    trim_near [dict get [trim::coverage $table $trim_flat 7 0.535 0.008 1.0 0.01] gaps] 0.01144 1e-9
} -result near

test trim-coverage-falling {a falling law has the sense -1} -body {
    dict get [trim::coverage [lreverse [trim_ramp 0.475 0.008]] $trim_flat 7 0.535 0.008 2.25 0.0] sense
} -result -1

test trim-coverage-not-monotonic {a table that turns back is refused} -body {
    dict get [trim::coverage [lreplace [trim_ramp 0.475 0.008] 5 5 0.4] $trim_flat 7 0.535 0.008 2.25 0.0] monotonic
} -result 0

test trim-coverage-unit-spread {the units' own spread narrows the allowance} -body {
    set cover [trim::coverage [trim_ramp 0.475 0.008] [lrepeat 16 0.001] 7 0.535 0.008 2.0 0.0]
    trim_near [dict get $cover allowance] [expr {0.008 * 0.535 - 0.002}] 1e-12
} -result near

# nearest code, unequal distances in both orders; a tie goes to the lower code
test trim-nearest-above {1 mV above beats 3 mV below} -body {
    trim::nearest [trim_ramp 0.500 0.004] 0.535
} -result 9

test trim-nearest-below {1 mV below beats 3 mV above} -body {
    trim::nearest [trim_ramp 0.502 0.004] 0.535
} -result 8

test trim-nearest-tie {a tie goes to the lower code} -body {
    trim::nearest [trim_ramp 0.501 0.004] 0.535
} -result 8

# the side of the unit spread: each unit that is on adds its step times its sigma
test trim-unit-spread {code 3 holds units 1 and 0} -body {
    set spread [trim::unit_spread [trim_ramp 0.5 0.004] {3 0.0 2 0.0 1 0.1 0 0.2}]
    trim_near [lindex $spread 3] [expr {sqrt(pow(0.008 * 0.1, 2) + pow(0.004 * 0.2, 2))}] 1e-15
} -result near

# ordering of scores: shortfall first, then the unit segments
test trim-before {a smaller shortfall wins, and at an equal one fewer segments, in both orders} -body {
    list [trim::before {0.01 75 5} {0.02 15 5}] [trim::before {0.02 15 5} {0.01 75 5}] \
        [trim::before {0.01 15 5} {0.01 75 5}] [trim::before {0.01 75 5} {0.01 15 5}] [trim::before {0.01 15 5} {0.01 15 5}]
} -result {1 0 1 0 0}

# the trim map of the committed sizes, which the schematic, the layout and the calibration read
test trim-map-committed {four units on four distinct ports, a nominal code and a sense} -body {
    source [file join $root design olive_ref sizes.tcl]
    list [lsort [dict keys [dict get $trim bits]]] [lsort [dict values [dict get $trim bits]]] \
        [expr {[dict get $trim nominal] >= 0 && [dict get $trim nominal] <= 15}] [expr {[dict get $trim sense] in {1 -1}}]
} -result {{TRIM0 TRIM1 TRIM2 TRIM3} {MT0 MT1 MT2 MT3} 1 1}

# the simulated table against the predicted one
test trim-fit {a simulation 1.5 times as steep maps the prediction onto it, in VREF and ln IREF} -body {
    set predicted [dict create corners [dict create tt [dict create vrefs [trim_ramp 0.50 0.002] \
        irefs [lmap code [trim_ramp 0 1] {expr {1e-9 * exp(0.05 * $code)}}]]]]
    set simulated [dict create tt [dict create vrefs [lmap value [trim_ramp 0.50 0.002] {expr {1.5 * $value - 0.25}}] \
        irefs [lmap code [trim_ramp 0 1] {expr {2e-9 * exp(0.05 * $code)}}]]]
    set fits [trim::fit $predicted $simulated]
    lassign [dict get $fits tt vref] offset scale
    lassign [dict get $fits tt iref] ioffset iscale
    list [trim_near $scale 1.5 1e-9] [trim_near $offset -0.25 1e-9] [trim_near $iscale 1.0 1e-9] [trim_near $ioffset [expr {log(2)}] 1e-9]
} -result {near near near near}

test trim-fit-one-code {a table of one code cannot be fitted} -body {
    trim::fit [dict create corners [dict create tt [dict create vrefs {0.5} irefs {1e-9}]]] \
        [dict create tt [dict create vrefs {0.5} irefs {1e-9}]]
} -returnCodes error -match glob -result {*at least 2 needed}

