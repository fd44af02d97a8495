# The extraction's decks, its strict reader of ngspice output and its command line

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {acm deck parse run report extract} {
    source [file join $root tool $module.tcl]
}
# the case files set spec, outputs and alternating, read here as locals
proc case_file {name variable} {
    source [file join $::root tests cases acm $name]
    set $variable
}
set small_spec [case_file spec.tcl spec]
set small_outputs [case_file outputs.tcl outputs]
set scratch [file join $root build tests extraction]
file mkdir $scratch

proc manifest {corner} {
    global small_spec
    lindex [deck::extraction $small_spec models.lib $corner [dict get $small_spec temps] [dict keys [dict get $small_spec extraction devices]]] 1
}

# reads one of the committed outputs as the run of a corner
proc read_output {name corner} {
    global scratch small_outputs
    set path [file join $scratch $name.log]
    set channel [open $path w]
    puts -nonewline $channel [dict get $small_outputs $name]
    close $channel
    parse::output $path $corner [manifest $corner]
}

proc olive {args} {
    global root
    set code [catch {exec tclsh [file join $root tool olive.tcl] {*}$args 2>@1} output]
    list $code $output
}

test parse-clean {a clean output gives every sweep of both temperatures} -body {
    set data [read_output tt tt]
    list [dict keys $data] [dict keys [dict get $data 85]] [llength [lindex [dict get $data 85 {plan idvg 0.6}] 0]]
} -result {{27 85} {{plan idvg 0.2} {plan idvg 0.6} {M8 idvd plain} {M8 idvd cascode}} 13}

test parse-currents-positive {the NMOS current rises with the gate} -body {
    lassign [dict get [read_output ss ss] 27 {plan idvg 0.6}] vg id
    expr {[lindex $id end] > 1e3 * [lindex $id 2] && [lindex $vg end] == 1.2}
} -result 1

test parse-garbled-point {a garbled number fails with its line number} -body {
    read_output garbled_point tt
} -returnCodes error -match regexp -result {garbled_point\.log:\d+: "\d+x\.\S+" is not a number}

test parse-nan-point {a current that is not a finite number fails with its line number} -body {
    read_output nan_point tt
} -returnCodes error -match regexp -result {nan_point\.log:\d+: "nan" is not a number}

