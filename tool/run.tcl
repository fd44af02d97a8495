# Parallel ngspice runs, one folder and one thread each

namespace eval run {}

# Runs every {name folder} of runs with at most jobs at once; each folder holds deck.sp and gets
# run.log. Returns the wall time in seconds, or raises an error naming every run that failed.
proc run::ngspice {runs jobs {progress ""}} {
    variable state
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a positive count, not \"$jobs\""
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    foreach run $runs {
        lassign $run name folder
        if {![file exists [file join $folder deck.sp]]} {
            error "$name: no deck in $folder"
        }
    }
    set state(queue) $runs
    set state(active) 0
    set state(failed) {}
    set state(progress) $progress
    set started [clock milliseconds]
    while {[llength $state(queue)] > 0 || $state(active) > 0} {
        while {[llength $state(queue)] > 0 && $state(active) < $jobs} {
            set state(queue) [lassign $state(queue) run]
            start {*}$run
        }
        vwait ::run::state(active)
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[llength $state(failed)] > 0} {
        error "ngspice failed: [join $state(failed) {; }]"
    }
    return $seconds
}

proc run::start {name folder} {
    variable state
    # the output comes back through the pipe, so that its end is the end of the run
    set script {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b deck.sp 2>&1}
    set channel [open [list | sh -c $script sh $folder] r]
    fconfigure $channel -blocking 0
    set state(log,$channel) [open [file join $folder run.log] w]
    set state(started,$channel) [clock milliseconds]
    fileevent $channel readable [list ::run::finish $channel $name $folder]
    incr state(active)
}

proc run::finish {channel name folder} {
    variable state
    puts -nonewline $state(log,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $state(log,$channel)
    fconfigure $channel -blocking 1
    set seconds [expr {([clock milliseconds] - $state(started,$channel)) / 1000.0}]
    unset state(started,$channel) state(log,$channel)
    if {[catch {close $channel}]} {
        set log [file join $folder run.log]
        set channel [open $log]
        set first [lsearch -inline -regexp [split [read $channel] \n] {^(ERROR|Error)}]
        close $channel
        lappend state(failed) "$name exited with an error ([string trim $first]), see $log"
    } elseif {$state(progress) ne ""} {
        {*}$state(progress) "$name: ngspice done in [format %.1f $seconds] s"
    }
    incr state(active) -1
}
