# The degenerated mirror's predicted sigma and g_m/I against a seeded draw (review/mirror_draw.tcl):
# its reader on the runs in tests/cases/mirror_draw, its figures and bounds, and one whole run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root review mirror_draw.tcl]
set mirror_draw_cases [file join $root tests cases mirror_draw]
set mirror_draw_scratch [file join $root build tests mirror_draw]

# reader
test mirror-draw-read {a draw gives its samples in order} -body {
    mirror_draw::read [file join $mirror_draw_cases draw_good.out] 1 3
} -result {samples {{1.42497E-09 1.41201E-09} {1.42497E-09 1.43897E-09} {1.42497E-09 1.44368E-09}}}

test mirror-draw-read-nominal {the nominal run gives its five currents} -body {
    mirror_draw::read [file join $mirror_draw_cases nominal_good.out]
} -result {i1 1.42497E-09 own_low 1.45244E-09 whole_low 1.44119E-09 own_high 1.39803E-09 whole_high 1.40888E-09}

foreach {name first count message} {
    draw_garbled     1 3 {*draw_garbled.out:18: "1.43x97E-09" is not a number}
    draw_error       1 3 {*draw_error.out:1: ngspice: Error: &i(vi2_3): no such variable.}
    draw_few         1 3 {*draw_few.out: 2 samples, not 3}
    draw_unfinished  1 3 {*draw_unfinished.out: the run did not finish}
    draw_good        2 3 {*draw_good.out:17: sample "1" where 2 was due}
    nominal_missing  1 0 {*nominal_missing.out: no own_high}
    nominal_good     1 3 {*nominal_good.out:17: unknown figure "i1"}
    draw_good        1 0 {*draw_good.out:17: a sample in the nominal run}
    absent           1 3 {*absent.out: no ngspice mirror_draw run}
} {
    test mirror-draw-read-$name-$first-$count "the run $name.out read for samples $first on, $count of them, fails" -body {
        mirror_draw::read [file join $mirror_draw_cases $name.out] $first $count
    } -returnCodes error -match glob -result $message
}

test mirror-draw-read-unknown {a line the reader does not know fails} -setup {
    file mkdir $mirror_draw_scratch
    set path [file join $mirror_draw_scratch unknown.out]
    set channel [open $path w]
    puts $channel "mirror sample 1 1.42497E-09 1.41201E-09\nWarning: singular matrix\nmirror done"
    close $channel
} -body {
    mirror_draw::read $path 1 1
} -returnCodes error -match glob -result {*unknown.out:2: unrecognised line "Warning: singular matrix"}

test mirror-draw-read-negative {a current of the wrong sign fails} -setup {
    file mkdir $mirror_draw_scratch
    set path [file join $mirror_draw_scratch negative.out]
    set channel [open $path w]
    puts $channel "mirror sample 1 1.42497E-09 -1.41201E-09\nmirror done"
    close $channel
} -body {
    mirror_draw::read $path 1 1
} -returnCodes error -match glob -result {*negative.out:1: current -1.41201E-09 is not positive}

# figures
test mirror-draw-sigma {sigma of ln(I2 / I1) with N - 1} -body {
    format %.6f [mirror_draw::sigma [list {1.0 1.0} [list 1.0 [expr {exp(0.1)}]]]]
} -result 0.070711

test mirror-draw-sigma-swapped {the two currents swapped give the same sigma} -body {
    format %.6f [mirror_draw::sigma [list {1.0 1.0} [list [expr {exp(0.1)}] 1.0]]]
} -result 0.070711

test mirror-draw-sigma-one {one sample has no sigma} -body {
    mirror_draw::sigma {{1.0 1.1}}
} -returnCodes error -result {sigma needs two samples or more, not 1}

test mirror-draw-gm {g_m/I from the two gate steps of the nominal run} -body {
    format %.2f [mirror_draw::gm_over_id 1.45244E-09 1.39803E-09]
} -result 19.09

