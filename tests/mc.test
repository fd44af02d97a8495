# Mismatch statistics, the reader of signoff sim's sample logs, and the start-up time constant

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {parse mc} {
    source [file join $root tool $module.tcl]
}

set mc_cases [file join $root tests cases mc]
set mc_scratch [file join $root build tests mc]
file delete -force $mc_scratch
file mkdir $mc_scratch

set mc_tt {process tt vdd 1.2 temp 27}
set mc_ss_cold {process ss vdd 1.0 temp -40}

proc mc_log {name corner} {
    mc::log [file join $::mc_cases logs $name.log] $corner
}

proc mc_samples {case count {bench op} {corner tt}} {
    mc::samples [file join $::mc_cases $case] $bench $corner $::mc_tt $count
}

proc mc_round {value} {
    format %.6f $value
}

# statistics
test mean-hand {the mean of a small list} -body {
    mc_round [mc::mean {2 4 4 4 5 5 7 9}]
} -result 5.000000

test sigma-hand {the sample sigma divides by N - 1: sqrt(32 / 7)} -body {
    mc_round [mc::sigma {2 4 4 4 5 5 7 9}]
} -result 2.138090

test sigma-two {two values are enough: sqrt(2)} -body {
    mc_round [mc::sigma {3 5}]
} -result 1.414214

test sigma-one {one value has no sigma} -body {
    mc::sigma {3}
} -returnCodes error -result {sigma needs two values or more, not 1}

test mean-none {no values fail} -body {
    mc::mean {}
} -returnCodes error -result {no values}

test sigma-garbled {a garbled value fails} -body {
    mc::sigma {1.0 2.0 1.0.0}
} -returnCodes error -result {"1.0.0" is not a number}

test sigma-nan {a nan fails} -body {
    mc::sigma {1.0 nan}
} -returnCodes error -result {"nan" is not a number}

test relative-hand {sigma/mean of the small list} -body {
    mc_round [mc::relative {2 4 4 4 5 5 7 9}]
} -result 0.427618

test relative-zero-mean {a mean of zero fails} -body {
    mc::relative {-1 1}
} -returnCodes error -result {sigma/mean of values whose mean is zero}

test log-sigma-hand {1, e and e squared have a sigma of ln of exactly 1} -body {
    mc_round [mc::log_sigma [list 1.0 [expr {exp(1)}] [expr {exp(2)}]]]
} -result 1.000000

test log-sigma-zero {a zero current fails} -body {
    mc::log_sigma {2.1 0 2.3}
} -returnCodes error -result {ln of 0, which is not positive}

test log-sigma-negative {a negative current fails} -body {
    mc::log_sigma {2.1 2.2 -1e-3}
} -returnCodes error -result {ln of -1e-3, which is not positive}

test statistics-current {a current gets the sigma of ln and a voltage does not} -body {
    list [lsort [dict keys [mc::statistics iref_na {1 2 4}]]] [lsort [dict keys [mc::statistics vref_v {1 2 4}]]]
} -result {{mean sigma sigma/mean sigma_ln} {mean sigma sigma/mean}}

test statistics-names {names ending in a current unit are currents, others are not} -body {
    lmap name {iref_na supply_current_ua leak_pa vref_v vn1_mv t99_us} {mc::current $name}
} -result {1 1 1 0 0 0}

test statistics-negative-current {a negative current fails and names the figure} -body {
    mc::statistics supply_current_na {9.1 -0.2 8.7}
} -returnCodes error -result {supply_current_na: ln of -0.2, which is not positive}

# sample logs
test log-op {a sample of op gives its five figures} -body {
    mc_log ss_cold $mc_ss_cold
} -result {supply_current_na 2.79335 iref_na 0.661477 vref_v 0.531309 vn1_mv 22.3134 vn2_mv 4.79306}

test log-startup {a sample of startup, with its measure lines and transient notes, gives its seven figures} -body {
    set figures [mc_log startup_ss_cold $mc_ss_cold]
    list [dict size $figures] [dict get $figures t_fast_vdd] [dict get $figures t99_us]
} -result {7 1.000000e-05 2583.64}

test log-other-corner {a sample of ss_cold read as tt fails} -body {
    mc_log ss_cold $mc_tt
} -returnCodes error -match glob -result {*ss_cold.log:5: a run at ss, 1 V, -40 C, not at tt, 1.2 V, 27 C}

