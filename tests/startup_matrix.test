# Start-up after every supply event of the matrix (build/startup/matrix.csv, written by make startup-matrix),
# and the deck, the reader and review/startup_matrix.tcl on stand-ins (tests/cases/startup_matrix).
# A case's test is startup-matrix-PROCESS-TEMP-VDD-EVENT, with TEMP m40, 27 or 85, VDD 1v0 or 1v8 and the
# event as in the csv, for example startup-matrix-ss-m40-1v0-dip or startup-matrix-tt-27-1v8-ramp-10us.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root review startup_matrix.tcl]

set startup_matrix_cases [file join $root tests cases startup_matrix]
set startup_matrix_scratch [file join $root build tests startup_matrix]
file delete -force $startup_matrix_scratch
file mkdir $startup_matrix_scratch

# t99_us of one case in a matrix csv; a missing file, a missing or doubled row, a failed run and a
# garbled or disagreeing row all fail
proc startup_matrix_t99 {csv process temp vdd event} {
    if {![file readable $csv]} {
        error "no $csv: run make startup-matrix"
    }
    set channel [open $csv]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "process,temp,vdd,event,t99_us,end_error_pct,pass,error"} {
        error "$csv: header \"[lindex $lines 0]\""
    }
    set rows [lsearch -all -inline -glob [lrange $lines 1 end] "$process,$temp,$vdd,$event,*"]
    if {[llength $rows] != 1} {
        error "$csv holds [llength $rows] rows of $process $temp C $vdd V $event, not one"
    }
    set fields [split [lindex $rows 0] ,]
    if {[llength $fields] != 8} {
        error "$csv: garbled row \"[lindex $rows 0]\""
    }
    lassign $fields - - - - t99 end pass message
    if {$message ne ""} {
        error "$process $temp C $vdd V $event: $message"
    }
    foreach value [list $t99 $end] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$csv: \"$value\" is not a number in \"[lindex $rows 0]\""
        }
    }
    if {$pass ne [matrix::passes $t99]} {
        error "$csv: pass $pass disagrees with t99_us $t99"
    }
    return $t99
}

proc startup_matrix_case {csv process temp vdd event} {
    set t99 [startup_matrix_t99 $csv $process $temp $vdd $event]
    expr {$t99 <= 2000 ? "within 2000 us" : "$t99 us"}
}

# one test per case
set startup_matrix_csv [file join $root build startup matrix.csv]
foreach case [matrix::cases $matrix::processes $matrix::temps $matrix::supplies] {
    lassign $case name process temp vdd event
    test startup-matrix-$name "$event at $process, $temp C, $vdd V: within 1 % 2000 us after VDD is back" \
        -body [list startup_matrix_case $startup_matrix_csv $process $temp $vdd $event] -result {within 2000 us}
}

test startup-matrix-cases {every process at three temperatures and two supplies, times nine events} -body {
    set cases [matrix::cases $matrix::processes $matrix::temps $matrix::supplies]
    list [llength $cases] [lsort -unique [lmap case $cases {lindex $case 1}]] \
        [lsort -unique -integer [lmap case $cases {lindex $case 2}]] [lsort -unique [lmap case $cases {lindex $case 3}]] \
        [lmap case [lrange $cases 0 8] {lindex $case 0}]
} -result {270 {ff fs sf ss tt} {-40 27 85} {1.0 1.8} {tt-m40-1v0-ramp-10us tt-m40-1v0-ramp-100us tt-m40-1v0-ramp-1ms\
    tt-m40-1v0-ramp-10ms tt-m40-1v0-gap-10us tt-m40-1v0-gap-100us tt-m40-1v0-gap-1ms tt-m40-1v0-gap-10ms tt-m40-1v0-dip}}

# reading the csv
set startup_matrix_rows [file join $startup_matrix_cases rows.csv]

test startup-matrix-csv-at-limit {2000 us is within the limit} -body {
    startup_matrix_case $startup_matrix_rows tt 27 1.0 dip
} -result {within 2000 us}

test startup-matrix-csv-past-limit {2000.1 us is past the limit} -body {
    startup_matrix_case $startup_matrix_rows tt 27 1.8 dip
} -result {2000.1 us}

test startup-matrix-csv-no-file {a missing csv fails} -body {
    startup_matrix_case [file join $startup_matrix_cases nothing.csv] tt 27 1.0 dip
} -returnCodes error -match glob -result {no *nothing.csv: run make startup-matrix}

