# tests/all.tcl: its count, its closing line and its treatment of listed misses

set root [file dirname [file dirname [file normalize [info script]]]]

# exit code and last line of the runner on the cases in tests/cases/runner
proc runner {args} {
    global root
    set code [catch {exec tclsh [file join $root tests all.tcl] {*}$args} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list [expr {$code ? [lindex $::errorCode 2] : 0}] [lindex [split [string trim $output] \n] end]
}

set cases [file join $root tests cases runner]

test runner-unlisted-fails {a failure that is not listed fails the run} -body {
    runner $cases [file join $cases pending_one]
} -result {1 {1 passed, 2 failed}}

test runner-listed-passes {failures that are all listed do not fail the run} -body {
    runner $cases [file join $cases pending_both]
} -result {0 {1 passed, 2 failed}}

test runner-no-tests {a folder without tests fails} -body {
    runner [file join $root tests cases] [file join $cases pending_both]
} -result {1 {no test files}}

test runner-missing-pending {a missing pending list fails} -body {
    lindex [runner $cases [file join $cases nothing]] 0
} -result 1

test runner-usage {a single argument is refused} -body {
    runner $cases
} -result {2 {usage: tclsh tests/all.tcl [TESTDIR PENDING]}}

test runner-stale-row {a listed test that passes fails the run} -body {
    runner $cases [file join $cases pending_stale]
} -result {1 {1 passed, 2 failed}}
