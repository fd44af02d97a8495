# The bench at the calibrated code: the TRIM levels it writes into a bench, the reader of the
# figures the benches print and the target it takes outside signoff

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches calibrated.tcl]
set calibrated_cases [file join $root tests cases calibrated]

test calibrated-at-code {code 5 sets bits 2 and 0 and clears 3 and 1} -body {
    calibrated::at_code "etrim3 t3 0 vdd 0 {trim_bit3}\netrim2 t2 0 vdd 0 {trim_bit2}\netrim1 t1 0 vdd 0 {trim_bit1}\netrim0 t0 0 vdd 0 {trim_bit0}" 5
} -result "etrim3 t3 0 vdd 0 0\netrim2 t2 0 vdd 0 1\netrim1 t1 0 vdd 0 0\netrim0 t0 0 vdd 0 1"

test calibrated-at-code-none {a bench without TRIM levels fails} -body {
    calibrated::at_code "vsup vdd 0 {vdd}" 5
} -returnCodes error -result {the bench has no TRIM levels to set}

test calibrated-at-code-left {a TRIM parameter written otherwise is left over and fails} -body {
    calibrated::at_code "etrim3 t3 0 vdd 0 {trim_bit3}\nbtrim2 t2 0 v = v(vdd) * trim_bit2" 5
} -returnCodes error -result {a trim parameter is left in the bench after the code was set}

test calibrated-figures {the two line figures are read} -body {
    calibrated::figures [file join $calibrated_cases good.out] {vref_ls_pct_per_v iref_ls_pct_per_v}
} -result {vref_ls_pct_per_v 0.56442 iref_ls_pct_per_v 7.24221}

foreach {name message} {
    missing {*no iref_ls_pct_per_v}
    twice {*vref_ls_pct_per_v printed twice}
    error {*ngspice: Error: no such vector vref}
    garbled {*"0.5x" is not a number}
} {
    test calibrated-figures-$name "a bench output that is $name fails" -body {
        calibrated::figures [file join $calibrated_cases $name.out] {vref_ls_pct_per_v iref_ls_pct_per_v}
    } -returnCodes error -match glob -result $message
}

test calibrated-figures-absent {no output fails} -body {
    calibrated::figures [file join $calibrated_cases absent.out] {t99_us}
} -returnCodes error -match glob -result {*no ngspice bench output}

test calibrated-target {outside signoff the target is the specification's one} -body {
    calibrated::standalone_target [file join $root signoff olive_ref.limits.toml]
} -result 0.535

test calibrated-target-two {corners with two targets fail} -body {
    calibrated::standalone_target [file join $calibrated_cases two_targets.limits.toml]
} -returnCodes error -result {the corners give more than one vref_target: 0.535 0.54}

test calibrated-seed {a mismatch sample is refused} -setup {
    set ::env(SIGNOFF_SEED) 3
} -body {
    calibrated::main {}
} -cleanup {
    unset ::env(SIGNOFF_SEED)
} -returnCodes error -result {this bench runs on the corner's own sample only}
