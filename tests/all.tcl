# Runs every tests/*.test file and ends with "N passed, N failed":
#   tclsh tests/all.tcl [TESTDIR PENDING]
# A failing test listed in signoff/pending as miss:NAME is still run and counted, but does not fail the run;
# a listed test that passes fails it, so that its row is removed.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lassign [list [file join $root tests] [file join $root signoff pending]] testdir pendingfile
if {[llength $argv] == 2} {
    lassign [lmap path $argv {file normalize $path}] testdir pendingfile
} elseif {[llength $argv] != 0} {
    puts "usage: tclsh tests/all.tcl \[TESTDIR PENDING\]"
    exit 2
}
file mkdir [file join $root build tests]
set report [file join $root build tests report_[pid].txt]
close [open $report w]
configure -testdir $testdir -outfile $report -errfile $report -verbose {pass body error}

set listed {}
set pending [open $pendingfile]
foreach line [split [read $pending] \n] {
    if {[regexp {^miss:(\S+)} $line -> name]} {
        lappend listed $name
    }
}
close $pending

set files [lsort [glob -nocomplain -directory $testdir *.test]]
if {[llength $files] == 0} {
    puts "no test files"
    exit 1
}
foreach file $files {
    if {[catch {source $file} message]} {
        puts "$file: $message"
        exit 1
    }
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests

set channel [open $report]
set text [read $channel]
close $channel
puts -nonewline [regsub -all -line {^\+\+\+\+ \S+ PASSED\n} $text {}]

set failures [lsort -unique [lmap {match name} [regexp -all -inline -line {^==== (\S+) .*FAILED} $text] {set name}]]
set unlisted {}
foreach name $failures {
    if {$name in $listed} {
        puts "$name: a listed miss"
    } else {
        lappend unlisted $name
    }
}
set stale {}
foreach {match name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $text] {
    if {$name in $listed} {
        puts "$name passes: remove its miss row"
        lappend stale $name
    }
}
if {$skipped > 0} {
    puts "$skipped tests were skipped, which this project does not allow"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] + [llength $stale] > 0 || $skipped > 0 || $passed + $failed == 0}]