test startup-matrix-csv-no-row {a missing row fails} -body {
    startup_matrix_case $startup_matrix_rows fs 27 1.0 dip
} -returnCodes error -match glob -result {*holds 0 rows of fs 27 C 1.0 V dip, not one}

test startup-matrix-csv-doubled-row {a doubled row fails} -body {
    startup_matrix_case $startup_matrix_rows ff 85 1.0 dip
} -returnCodes error -match glob -result {*holds 2 rows of ff 85 C 1.0 V dip, not one}

test startup-matrix-csv-failed-run {a run that failed fails its case} -body {
    startup_matrix_case $startup_matrix_rows ss -40 1.0 dip
} -returnCodes error -result {ss -40 C 1.0 V dip: ngspice exited with an error (Error: measure failed)}

test startup-matrix-csv-nan {a nan figure fails} -body {
    startup_matrix_case $startup_matrix_rows ff 85 1.8 dip
} -returnCodes error -match glob -result {*"nan" is not a number*}

test startup-matrix-csv-disagreeing {a pass column that disagrees with the figure fails} -body {
    startup_matrix_case $startup_matrix_rows sf 85 1.0 dip
} -returnCodes error -match glob -result {*pass 1 disagrees with t99_us 2400}

test startup-matrix-csv-header {a csv with another header fails} -body {
    startup_matrix_case [file join $startup_matrix_cases renamed.csv] tt 27 1.0 dip
} -returnCodes error -match glob -result {*header "process,temp,vdd,event,t99,end_error_pct,pass,error"}

# the reader of one run
proc startup_matrix_log {name} {
    matrix::read_log [file join $::startup_matrix_cases logs $name.log] tt 1.0 27
}

test startup-matrix-read-good {a whole log gives every figure} -body {
    dict get [startup_matrix_log good] t99_us
} -result 230.097

test startup-matrix-read-kit-warnings {the kit's Pdibl2 warnings at ss, -40 C do not stop the reader} -body {
    dict get [matrix::read_log [file join $startup_matrix_cases logs kit_warnings.log] ss 1.0 -40] t99_us
} -result 1175.01

# the kit warnings log with Pdibl2 renamed, in the scratch folder
proc startup_matrix_warning {parameter} {
    set channel [open [file join $::startup_matrix_cases logs kit_warnings.log]]
    set text [read $channel]
    close $channel
    set path [file join $::startup_matrix_scratch [string tolower $parameter].log]
    set channel [open $path w]
    puts -nonewline $channel [string map [list {Warning: Pdibl2 = } "Warning: $parameter = "] $text]
    close $channel
    matrix::read_log $path ss 1.0 -40
}

test startup-matrix-read-kit-warnings-eta0 {the kit's Eta0 warnings of the trim switches at ss do not stop the reader} -body {
    dict get [startup_matrix_warning Eta0] t99_us
} -result 1175.01

test startup-matrix-read-kit-warnings-other {a warning of another negative parameter fails} -body {
    startup_matrix_warning Vsat
} -returnCodes error -match glob -result {*vsat.log:*: unrecognised line "Warning: Vsat = * is negative."}

test startup-matrix-read-missing {a missing figure fails} -body {
    startup_matrix_log missing
} -returnCodes error -match glob -result {*missing.log: no figure t99_us}

test startup-matrix-read-doubled {a doubled figure fails} -body {
    startup_matrix_log doubled
} -returnCodes error -match glob -result {*doubled.log:28: figure t99_us comes twice}

test startup-matrix-read-nan {a nan figure fails} -body {
    startup_matrix_log nan
} -returnCodes error -match glob -result {*nan.log:27: "nan" is not a number}

test startup-matrix-read-garbled {a figure that is not a number fails} -body {
    startup_matrix_log garbled
} -returnCodes error -match glob -result {*garbled.log:27: "230.0.97" is not a number}

test startup-matrix-read-error {an ngspice error line fails} -body {
    startup_matrix_log error
} -returnCodes error -match glob -result {*error.log:21: ngspice: doAnalyses: TRAN:  Timestep too small*}

test startup-matrix-read-stopped {a run stopped by the point limit fails} -body {
    startup_matrix_log stopped
} -returnCodes error -match glob -result {*stopped.log:21: ngspice: 1 : condition met: stop  after 200000}