test parse-garbled-line {an unknown ngspice line fails with its line number} -body {
    read_output garbled_line tt
} -returnCodes error -match regexp -result {:\d+: unrecognised line "Doing analysys at TEMP}

test parse-ngspice-error {an error printed by ngspice fails the run} -body {
    read_output ngspice_error tt
} -returnCodes error -match regexp -result {:\d+: unrecognised line "Error: no such vector}

test parse-no-corner {an output whose corner section was removed fails} -body {
    read_output no_corner ss
} -returnCodes error -match glob -result {*no section for corner ss}

test parse-no-temperature {an output whose 85 C section was removed fails} -body {
    read_output no_temp tt
} -returnCodes error -match glob -result {*corner tt has no section for 85 C}

test parse-wrong-temperature {a sweep simulated at another temperature than its section fails} -body {
    read_output wrong_temp tt
} -returnCodes error -match glob -result {*was simulated at 27.000000 C, not 85 C}

test parse-short-sweep {a sweep with a point missing fails} -body {
    read_output short_sweep tt
} -returnCodes error -match glob -result {*sweep plan idvg 0.2 has 12 points, not 13}

test parse-wrong-corner {the output of one corner is not taken for another} -body {
    read_output tt ss
} -returnCodes error -match glob -result {*a deck of corner tt, not ss}

test parse-missing-file {a run without output fails} -body {
    parse::output [file join $scratch nothing.log] tt [manifest tt]
} -returnCodes error -match glob -result {*nothing.log: no ngspice output}

test deck-points {a sweep that is not a whole number of steps is refused} -body {
    list [deck::points 0 1.2 0.005] [catch {deck::points 0 1.2 0.007}]
} -result {241 1}

test deck-pmos-flipped {a PMOS is swept with negative voltages and read as magnitudes} -body {
    set spec [dict replace $small_spec extraction [dict replace [dict get $small_spec extraction] devices \
        {mirror {model pfet_01v8_lvt w 0.5 l 20 vs 0 vds 0.6 vg {0 1.2}}} output {}]]
    set text [lindex [deck::extraction $spec models.lib tt {27} {mirror}] 0]
    list [regexp {\ndc vmirror_g 0 -1.2 -0.1\n} $text] [regexp {\nlet olive_x = -1 \* v\(mirror_g\)\n} $text] \
        [regexp {\nlet olive_y = 1 \* i\(vmirror_d\)\n} $text]
} -result {1 1 1}

test extract-agreement-limits {a difference just past 5 % on n or 10 % on I_SQ is a disagreement, in both senses} -body {
    set result {n 1.0 isq 100e-9 gmid {n 1.0 isq 100e-9}}
    lmap {n isq} {1.049 1e-7  1.051 1e-7  0.951 1e-7  0.949 1e-7  1.0 109.9e-9  1.0 110.1e-9  1.0 90.1e-9  1.0 89.9e-9} {
        llength [extract::disagreements [dict replace $result gmid [list n $n isq $isq]]]
    }
} -result {0 1 0 1 0 1 0 1}

test extract-agreement-garbled {a missing or garbled figure cannot be compared} -body {
    list [catch {extract::disagreements {n 1.0 isq 1e-7 gmid {n 1.0}}}] \
        [catch {extract::disagreements {n 1.O isq 1e-7 gmid {n 1.0 isq 1e-7}}}]
} -result {1 1}

test extract-nokit {a kit that is not on the machine fails with a clear message} -body {
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) nokit
    set result [olive extract --build $scratch]
    if {$saved eq ""} {unset env(PDK)} else {set env(PDK) $saved}
    list [lindex $result 0] [regexp {kit nokit: no combined model library \S+/nokit/libs\.tech/combined/sky130\.lib\.spice} [lindex $result 1]]
} -result {1 1}

test extract-ngspice-fails {a failed ngspice run fails the command and names its log} -body {
    set spec [file join $scratch nocorner.tcl]
    set channel [open $spec w]
    puts $channel [list set spec [dict replace $small_spec corners {nocorner}]]
    close $channel
    set result [olive extract --spec $spec --build $scratch]
    list [lindex $result 0] [regexp {ngspice failed: nocorner exited with an error \(ERROR, library file .* section definition nocorner not found\), see \S+run\.log} [lindex $result 1]]
} -result {1 1}

test extract-usage {an unknown option is refused} -body {
    olive extract --fast 1
} -result {1 {usage: tclsh tool/olive.tcl extract|timing|size|sweep|sweep-timing|agree|mismatch|degeneration|yield-doc [--jobs N] [--spec FILE] [--build DIR] [--limits FILE] [--k K]
       tclsh tool/olive.tcl mc --bench B --corner C --samples N [--netlist schematic|extracted] [--jobs N] [--build DIR] [--limits FILE]
       tclsh tool/olive.tcl campaign [--benches "B ..."] [--corners "C ..."] [--samples N] [--seed S] [--jobs N] [--build DIR]
       tclsh tool/olive.tcl calibrate --corner C [--seed N] [--netlist schematic|extracted] | calibrate --write FILE
child process exited abnormally}}

test size-infeasible {a point that no counts fit exits non-zero with its reason} -body {
    lassign [olive size --k 40] code output
    list $code [string match "*infeasible: *" $output] [string match "*K = 40 is infeasible*" $output]
} -result {1 1 1}

test size-garbled-k {a K that is not a number exits non-zero} -body {
    lindex [olive size --k four] 0
} -result 1

test run-jobs {a job count that is not a positive count is refused} -body {
    list [catch {run::ngspice {} 0} message] $message
} -result {1 {jobs must be a positive count, not "0"}}

test run-no-deck {a run folder without a deck fails} -body {
    catch {run::ngspice [list [list empty [file join $scratch empty]]] 1} message
    set message
} -result "empty: no deck in [file join $scratch empty]"

# a real curve whose window alternates between ending at 0.795 V and at 0.8 V
test acm-primary-alternating {a window that alternates is fitted on the union of its sets} -body {
    set alternating [case_file alternating.tcl alternating]
    dict with alternating {
        set ut [extract::thermal_voltage $temp]
        set start [dict filter [acm::fit_gmid $vg $id $s $vs $ut] key n isq vt0]
        set fit [acm::fit_primary $vg $id $s $vs $vd $ut {0.01 20} $start]
    }
    list [dict get $fit points] [dict get $fit first_vg] [dict get $fit last_vg]
} -result {88 0.365 0.8}

test extract-no-pdk-root {a missing PDK_ROOT fails with a clear message} -body {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    unset -nocomplain env(PDK_ROOT)
    set result [olive extract --build $scratch]
    if {$saved ne ""} {set env(PDK_ROOT) $saved}
    set result
} -result {1 {olive extract: PDK_ROOT is not set
child process exited abnormally}}

test extract-compare {two readings of the same sweeps agree to 1e-5 of each current, and nothing may be missing} -body {
    set first {tt {27 {{plan idvg 0.2} {{0 0.1} {1e-12 2e-12}}}}}
    set close {tt {27 {{plan idvg 0.2} {{0 0.1} {1.000009e-12 2e-12}}}}}
    set apart {tt {27 {{plan idvg 0.2} {{0 0.1} {1e-12 2.000022e-12}}}}}
    set shifted {tt {27 {{plan idvg 0.2} {{0 0.11} {1e-12 2e-12}}}}}
    set missing {tt {27 {}}}
    set short {tt {27 {{plan idvg 0.2} {{0} {1e-12}}}}}
    list [lindex [extract::compare $first $close] 0] [catch {extract::compare $first $apart}] \
        [catch {extract::compare $apart $first}] [catch {extract::compare $first $shifted}] \
        [catch {extract::compare $first $missing}] [catch {extract::compare $missing $first}] \
        [catch {extract::compare $first $short}] [catch {extract::compare $first {ss {}}}]
} -result {1 1 1 1 1 1 1 1}
