# The temperature bench at the calibrated code: the reader of its temperature run
# (tests/cases/calibrated_temp), the figures it takes from benches/temp.sp, the 27 C checks, and runs on
# a seeded sample of the extracted layout that show one bench run keeps its mismatch sample

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches calibrated_temp.tcl]
set calibrated_temp_cases [file join $root tests cases calibrated_temp]
set calibrated_temp_names {vref_tc_ppm_per_c iref_tc_ppm_per_c}

# reader
test calibrated_temp-read {a temperature run gives its two figures and VREF at 27 C} -body {
    calibrated_temp::read [file join $calibrated_temp_cases good.out] $calibrated_temp_names
} -result {vref_tc_ppm_per_c 89.4631 iref_tc_ppm_per_c 6033.09 vref_27c_v 0.534996}

foreach {name message} {
    missing {*missing.out: no vref_tc_ppm_per_c}
    missing_check {*missing_check.out: no vref_27c_v}
    garbled {*garbled.out:74: "89.46x31" is not a number}
    error {*error.out:75: ngspice: Error: no such vector vmeas#branch}
} {
    test calibrated_temp-read-$name "a temperature run that is $name fails" -body {
        calibrated_temp::read [file join $calibrated_temp_cases $name.out] $calibrated_temp_names
    } -returnCodes error -match glob -result $message
}

test calibrated_temp-read-absent {no output fails} -body {
    calibrated_temp::read [file join $calibrated_temp_cases absent.out] $calibrated_temp_names
} -returnCodes error -match glob -result {*no ngspice bench output}

# the figures taken from the temperature bench
test calibrated_temp-printed {benches/temp.sp prints both figures} -body {
    calibrated_temp::printed [calibrated::text [file join $root benches temp.sp]]
} -result {vref_tc_ppm_per_c iref_tc_ppm_per_c}

test calibrated_temp-printed-no-iref {a bench without the IREF figure gives VREF's alone} -body {
    calibrated_temp::printed "echo \"vref_tc_ppm_per_c = \$&vref_tc\""
} -result {vref_tc_ppm_per_c}

test calibrated_temp-printed-no-vref {a bench without the VREF figure fails} -body {
    calibrated_temp::printed "echo \"iref_tc_ppm_per_c = \$&iref_tc\""
} -returnCodes error -result {the temperature bench prints no vref_tc_ppm_per_c}

test calibrated_temp-check-placed {VREF at the deck's temperature is read after the sweep, before .endc} -body {
    calibrated_temp::with_check ".control\ndc temp -40 85 5\n.endc\n.end"
} -result ".control\ndc temp -40 85 5\nop\nlet vref_27c_v = v(vref)\necho \"vref_27c_v = \$&vref_27c_v\"\n.endc\n.end"

test calibrated_temp-check-no-control {a bench without .endc fails} -body {
    calibrated_temp::with_check "vsup vdd 0 1\n.end"
} -returnCodes error -result {the temperature bench has no .endc to add the 27 C check before}

# 27 C checks
test calibrated_temp-calibrated-at {a calibration at 27 C passes} -body {
    calibrated_temp::calibrated_at [file join $calibrated_temp_cases calibrate_27.out]
} -result {}

test calibrated_temp-calibrated-cold {a calibration at the header's -40 C fails} -body {
    calibrated_temp::calibrated_at [file join $calibrated_temp_cases calibrate_cold.out]
} -returnCodes error -match glob -result {*calibrate_cold.out: the calibration ran at -40 C, not 27 C}

test calibrated_temp-same-sample-near {VREF 41 uV apart, as ngspice's tolerances leave it, is one sample} -body {
    calibrated_temp::same_sample 4 0.532608 0.532567
} -result {}

test calibrated_temp-same-sample-far {VREF 1 mV apart is another sample} -body {
    calibrated_temp::same_sample 9 0.534996 0.533996
} -returnCodes error -result {VREF at code 9 and 27 C is 0.533996 V in the temperature run against 0.534996 V in the calibration, so the two runs saw other mismatch samples}

test calibrated_temp-seed {a seed that is not a positive integer fails} -body {
    calibrated_temp::main {netlist.spice tt 1.2 0}
} -returnCodes error -result {the seed is a positive integer, not "0"}

# Runs on sample 3 of the extracted layout at tt, as signoff draws it (its tt_sample_3 gives the same
# figures). The calibration and the temperature run are two ngspice runs of one header; VREF at the
# chosen code and 27 C in both shows that they saw one sample, and a temperature run on sample 4
# shows that the check would see another.
set calibrated_temp_netlist [file join $root build extracted olive_ref.spice]

test calibrated_temp-run {one bench run keeps its sample: same VREF at 27 C in both runs, and three figures printed} -body {
    foreach folder [glob -nocomplain -directory [file join $root build calibrated_temp] olive_ref.tt.1.2.3.*] {
        file delete -force $folder
    }
    set code [catch {exec tclsh [file join $root benches calibrated_temp.tcl] $calibrated_temp_netlist tt 1.2 3 2>@1} output]
    set folder [glob -directory [file join $root build calibrated_temp] olive_ref.tt.1.2.3.*]
    set calibration [calibrate::read [file join $folder calibrate.log]]
    set temperature [calibrated_temp::read [file join $folder temp.log] $calibrated_temp_names]
    set printed [lmap line [split $output \n] {lindex [split $line " "] 0}]
    set trim_code [dict get $calibration trim_code]
    list $code $printed [expr {$trim_code >= 0 && $trim_code <= 15}] \
        [expr {abs([dict get $calibration vref_v] - [dict get $temperature vref_27c_v]) <= 1e-5}]
} -result {0 {vref_tc_ppm_per_c iref_tc_ppm_per_c code} 1 1}

test calibrated_temp-other-sample {a temperature run on another sample than the calibration's fails the check} -body {
    set folder [file join $root build tests calibrated_temp]
    set header [calibrated::standalone_header [file join $folder sample3] tt 1.2 27 3]
    set calibration [calibrated::calibration $calibrated_temp_netlist $header [file join $folder sample3] 1.2 0.535 {".temp 27"}]
    set code [expr {int([dict get $calibration trim_code])}]
    set other [calibrated::standalone_header [file join $folder sample4] tt 1.2 27 4]
    set temperature [calibrated_temp::temperature_run $calibrated_temp_netlist $other [file join $folder sample4] 1.2 0.535 $code]
    calibrated_temp::same_sample $code [dict get $calibration vref_v] [dict get $temperature vref_27c_v]
} -returnCodes error -match glob -result {VREF at code * and 27 C is * V in the temperature run against * V in the calibration, so the two runs saw other mismatch samples}

test calibrated_temp-failed-simulation {a netlist that ngspice cannot run exits non-zero} -body {
    set code [catch {exec tclsh [file join $root benches calibrated_temp.tcl] \
        [file join $root tests cases garbled.spice] tt 1.2 3 2>@1} output]
    list $code [string match "calibrated_temp: *" $output]
} -result {1 1}