test startup-matrix-read-short {a run that ends before 4000 us after the event fails} -body {
    startup_matrix_log short
} -returnCodes error -match glob -result {*short.log: the run ends 1999 us after the event, short of 4000 us}

test startup-matrix-read-outside {a t99 past the end of the run fails} -body {
    startup_matrix_log outside
} -returnCodes error -match glob -result {*outside.log: t99_us 4000.5 is outside the run, 0 to 4000 us}

test startup-matrix-read-truncated {a log without its end fails} -body {
    startup_matrix_log truncated
} -returnCodes error -match glob -result {*truncated.log: the log ends before the end of the run}

test startup-matrix-read-wrong-corner {a log of another process fails} -body {
    startup_matrix_log wrong_corner
} -returnCodes error -match glob -result {*wrong_corner.log:6: a run at ss, 1.0 V, 27 C, not at tt, 1.0 V, 27 C}

test startup-matrix-read-wrong-temp {a log simulated at another temperature fails} -body {
    startup_matrix_log wrong_temp
} -returnCodes error -match glob -result {*wrong_temp.log:8: simulated at 85.000000 C, not 27 C}

test startup-matrix-read-unknown-figure {a figure the deck does not print fails} -body {
    startup_matrix_log unknown_figure
} -returnCodes error -match glob -result {*unknown_figure.log:25: unknown figure vref_late_us}

test startup-matrix-read-unknown-line {an unknown ngspice line fails} -body {
    startup_matrix_log unknown_line
} -returnCodes error -match glob -result {*unknown_line.log:11: unrecognised line "Warning: vevent: no DC value*}

test startup-matrix-read-no-log {a missing log fails} -body {
    startup_matrix_log nothing
} -returnCodes error -match glob -result {*nothing.log: no ngspice log}

# the verdict and the summary of a condition
test startup-matrix-passes-limit {2000 us passes, 2000.001 us does not} -body {
    list [matrix::passes 2000] [matrix::passes 2000.001]
} -result {1 0}

test startup-matrix-result-failed {a run whose ngspice failed is a failed case, never a pass} -body {
    set result [matrix::result {tt-27-1v0-dip tt 27 1.0 dip} [file join $startup_matrix_cases logs] 0]
    list [dict exists $result pass] [string match "ngspice exited with an error*" [dict get $result error]]
} -result {0 1}

test startup-matrix-result-unread {a run that cannot be read is a failed case} -body {
    set folder [file join $startup_matrix_scratch nan]
    file mkdir $folder
    file copy -force [file join $startup_matrix_cases logs nan.log] [file join $folder run.log]
    set result [matrix::result {tt-27-1v0-dip tt 27 1.0 dip} $folder 1]
    list [dict exists $result pass] [string match {*"nan" is not a number} [dict get $result error]]
} -result {0 1}

proc startup_matrix_result {event t99} {
    dict create event $event t99 $t99 end 0.01 pass [matrix::passes $t99]
}

test startup-matrix-summary-slowest {the slowest passing event is named in either order} -body {
    set fast [startup_matrix_result gap-10us 300]
    set slow [startup_matrix_result dip 1200]
    list [matrix::summary [list $fast $slow]] [matrix::summary [list $slow $fast]]
} -result {{2 of 2 within 2000 us, slowest passing dip 1200 us} {2 of 2 within 2000 us, slowest passing dip 1200 us}}

test startup-matrix-summary-misses {misses and failed runs are named} -body {
    matrix::summary [list [startup_matrix_result gap-10us 300] [startup_matrix_result dip 2400] \
        [dict create event ramp-10us error {ngspice exited with an error}]]
} -result {1 of 3 within 2000 us, slowest passing gap-10us 300 us, missed dip 2400 us, runs failed ramp-10us}

# The deck on the stand-in. A gap of 10 ms empties both of its RC lags, so after a return edge E the
# error is f = tau / E * (1 - exp(-E / tau)) and falls to 1 % at tau * ln(100 f); a ramp of length L
# is the same with E = L.
proc startup_matrix_deck {vdd args} {
    global root startup_matrix_cases
    set output [exec sh -c "cd $root && benches/run.sh [file join $startup_matrix_cases standin.spice] review/event.sp tt $vdd 27 $args 2>&1"]
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^tt 27: (\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]
                || [dict exists $figures $name]} {
            error "cannot read \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc startup_matrix_settle {tau edge {error 1.0}} {
    set lag [expr {double($tau) / $edge * (1 - exp(-double($edge) / $tau))}]
    expr {$tau * log(100 * $error * $lag)}
}

proc startup_matrix_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "near" : "$value, not $expected"}
}

