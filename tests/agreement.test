# The sizing tool's predictions against ngspice: the checks, the reader, the decks and the results of make

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {parse run extract agree} {
    source [file join $root tool $module.tcl]
}
source [file join $root design olive_ref spec.tcl]

set agree_cases [file join $root tests cases agree]
set agree_scratch [file join $root build tests agree]
file delete -force $agree_scratch
file mkdir $agree_scratch

# the case file sets logs, read here as a local
proc agree_case_logs {} {
    source [file join $::agree_cases logs.tcl]
    set logs
}
set agree_logs [agree_case_logs]

proc agree_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc agree_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# reads one of the committed logs as the run of a corner
proc agree_log {name corner temp} {
    global agree_scratch agree_logs
    agree::output [agree_write [file join $agree_scratch $name.log] [dict get $agree_logs $name]] $corner $temp
}

# a copy of the case sizes with one change, which must take place
proc agree_sizes_with {name pattern replacement} {
    global agree_cases agree_scratch
    set text [agree_read [file join $agree_cases sizes.tcl]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line of sizes.tcl matches $pattern"
    }
    agree_write [file join $agree_scratch $name.tcl] $text
}

proc agree_inputs {path} {
    agree::inputs $path [dict get $::spec corners]
}

# within
test within-above-past-limit {a prediction 20.5 % above the simulation fails} -body {
    agree::within iref 1.205e-9 1e-9 0.20
} -returnCodes error -match glob -result {iref: predicted 1.205e-9 against simulated 1e-9 is +20.5 %, outside 20 %}

test within-below-past-limit {a prediction 20.5 % below the simulation fails} -body {
    agree::within vref 0.795 1.0 0.20
} -returnCodes error -match glob -result {vref: * is -20.5 %, outside 20 %}

test within-above-under-limit {a prediction 19.5 % above the simulation passes} -body {
    format %.4f [agree::within if1 1.195 1.0 0.20]
} -result 0.1950

test within-below-under-limit {a prediction 19.5 % below the simulation passes} -body {
    format %.4f [agree::within if8 0.805 1.0 0.20]
} -result -0.1950

test within-negative-simulated {the error is taken on the size of a negative simulation} -body {
    list [format %.4f [agree::within vref_slope -1.195 -1.0 0.20]] \
        [catch {agree::within vref_slope -0.795 -1.0 0.20}]
} -result {-0.1950 1}

test within-no-prediction {a missing predicted figure fails} -body {
    agree::within if9 "" 0.07 0.20
} -returnCodes error -result {if9: no predicted value}

test within-no-simulation {a missing simulated figure fails} -body {
    agree::within if9 0.07 "" 0.20
} -returnCodes error -result {if9: no simulated value}

test within-garbled-simulation {a garbled simulated figure fails} -body {
    agree::within vref 0.53 1.2.3 0.20
} -returnCodes error -result {vref: simulated "1.2.3" is not a number}

test within-nan-simulation {a simulated nan fails} -body {
    agree::within vref 0.53 nan 0.20
} -returnCodes error -result {vref: simulated "nan" is not a number}

test within-garbled-prediction {a garbled predicted figure fails} -body {
    agree::within iref 2.5x-9 2.5e-9 0.20
} -returnCodes error -result {iref: predicted "2.5x-9" is not a number}

test within-zero-simulation {a zero simulated figure fails} -body {
    agree::within if3 8.85 0.0 0.20
} -returnCodes error -result {if3: the simulated value is zero}

# sense
test sense-ratio-above-past-limit {a ratio of 2.01 fails} -body {
    agree::sense vref_tc 20.1 10.0
} -returnCodes error -match glob -result {vref_tc: * 2.01 times *, outside 0.5 to 2}

test sense-ratio-below-past-limit {a ratio of 0.49 fails} -body {
    agree::sense iref_ls 0.49 1.0
} -returnCodes error -match glob -result {iref_ls: * 0.49 times *, outside 0.5 to 2}

test sense-ratio-above-under-limit {a ratio of 1.99 passes} -body {
    format %.3f [agree::sense vref_tc 19.9 10.0]
} -result 1.990

test sense-ratio-below-under-limit {a ratio of 0.51 passes} -body {
    format %.3f [agree::sense iref_ls 0.51 1.0]
} -result 0.510

test sense-negative-both {two negative figures in range pass} -body {
    format %.3f [agree::sense vref_slope -15.0 -10.0]
} -result 1.500

test sense-sign-positive-predicted {a positive prediction of a negative simulation fails} -body {
    agree::sense vref_slope 16.7 -16.7
} -returnCodes error -match glob -result {vref_slope: * differ in sign}