test log-nan {a nan fails} -body {
    mc_log nan $mc_tt
} -returnCodes error -match glob -result {*nan.log:19: figure iref_na: "nan" is not a number}

test log-twice {a figure printed twice fails} -body {
    mc_log twice $mc_tt
} -returnCodes error -match glob -result {*twice.log:21: figure vref_v comes twice}

test log-truncated {a log that stops before ngspice finished fails} -body {
    mc_log truncated $mc_tt
} -returnCodes error -match glob -result {*truncated.log: the log ends before the end of the run}

test log-none {a missing log fails} -body {
    mc_log nothing $mc_tt
} -returnCodes error -match glob -result {*nothing.log: no ngspice log}

test log-progress {a progress line that is not ngspice's fails} -body {
    set path [file join $mc_scratch progress.log]
    set channel [open $path w]
    puts -nonewline $channel "Circuit: * run at tt, 1.2 v, 27 c\n 50 %\rvref_v = 0.5\nNote: Simulation executed from .control section \n"
    close $channel
    mc::log $path $mc_tt
} -returnCodes error -match glob -result {*progress.log:2: unrecognised line " 50 %*}

# The op bench at every trim code: ss_cold.log with the nominal code and one op a code after it,
# the supply current of code k being the k-th of supplies
proc mc_codes_log {name supplies {nominal 8}} {
    set channel [open [file join $::mc_cases logs ss_cold.log]]
    set text [read $channel]
    close $channel
    set added "trim_code_nominal = $nominal\n"
    foreach supply $supplies {
        append added "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n"
        append added "\nNo. of Data Rows : 1\nsupply_current_na = $supply\n"
    }
    if {![regsub {Note: Simulation executed} $text "${added}&" text]} {
        error "ss_cold.log has no end of the run"
    }
    set path [file join $::mc_scratch $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc mc_codes {first} {
    set supplies {}
    for {set code 0} {$code < 16} {incr code} {
        lappend supplies [format %.4f [expr {2.8 + 0.01 * $code}]]
    }
    lset supplies $first 3.5
    return $supplies
}

test log-codes-greatest-late {the greatest supply current, at code 13, counts over the nominal one} -body {
    set figures [mc::log [mc_codes_log late [mc_codes 13]] $mc_ss_cold]
    list [dict get $figures supply_current_na] [dict get $figures trim_code_nominal] [dict get $figures iref_na]
} -result {3.5 8 0.661477}

test log-codes-greatest-early {the greatest at code 0, ahead of smaller ones, counts too} -body {
    dict get [mc::log [mc_codes_log early [mc_codes 0]] $mc_ss_cold] supply_current_na
} -result 3.5

test log-codes-nominal-greatest {codes that all draw less than the nominal op leave the nominal value} -body {
    dict get [mc::log [mc_codes_log nominal [lrepeat 16 2.7]] $mc_ss_cold] supply_current_na
} -result 2.79335

test log-codes-nan {a nan at one code fails} -body {
    mc::log [mc_codes_log codes_nan [lreplace [mc_codes 3] 5 5 nan]] $mc_ss_cold
} -returnCodes error -match glob -result {*codes_nan.log:*: figure supply_current_na: "nan" is not a number}

test log-codes-nominal-twice {the nominal code printed twice fails} -body {
    set path [mc_codes_log nominal_twice [mc_codes 3]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {trim_code_nominal = 8\n} $text "&&"]
    close $channel
    mc::log $path $mc_ss_cold
} -returnCodes error -match glob -result {*nominal_twice.log:24: figure trim_code_nominal comes twice}

# sample folders
test samples-exact {the three folders of the good case give three samples of five figures} -body {
    set samples [mc_samples good 3]
    list [dict keys $samples] [lmap k [dict keys $samples] {dict size [dict get $samples $k]}] \
        [dict get $samples 2 iref_na]
} -result {{1 2 3} {5 5 5} 3.18701}

test samples-fewer-asked {a count below the folders' fails} -body {
    mc_samples good 2
} -returnCodes error -match glob -result {*good/spec/op holds 3 samples of tt (tt_sample_1, tt_sample_2, tt_sample_3), not 2}

test samples-more-asked {a count above the folders' fails} -body {
    mc_samples good 4
} -returnCodes error -match glob -result {*good/spec/op: no folder tt_sample_4}

test samples-missing-folder {a missing sample folder fails} -body {
    mc_samples missing_folder 3
} -returnCodes error -match glob -result {*missing_folder/spec/op: no folder tt_sample_2}

test samples-garbled {a garbled line in one sample fails with its file and line} -body {
    mc_samples garbled 3
} -returnCodes error -match glob -result {*garbled/spec/op/tt_sample_2/run.log:19: unrecognised line "iref_na 3.18701"}

test samples-missing-figure {a figure missing from one sample fails} -body {
    mc_samples missing_figure 3
} -returnCodes error -match glob -result {*missing_figure/spec/op/tt_sample_3/run.log: no figure vref_v}

test samples-other-corner {a corner that was not run fails} -body {
    mc_samples good 3 op ss_cold
} -returnCodes error -match glob -result {*good/spec/op: no folder ss_cold_sample_1}

test samples-other-bench {a bench that was not run fails} -body {
    mc_samples good 3 line
} -returnCodes error -match glob -result {*good/spec/line: no runs of line}

# the three samples of the good case, each with a nominal trim code
proc mc_coded_samples {name codes} {
    set folder [file join $::mc_scratch $name]
    file delete -force $folder
    file copy [file join $::mc_cases good] $folder
    set k 0
    foreach code $codes {
        set path [file join $folder spec op tt_sample_[incr k] run.log]
        set channel [open $path]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [regsub {Note: Simulation executed} $text "trim_code_nominal = $code\n&"]
        close $channel
    }
    mc::samples $folder op tt $::mc_tt [llength $codes]
}

test samples-same-code {samples at one nominal code read, and the code has no statistics even at 0} -body {
    set samples [mc_coded_samples same_code {0 0 0}]
    list [dict get $samples 3 trim_code_nominal] [lsort [dict keys [mc::figures $samples]]]
} -result {0 {iref_na supply_current_na vn1_mv vn2_mv vref_v}}

test samples-other-code {a sample at another nominal code fails} -body {
    mc_coded_samples other_code {8 8 9}
} -returnCodes error -match glob -result {*other_code/spec/op/tt_sample_3/run.log: trim_code_nominal is 9, not 8 as in sample 1}

test samples-other-code-first {a first sample at another nominal code fails on the next one} -body {
    mc_coded_samples other_code_first {9 8 8}
} -returnCodes error -match glob -result {*other_code_first/spec/op/tt_sample_2/run.log: trim_code_nominal is 8, not 9 as in sample 1}

# olive mc
set mc_limits {corners {tt {process tt vdd 1.2 temp 27}}}

test run-netlist {a netlist other than schematic or extracted fails} -body {
    mc::run $mc_limits $mc_scratch 1 op tt 3 layout
} -returnCodes error -result {--netlist is schematic or extracted, not "layout"}

test run-no-extracted {the extracted netlist is refused while the extraction is missing} -body {
    mc::run $mc_limits $mc_scratch 1 op tt 3 extracted
} -returnCodes error -match glob -result {no extracted netlist *build/tests/mc/extracted/olive_ref.spice: *}

test run-one-sample {one sample fails} -body {
    mc::run $mc_limits $mc_scratch 1 op tt 1 schematic
} -returnCodes error -result {mc needs --samples N of two or more, not "1"}

test run-unknown-corner {a corner the table does not have fails} -body {
    mc::run $mc_limits $mc_scratch 1 op nocorner 3 schematic
} -returnCodes error -result {corner nocorner is not one of tt}

test run-signoff-fails {signoff sim exiting non-zero fails and leaves no statistics} -setup {
    file mkdir [file join $mc_scratch mc]
    set channel [open [file join $mc_scratch mc nobench-tt-schematic.tcl] w]
    puts $channel "set mc {}"
    close $channel
} -body {
    set code [catch {mc::run $mc_limits $mc_scratch 1 nobench tt 3 schematic} message]
    list $code [string match {signoff sim exited with code 2, see *signoff.txt} $message] \
        [file exists [file join $mc_scratch mc nobench-tt-schematic.tcl]]
} -result {1 1 0}

# start-up time constant
proc mc_approach {times final start tau} {
    lmap time $times {expr {$final + ($start - $final) * exp(-$time / $tau)}}
}

proc mc_within {value expected limit} {
    expr {abs($value / $expected - 1) <= $limit}
}

set mc_times {}
for {set k 0} {$k <= 1500} {incr k} {
    lappend mc_times [expr {$k * 2e-6}]
}

test decay-rising {a rising exponential of 200 us gives 200 us within 1 %} -body {
    mc_within [mc::decay $mc_times [mc_approach $mc_times 0.53 0 200e-6] 0.53] 200e-6 0.01
} -result 1

test decay-falling {a current falling from three times its final value with 200 us gives 200 us within 1 %} -body {
    mc_within [mc::decay $mc_times [mc_approach $mc_times 2.3e-9 6.9e-9 200e-6] 2.3e-9] 200e-6 0.01
} -result 1

test decay-unequal-spacing {steps of 1 us and 5 us in turn give the same time constant} -body {
    set times {0}
    for {set k 1} {[lindex $times end] < 3e-3} {incr k} {
        lappend times [expr {[lindex $times end] + ($k % 2 ? 1e-6 : 5e-6)}]
    }
    mc_within [mc::decay $times [mc_approach $times 0.53 0 200e-6] 0.53] 200e-6 0.01
} -result 1

test decay-twice {a waveform back out of 10 % after its first entry counts from its last crossing} -body {
    format %.4f [mc::decay {0 1 2 3 4 5 6} {0 0.95 1.2 0.95 0.995 1.0 1.0} 1.0]
} -result 0.5308

test decay-never-settles {a waveform that ends 2 % away fails} -body {
    mc::decay {0 1 2 3} {0 0.5 0.9 0.98} 1.0
} -returnCodes error -result {the waveform never settles within 1 %}

test decay-ends-at-limit {a last sample 1.01 % away has not settled, one 0.99 % away has} -body {
    list [catch {mc::decay {0 1 2 3} {0 0.5 0.9 1.0101} 1.0}] [catch {mc::decay {0 1 2 3} {0 0.5 0.9 1.0099} 1.0}]
} -result {1 0}

test decay-no-10 {a waveform that starts inside 10 % has no 10 % crossing} -body {
    mc::decay {0 1 2 3} {0.95 0.99 1.0 1.0} 1.0
} -returnCodes error -result {no crossing of 10 %: the waveform starts inside it}

test decay-inside-1 {a waveform that starts inside 1 % fails at its 10 % crossing} -body {
    mc::decay {0 1 2 3} {0.995 0.999 1.0 1.0} 1.0
} -returnCodes error -result {no crossing of 10 %: the waveform starts inside it}

test decay-same-time {both crossings in a jump at a repeated time come in the wrong order} -body {
    mc::decay {0 1 1 2} {0 0.5 0.999 1.0} 1.0
} -returnCodes error -result {the 1 % crossing at 1.0 does not follow the 10 % crossing at 1.0}

test decay-backwards {a time that runs backwards fails} -body {
    mc::decay {0 2 1 3} {0 0.5 0.9 1.0} 1.0
} -returnCodes error -result {time 1 comes after 2}

test decay-lengths {times and values of different lengths fail} -body {
    mc::decay {0 1 2} {0 0.5 0.9 1.0} 1.0
} -returnCodes error -result {decay needs as many times as values, two or more, not 3 and 4}

test decay-garbled {a garbled value fails} -body {
    mc::decay {0 1 2 3} {0 0.5 0,9 1.0} 1.0
} -returnCodes error -result {decay: "0,9" is not a number}

test decay-zero-final {a final value of zero fails} -body {
    mc::decay {0 1 2 3} {1 0.5 0.1 0} 0
} -returnCodes error -result {decay needs a final value other than zero}

# signoff sim exits 1 when a row misses
test missed-rows-only {exit 1 with a missed row and the closing line is a result} -body {
    mc::missed_rows 1 "row design_vref_sigma, missed on the schematic: 0.022 (at most 0.013) at tt\nNot a sign-off. Schematic of olive_ref"
} -result 1

test missed-rows-extracted {the extracted netlist's form of a missed row counts too} -body {
    mc::missed_rows 1 "row design_vref_sigma, missed: 0.0156 (at most 0.013) at tt\nNot a sign-off. Extracted netlists"
} -result 1

test missed-rows-other-codes {exit 2, or exit 1 without a missed row or without the closing line, is a failure} -body {
    list [mc::missed_rows 2 "row a, missed on the schematic: 1\nNot a sign-off. x"] \
        [mc::missed_rows 1 "row a, met on the schematic: 1\nNot a sign-off. x"] \
        [mc::missed_rows 1 "row a, missed on the schematic: 1"]
} -result {0 0 0}