proc startup_matrix_gap {args} {
    dict get [startup_matrix_deck 1.0 event=gap length=10m low=0 edge=1u {*}$args] t99_us
}

test startup-matrix-deck-inside {VREF on 434.3 us settles 1999.5 us after the gap, within the limit} -body {
    set t99 [startup_matrix_gap rvref=434.3meg]
    list [startup_matrix_near $t99 [startup_matrix_settle 434.3 1] 0.3] [matrix::passes $t99]
} -result {near 1}

test startup-matrix-deck-vref-past {VREF on 434.6 us and IREF on 434.3 us: VREF's 2000.9 us is past the limit} -body {
    set t99 [startup_matrix_gap rvref=434.6meg riref=434.3meg]
    list [startup_matrix_near $t99 [startup_matrix_settle 434.6 1] 0.3] [matrix::passes $t99]
} -result {near 0}

test startup-matrix-deck-iref-past {VREF on 434.3 us and IREF on 434.6 us: IREF's 2000.9 us is past the limit} -body {
    set t99 [startup_matrix_gap rvref=434.3meg riref=434.6meg]
    list [startup_matrix_near $t99 [startup_matrix_settle 434.6 1] 0.3] [matrix::passes $t99]
} -result {near 0}

test startup-matrix-deck-ramp-end {a 1 ms ramp to 1.8 V counts from its end, not from 1.0 V at 556 us} -body {
    set figures [startup_matrix_deck 1.8 event=ramp length=1m low=0 edge=1u]
    startup_matrix_near [dict get $figures t99_us] [startup_matrix_settle 100 1000] 1
} -result near

test startup-matrix-deck-dip {a dip to half of 1.0 V returns with half the error of a gap} -body {
    set figures [startup_matrix_deck 1.0 event=dip length=1m low=0.5 edge=1u]
    startup_matrix_near [dict get $figures t99_us] [startup_matrix_settle 100 1 0.5] 1
} -result near

# a 2 % step on VREF from 1000 us to 1502 us after a 10 us ramp, on 50 us lags: settled near 225 us,
# then out again until the step has fallen back to 1 %
test startup-matrix-deck-last-exit {a run that settles and leaves 1 % again counts its last exit} -body {
    set figures [startup_matrix_deck 1.0 event=ramp length=10u low=0 edge=1u rvref=50meg riref=50meg \
        bump=0.01 bump_at=1010u bump_width=500u]
    startup_matrix_near [dict get $figures t99_us] [expr {1502 + [startup_matrix_settle 50 1 0.02]}] 1
} -result near

test startup-matrix-deck-unsettled {a run that ends 2 % off counts the whole 4000 us} -body {
    set figures [startup_matrix_deck 1.0 event=ramp length=10u low=0 edge=1u bump=0.01 bump_at=1010u bump_width=10]
    list [startup_matrix_near [dict get $figures end_error_pct] 2 1e-3] [dict get $figures t99_us]
} -result {near 4000}

test startup-matrix-deck-inside-throughout {a dip of 0.5 % never leaves 1 % and counts zero} -body {
    dict get [startup_matrix_deck 1.0 event=dip length=1m low=0.995 edge=1u] t99_us
} -result 0

test startup-matrix-deck-unknown-event {an event code the deck does not know fails} -body {
    startup_matrix_deck 1.0 event=4 length=1m low=0 edge=1u
} -returnCodes error -match glob -result {*ngspice reported an error*}

test startup-matrix-deck-trim {the nominal trim code follows the netlist, and every TRIM input follows the event's supply} -body {
    set lines [split [matrix::deck models.lib /netlist.spice tt 1.0 27 {event=dip length=1m low=0.5 edge=1u}] \n]
    list [lsearch -inline -all -regexp $lines {^\.include }] [lsearch -inline -regexp $lines {^xevent }] \
        [lsearch -inline -all -regexp $lines {^etrime}]
} -result [list [list {.include /netlist.spice} ".include $matrix::trim"] {xevent vdde 0 vrefe ioute trime3 trime2 trime1 trime0 olive_ref} \
    {{etrime3 trime3 0 vdde 0 {trim_bit3}} {etrime2 trime2 0 vdde 0 {trim_bit2}} {etrime1 trime1 0 vdde 0 {trim_bit1}}\
    {etrime0 trime0 0 vdde 0 {trim_bit0}}}]