test sense-sign-negative-predicted {a negative prediction of a positive simulation fails} -body {
    agree::sense vref_ls -0.3 0.3
} -returnCodes error -match glob -result {vref_ls: * differ in sign}

test sense-garbled {a garbled figure fails} -body {
    agree::sense vref_tc 20 -inf
} -returnCodes error -result {vref_tc: simulated "-inf" is not a number}

# worst
test worst-larger-second {the larger error comes second} -body {
    agree::worst {iref 0.05 if8 -0.12 vref 0.01}
} -result {if8 -0.12}

test worst-larger-first {the larger error comes first} -body {
    agree::worst {if8 -0.12 iref 0.05 vref 0.01}
} -result {if8 -0.12}

test worst-positive-over-negative {a positive error beats a smaller negative one in either order} -body {
    list [agree::worst {if1 -0.05 if2 0.07}] [agree::worst {if2 0.07 if1 -0.05}]
} -result {{if2 0.07} {if2 0.07}}

test worst-empty {no errors fail} -body {
    agree::worst {}
} -returnCodes error -result {no errors to compare}

test worst-garbled {a garbled error fails} -body {
    agree::worst {iref 0.05 vref 0.1.2}
} -returnCodes error -result {vref: error "0.1.2" is not a number}

# reader
test output-complete {a complete log gives every figure once} -body {
    set figures [agree_log tt tt 27]
    list [dict size $figures] [expr {[dict get $figures iref] > 2e-9 && [dict get $figures iref] < 3e-9}] \
        [dict get $figures temp.25.temp]
} -result {103 1 85}

test output-kit-warnings {the kit's Pdibl2 warnings at ss, -40 C do not stop the reader} -body {
    dict size [agree_log ss_cold ss_cold -40]
} -result 103

test output-kit-warnings-eta0 {the kit's Eta0 warnings of the trim switches at ss do not stop the reader} -body {
    set text [string map {{Warning: Pdibl2 = } {Warning: Eta0 = }} [dict get $agree_logs ss_cold]]
    dict size [agree::output [agree_write [file join $agree_scratch eta0.log] $text] ss_cold -40]
} -result 103

test output-kit-warnings-other {a warning of another negative parameter fails} -body {
    set text [string map {{Warning: Pdibl2 = } {Warning: Vsat = }} [dict get $agree_logs ss_cold]]
    agree::output [agree_write [file join $agree_scratch vsat.log] $text] ss_cold -40
} -returnCodes error -match glob -result {*vsat.log:*: unrecognised line "Warning: Vsat = * is negative."}

test output-missing {a log without one figure fails and names it} -body {
    agree_log missing tt 27
} -returnCodes error -match glob -result {*missing.log: no figure id_m8}

test output-garbled {a garbled number fails} -body {
    agree_log garbled tt 27
} -returnCodes error -match glob -result {*garbled.log:*: figure vref: "*.3" is not a number}

test output-nan {a nan fails} -body {
    agree_log nan tt 27
} -returnCodes error -match glob -result {*nan.log:*: figure id_m1: "nan" is not a number}

test output-twice {a figure printed twice fails} -body {
    agree_log twice tt 27
} -returnCodes error -match glob -result {*twice.log:*: figure vn1 comes twice}