foreach {name predicted simulated bound verdict} {
    sigma-inside-high  1.2499 1.0    0.25 pass
    sigma-past-high    1.2501 1.0    0.25 miss
    sigma-inside-low   0.7501 1.0    0.25 pass
    sigma-past-low     0.7499 1.0    0.25 miss
    sigma-predicted-up 1.3    1.0    0.25 miss
    sigma-simulated-up 1.0    1.3    0.25 pass
    gm-inside-high     1.0999 1.0    0.10 pass
    gm-past-high       1.1001 1.0    0.10 miss
    gm-past-low        0.8999 1.0    0.10 miss
    gm-predicted-up    1.0    1.12   0.10 miss
} {
    test mirror-draw-judge-$name "predicted $predicted against simulated $simulated within [expr {100 * $bound}] % is a $verdict" -body {
        lindex [mirror_draw::judge $predicted $simulated $bound] 1
    } -result $verdict
}

test mirror-draw-judge-zero {a simulated figure of zero fails} -body {
    mirror_draw::judge 0.014 0.0 0.25
} -returnCodes error -result {a ratio needs two positive figures, not 0.014 and 0.0}

# decks
test mirror-draw-deck-seeded {a draw deck switches the mismatch on after the models and seeds it} -body {
    set text [mirror_draw::draw_deck models.lib {mirror {model pfet_01v8_lvt w 2 l 20 series 2 parallel 1}
        degeneration {model pfet_01v8_lvt w 0.42 l 20 series 1 parallel 1} current 1e-9 drain 0.75} 21 2 7003]
    set lines [split $text \n]
    list [lsearch $lines ".lib models.lib ss"] [lsearch $lines ".param mc_mm_switch=1"] [lsearch $lines ".option seed=7003"] \
        [llength [lsearch -all -glob $lines "x*sky130_fd_pr__pfet_01v8_lvt*"]] [lsearch -all -inline -glob $lines "echo*sample*"]
} -result {1 6 7 12 {{echo "mirror sample 21 $&i(vi1_21) $&i(vi2_21)"} {echo "mirror sample 22 $&i(vi1_22) $&i(vi2_22)"}}}

test mirror-draw-deck-nominal {the nominal deck draws no mismatch} -body {
    string match *mc_mm_switch* [mirror_draw::gm_deck models.lib {mirror {model pfet_01v8_lvt w 2 l 20 series 2 parallel 1}
        degeneration {model pfet_01v8_lvt w 0.42 l 20 series 0 parallel 1} current 1e-9 drain 0.75}]
} -result 0

test mirror-draw-deck-undegenerated {without segments the device's source is VDD} -body {
    mirror_draw::device a d g {model pfet_01v8_lvt w 2 l 20 series 2 parallel 1} {model pfet_01v8_lvt w 0.42 l 20 series 0 parallel 1}
} -result {{xma_1 d g ma_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20} {xma_2 ma_1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20}}

test mirror-draw-deck-parallel {a stack of parallel units fails} -body {
    mirror_draw::stack m d g s vdd {model pfet_01v8_lvt w 2 l 20 series 1 parallel 2}
} -returnCodes error -result {m: a stack of 1 segments and 2 units in parallel}

test mirror-draw-options {a garbled sample count fails} -body {
    mirror_draw::options {--samples 2x0}
} -returnCodes error -result {--samples needs a whole number of 2 or more, not "2x0"}

# whole run
test mirror-draw-bounds {the draw of 200 pairs at ss_cold holds the predicted sigma within 25 % and ngspice's g_m/I is within 10 % of the model's (last run: sigma 0.01415 predicted, 0.01407 simulated, ratio 1.005; g_m/I 28.52 /V model, 19.09 /V ngspice, ratio 1.494)} -body {
    set output [exec tclsh [file join $root review mirror_draw.tcl] --out $mirror_draw_scratch]
    set verdicts {}
    foreach name {sigma_bound gm_bound} {
        if {![regexp -line "^$name = (pass|miss) " $output -> verdict]} {
            error "the run printed no $name:\n$output"
        }
        lappend verdicts $name $verdict
    }
    return $verdicts
} -result {sigma_bound pass gm_bound pass}