test startup-matrix-options-no-trim-code {without the nominal trim code the matrix fails before any run} -setup {
    set saved $matrix::trim
    set matrix::trim [file join $startup_matrix_scratch nothing.spice]
} -body {
    matrix::options [list [file join $startup_matrix_cases standin.spice] --jobs 1]
} -cleanup {
    set matrix::trim $saved
} -returnCodes error -match glob -result {no trim code *nothing.spice}

# the script on the stand-ins, one condition each
proc startup_matrix_script {name netlist args} {
    global root startup_matrix_scratch
    set out [file join $startup_matrix_scratch $name]
    set code [catch {exec sh -c {cd "$1" && shift && exec tclsh review/startup_matrix.tcl "$@" 2>&1} sh $root \
        $netlist --out $out --process tt --temp 27 --vdd 1.0 {*}$args} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list [expr {$code ? [lindex $::errorCode 2] : 0}] $output $out
}

proc startup_matrix_rows {out} {
    set channel [open [file join $out matrix.csv]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lrange $lines 1 end
}

test startup-matrix-script-standin {the stand-in passes every event, and both outputs are written} -body {
    lassign [startup_matrix_script standin tests/cases/startup_matrix/standin.spice --jobs 3] code output out
    set rows [startup_matrix_rows $out]
    set channel [open [file join $out matrix.rst]]
    set first [gets $channel]
    close $channel
    list $code [llength $rows] [lsort -unique [lmap row $rows {lindex [split $row ,] 6}]] \
        [lindex [split $output \n] 0] [string match ".. Generated by review/startup_matrix.tcl on\
        tests/cases/startup_matrix/standin.spice: tclsh review/startup_matrix.tcl tests/cases/startup_matrix/standin.spice\
        --out * --process tt --temp 27 --vdd 1.0 --jobs 3, commit *" $first]
} -result {0 9 1 {tt 27 C 1.0 V: 9 of 9 within 2000 us, slowest passing gap-10ms 460 us} 1}

test startup-matrix-script-unsettled {a stand-in that never settles misses every event, which is a result and not an error} -body {
    lassign [startup_matrix_script unsettled tests/cases/startup_matrix/unsettled.spice --jobs 3] code output out
    set rows [startup_matrix_rows $out]
    list $code [lsort -unique [lmap row $rows {lrange [split $row ,] 4 end}]]
} -result {0 {{4000 2 0 {}}}}

test startup-matrix-script-garbled {runs that fail are failed cases and fail the script} -body {
    lassign [startup_matrix_script garbled tests/cases/garbled.spice --jobs 3] code output out
    set rows [startup_matrix_rows $out]
    list $code [llength $rows] [lsort -unique [lmap row $rows {lrange [split $row ,] 4 6}]] \
        [regexp -line {^9 cases on tests/cases/garbled.spice in \S+ s with 3 jobs: 0 passed, 0 missed, 9 runs failed$} $output]
} -result {1 9 {{{} {} 0}} 1}

test startup-matrix-script-no-netlist {a missing netlist fails before any run} -body {
    lrange [startup_matrix_script none tests/cases/nothing.spice --jobs 1] 0 1
} -result {1 {startup_matrix: no netlist tests/cases/nothing.spice}}

test startup-matrix-script-jobs {a count of jobs that is not positive fails} -body {
    lrange [startup_matrix_script none tests/cases/startup_matrix/standin.spice --jobs 0] 0 1
} -result {1 {startup_matrix: --jobs needs a positive count, not "0"}}

test startup-matrix-script-process {a process outside the matrix fails} -body {
    lrange [startup_matrix_script none tests/cases/startup_matrix/standin.spice --jobs 1 --process tx] 0 1
} -result {1 {startup_matrix: --process: "tx" is not one of tt ss ff sf fs}}

test startup-matrix-script-kit {a kit that is not installed fails} -body {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) nokit
    set result [lrange [startup_matrix_script none tests/cases/startup_matrix/standin.spice --jobs 1] 0 1]
    if {$saved eq ""} {unset ::env(PDK)} else {set ::env(PDK) $saved}
    return $result
} -match glob -result {1 {startup_matrix: kit nokit: no combined model library *}}