test output-error {an ngspice error line fails} -body {
    agree_log error tt 27
} -returnCodes error -match glob -result {*error.log:*: ngspice reported "Error: no such vector*}

test output-clamped {a sweep index past its end, which ngspice clamps with a warning, fails} -body {
    agree_log clamped tt 27
} -returnCodes error -match glob -result {*clamped.log:*: unrecognised line "Warning: upper limit*}

test output-short-sweep {a sweep with a point too few fails} -body {
    agree_log short tt 27
} -returnCodes error -match glob -result {*short.log: ngspice reported data rows "1 5 25", not "1 5 26"}

test output-wrong-corner {the log of another corner fails} -body {
    agree_log tt ss_cold -40
} -returnCodes error -match glob -result {*tt.log:*: a deck of corner tt, not ss_cold}

test output-wrong-temperature {a log simulated at another temperature fails} -body {
    agree_log tt tt 85
} -returnCodes error -match glob -result {*tt.log:*: simulated at 27.000000 C, not 85 C}

test output-none {a missing log fails} -body {
    agree::output [file join $agree_scratch nothing.log] tt 27
} -returnCodes error -match glob -result {*nothing.log: no ngspice output}

test output-empty {an empty log fails} -body {
    agree::output [agree_write [file join $agree_scratch empty.log] ""] tt 27
} -returnCodes error -match glob -result {*empty.log: no deck title of corner tt}

# simulated figures
test simulated-levels {the stack levels add up from M1 down and use the predicted I_S} -body {
    set figures [agree_log tt tt 27]
    set prediction [dict get [agree_inputs [file join $agree_cases sizes.tcl]] predictions tt]
    set simulated [agree::simulated $figures $prediction]
    set if1 [expr {[dict get $figures id_m1] / 8.2e-10}]
    set if2 [expr {$if1 + [dict get $figures id_m2] / 2.2e-9}]
    set if3 [expr {$if2 + [dict get $figures id_m3] / 2.2e-9}]
    set if8 [expr {[dict get $figures id_m8] / 8.5e-8}]
    lmap {name value} [list if1 $if1 if2 $if2 if3 $if3 if8 $if8] {
        expr {abs([dict get $simulated $name] - $value) <= 1e-12 * $value}
    }
} -result {1 1 1 1}

# figures of a made-up block whose VREF and IREF are straight lines in VDD and in temperature
proc agree_straight {line tcoef} {
    set figures [dict create iref 2.5e-9 vref 0.5 vn1 0.05 vn2 0.025 supply 1e-8 \
        id_m1 2.5e-9 id_m2 2.5e-9 id_m3 2.5e-9 id_m8 1e-9 id_m9 1e-9]
    foreach vdd $agree::supplies k {0 1 2 3 4} {
        dict set figures line.$k.vdd $vdd
        dict set figures line.$k.vref [expr {0.5 + $line * ($vdd - 1.2)}]
        dict set figures line.$k.iref [expr {2.5e-9 * (1 - $line * ($vdd - 1.2))}]
    }
    set k 0
    foreach temp $agree::temps {
        dict set figures temp.$k.temp $temp
        dict set figures temp.$k.vref [expr {0.5 + $tcoef * ($temp - 27)}]
        dict set figures temp.$k.iref [expr {2.5e-9 * (1 - $tcoef * ($temp - 27))}]
        incr k
    }
    return $figures
}

test simulated-line-signed {a falling VREF reads a negative line sensitivity, a rising IREF a positive one} -body {
    set prediction {is {M1 1e-9 M2 1e-9 M3 1e-9 M8 1e-8 M9 1e-8}}
    set simulated [agree::simulated [agree_straight -0.001 0] $prediction]
    list [format %.4f [dict get $simulated vref_ls]] [format %.4f [dict get $simulated iref_ls]]
} -result {-0.2000 0.1000}

test simulated-temperature-signed {a VREF falling 10 uV/K reads a box of +20 ppm/C and a slope of -20 ppm/C} -body {
    set prediction {is {M1 1e-9 M2 1e-9 M3 1e-9 M8 1e-8 M9 1e-8}}
    set simulated [agree::simulated [agree_straight 0 -1e-5] $prediction]
    set mean [expr {0.5 - 1e-5 * (22.5 - 27)}]
    list [format %.4f [expr {[dict get $simulated vref_tc] * $mean / 10}]] \
        [format %.4f [expr {[dict get $simulated vref_slope] * $mean / 10}]] \
        [expr {[dict get $simulated iref_slope] > 0}]
} -result {1.0000 -1.0000 1}

# inputs
test inputs-case {the case sizes give three corners} -body {
    dict keys [dict get [agree_inputs [file join $agree_cases sizes.tcl]] predictions]
} -result {tt ss_cold ff_hot}

test inputs-missing-figure {a corner without a predicted figure fails before any run} -body {
    agree_inputs [agree_sizes_with no_if9 {if8 0\.012 if9 0\.030} {if8 0.012}]
} -returnCodes error -match glob -result {*no_if9.tcl: corner ss_cold has no if9}

test inputs-missing-sense {tt without a predicted slope fails} -body {
    agree_inputs [agree_sizes_with no_slope {vref_slope 5 } {}]
} -returnCodes error -match glob -result {*no_slope.tcl: corner tt has no vref_slope}

test inputs-missing-specific-current {a corner without I_S of M9 fails} -body {
    agree_inputs [agree_sizes_with no_is {M8 5\.6e-8 M9 2\.25e-8} {M8 5.6e-8}]
} -returnCodes error -match glob -result {*no_is.tcl: corner ff_hot: is has no M9}

test inputs-garbled-supply {a garbled corner supply fails} -body {
    agree_inputs [agree_sizes_with bad_vdd {process ss vdd 1\.0} {process ss vdd 1.0.0}]
} -returnCodes error -match glob -result {*bad_vdd.tcl: corner ss_cold: vdd "1.0.0" is not a number}

test inputs-unknown-process {a process the kit does not have fails} -body {
    agree_inputs [agree_sizes_with bad_process {process ff vdd 1\.8} {process nokit vdd 1.8}]
} -returnCodes error -match glob -result {*bad_process.tcl: corner ff_hot: process "nokit" is not one of *}

test inputs-no-predictions {a sizes file without predictions fails} -body {
    agree_inputs [agree_sizes_with no_predictions {^set predictions \{$} "set unused \{"]
} -returnCodes error -match glob -result {*no_predictions.tcl sets no predictions}

test inputs-no-file {a missing sizes file fails} -body {
    agree_inputs [file join $agree_scratch nothing.tcl]
} -returnCodes error -match glob -result {*nothing.tcl: no sizes file}

# conditions
test conditions-design {the design's specification gives the op at 1.2 V and 5 C steps} -body {
    agree::conditions $spec
    list $agree::op_vdd $agree::line [llength $agree::temps]
} -result {1.2 {1.0 1.2 1.8} 26}

test conditions-no-op-supply {a specification without the op supply fails} -body {
    agree::conditions {sizing {line_vdd {1.0 1.2 1.8} temp_step 5}}
} -returnCodes error -result {the specification has no sizing op_vdd}

test conditions-line-off-sweep {a line point the supply sweep does not hold fails} -body {
    agree::conditions {sizing {op_vdd 1.2 line_vdd {1.0 1.3 1.8} temp_step 5}}
} -returnCodes error -result {line_vdd point "1.3" is not one of 1.0 1.2 1.4 1.6 1.8}

test conditions-uneven-step {a temperature step that does not divide 125 C fails} -body {
    agree::conditions {sizing {op_vdd 1.2 line_vdd {1.0 1.2 1.8} temp_step 7}}
} -returnCodes error -result {the specification's temp_step "7" does not divide -40 C to 85 C}

# decks
test deck-instances {series stacks read their first segment, parallel units all of them} -body {
    join [list [join [agree::current M1 {model nfet_01v8_lvt series 8 parallel 1}]] \
        [llength [agree::current M8 {model nfet_01v8_lvt series 1 parallel 5}]] \
        [join [agree::current MBN {model nfet_01v8_lvt series 1 parallel 1}]]]
} -result {@m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[id] 5 @m.xdut.xmbn.msky130_fd_pr__nfet_01v8_lvt[id]}

test deck-conditions {the op runs at 1.2 V and the temperature sweep at the corner's supply} -body {
    set loaded [agree_inputs [file join $agree_cases sizes.tcl]]
    set text [agree::deck ss_cold [dict get $loaded predictions ss_cold] [dict get $loaded sizes] models.lib olive_ref.spice \
        trim_code.spice]
    lmap pattern {{^\.lib models\.lib ss$} {^\.temp -40$} {^vsup vdd 0 1\.2$} {^alter vsup dc = 1\.0$}
            {^dc temp -40 85 5$} {^dc vsup 1\.0 1\.8 0\.2$} {xm8_4\.msky130_fd_pr__nfet_01v8_lvt\[id\]$}} {
        regexp -line $pattern $text
    }
} -result {1 1 1 1 1 1 1}

test deck-trim {the nominal code is included after the netlist, and every TRIM input follows vdd} -body {
    set loaded [agree_inputs [file join $agree_cases sizes.tcl]]
    set lines [split [agree::deck tt [dict get $loaded predictions tt] [dict get $loaded sizes] models.lib olive_ref.spice \
        trim_code.spice] \n]
    list [lsearch -inline -all -regexp $lines {^\.include }] [lsearch -inline -regexp $lines {^xdut }] \
        [lsearch -inline -all -regexp $lines {^etrim}]
} -result {{{.include olive_ref.spice} {.include trim_code.spice}} {xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref}\
    {{etrim3 trim3 0 vdd 0 {trim_bit3}} {etrim2 trim2 0 vdd 0 {trim_bit2}} {etrim1 trim1 0 vdd 0 {trim_bit1}} {etrim0 trim0 0 vdd 0 {trim_bit0}}}}

test deck-no-netlist {a deck for a netlist that does not exist fails before it is written or run} -body {
    set folder [file join $agree_scratch no_netlist]
    set code [catch {agree::write_decks [agree_inputs [file join $agree_cases sizes.tcl]] models.lib \
        [file join $agree_scratch nothing.spice] [agree_write [file join $agree_scratch trim_code.spice] \
            ".param trim_bit3=1 trim_bit2=0 trim_bit1=0 trim_bit0=0\n"] $folder} message]
    list $code [string match {no netlist *nothing.spice*} $message] [file exists $folder]
} -result {1 1 0}

test deck-no-trim-code {a deck without the nominal trim code fails before it is written or run} -body {
    set folder [file join $agree_scratch no_trim_code]
    set netlist [agree_write [file join $agree_scratch olive_ref.spice] ".subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0\n.ends\n"]
    set code [catch {agree::write_decks [agree_inputs [file join $agree_cases sizes.tcl]] models.lib \
        $netlist [file join $agree_scratch nothing.spice] $folder} message]
    list $code [string match {no trim code *nothing.spice} $message] [file exists $folder]
} -result {1 1 0}

test run-wrong-kit {a kit that is not installed fails the run and leaves no results} -setup {
    set saved [array get env PDK]
    set env(PDK) nokit
    set build [file join $agree_scratch wrong_kit]
    file mkdir [file join $build agree]
    agree_write [file join $build agree results.tcl] "set agreement {}\n"
} -body {
    set code [catch {agree::run $spec $build 1 [file join $agree_cases sizes.tcl]} message]
    list $code [string match {kit nokit: *} $message] [file exists [file join $build agree results.tcl]]
} -cleanup {
    unset env(PDK)
    array set env $saved
} -result {1 1 0}

# results of tclsh tool/olive.tcl agree on the design's own sizes
set agree_results [file join $root build agree results.tcl]

proc agree_result {corner figure} {
    global agree_results
    if {![file readable $agree_results]} {
        error "no $agree_results; run tclsh tool/olive.tcl agree"
    }
    source $agree_results
    if {![dict exists $agreement $corner $figure]} {
        error "$agree_results has no $figure at $corner"
    }
    dict get $agreement $corner $figure
}

test agree-results-current {the results are newer than the sizes and the netlist} -body {
    if {![file readable $agree_results]} {
        error "no $agree_results; run tclsh tool/olive.tcl agree"
    }
    set stale {}
    foreach input [list [file join $root design olive_ref sizes.tcl] [file join $root build netlist olive_ref.spice]] {
        if {![file exists $input] || [file mtime $input] > [file mtime $agree_results]} {
            lappend stale $input
        }
    }
    set stale
} -result {}

foreach corner {tt ss_cold ff_hot} {
    foreach figure $agree::checked {
        test agree-$corner-$figure "predicted $figure at $corner within 20 % of the operating point" -body {
            set entry [agree_result $corner $figure]
            set error [agree::within $figure [dict get $entry predicted] [dict get $entry simulated] $agree::limit]
            expr {abs($error) <= $agree::limit}
        } -result 1
    }
}

foreach figure $agree::sensed {
    test sense-tt-$figure "predicted $figure at tt of the simulated sign and within a factor of 2" -body {
        set entry [agree_result tt $figure]
        set ratio [agree::sense $figure [dict get $entry predicted] [dict get $entry simulated]]
        expr {$ratio >= 0.5 && $ratio <= 2.0}
    } -result 1
}

# PG and D8 predicted at 1.0 V against the schematic's op at the headroom corners (make's
# build/review/headroom-CORNER.out), within 20 mV
proc agree_headroom_op {corner} {
    set path [file join $::root build review headroom-$corner.out]
    set found {}
    set number 0
    foreach line [parse::lines $path "headroom op"] {
        incr number
        if {[regexp {^\S+ \S+: (pg_v|d8_v) = (\S+)$} $line -> name value]} {
            dict set found $name [parse::number $path $number $value]
        }
    }
    foreach name {pg_v d8_v} {
        if {![dict exists $found $name]} {
            error "$path: no $name"
        }
    }
    return $found
}

proc agree_headroom_prediction {corner} {
    source [file join $::root design olive_ref sizes.tcl]
    if {![info exists headroom] || ![dict exists $headroom $corner]} {
        error "sizes.tcl predicts no headroom at $corner"
    }
    dict get $headroom $corner
}

foreach corner {ss_cold sf_hot} {
    foreach node {pg d8} {
        test headroom-$node-$corner "predicted [string toupper $node] at $corner and 1.0 V within 20 mV of the schematic's op" -body {
            set predicted [dict get [agree_headroom_prediction $corner] $node]
            set simulated [dict get [agree_headroom_op $corner] ${node}_v]
            set error [expr {1000 * ($predicted - $simulated)}]
            if {abs($error) > 20} {
                error [format "predicted %.3f V, simulated %.3f V (%+.0f mV)" $predicted $simulated $error]
            }
            return ok
        } -result ok
    }
}
