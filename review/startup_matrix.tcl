# Start-up of olive_ref after every supply event at every process, temperature and supply:
#   tclsh review/startup_matrix.tcl [NETLIST] [--jobs N] [--out FOLDER] [--process LIST] [--temp LIST] [--vdd LIST]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {run parse extract} {
    source [file join $root tool $module.tcl]
}

namespace eval matrix {
    variable root $::root
    variable bench [file join $root review event.sp]
    variable trim [file join $root build schematic trim_code.spice]
    variable processes {tt ss ff sf fs}
    variable temps {-40 27 85}
    variable supplies {1.0 1.8}

    # name, heading in the table and parameters of review/event.sp
    variable events {
        ramp-10us  {Ramp 10 us}  {event=ramp length=10u low=0 edge=1u}
        ramp-100us {Ramp 100 us} {event=ramp length=100u low=0 edge=1u}
        ramp-1ms   {Ramp 1 ms}   {event=ramp length=1m low=0 edge=1u}
        ramp-10ms  {Ramp 10 ms}  {event=ramp length=10m low=0 edge=1u}
        gap-10us   {Gap 10 us}   {event=gap length=10u low=0 edge=1u}
        gap-100us  {Gap 100 us}  {event=gap length=100u low=0 edge=1u}
        gap-1ms    {Gap 1 ms}    {event=gap length=1m low=0 edge=1u}
        gap-10ms   {Gap 10 ms}   {event=gap length=10m low=0 edge=1u}
        dip        {Dip 1 ms}    {event=dip length=1m low=0.5 edge=1u}
    }

    variable figures {vref_op_v iref_op_na points after_us end_error_pct t99_us}
    variable run_us 4000
    variable limit_us 2000

    # ngspice's own lines in a run of the deck, none of which carries a result
    variable notes {
        {^$}
        {^Note: No compatibility mode selected!$}
        {^Using (SPARSE 1\.3|KLU) as Direct Linear Solver$}
        {^No\. of Data Rows : \d+$}
        {^ Reference value :\s+\S+$}
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Warning: Dynamic gmin stepping failed$}
        {^Note: Starting true gmin stepping$}
        {^Note: True gmin stepping completed$}
        {^Note: \w+: dc value used for op instead of transient time=0 value\.$}
        {^Operating point simulation skipped by 'uic',$}
        {^  now using transient initial conditions\.$}
        {^Checking parameters for BSIM 4\.5 model \S+$}
        {^Warning: (Pdibl2|Eta0) = \S+ is negative\.$}
    }
}

# names

proc matrix::temp_label {temp} {
    expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}
}

proc matrix::vdd_label {vdd} {
    string map {. v} $vdd
}

proc matrix::condition {process temp vdd} {
    return $process-[temp_label $temp]-[vdd_label $vdd]
}

proc matrix::cases {processes temps supplies} {
    variable events
    set cases {}
    foreach process $processes {
        foreach temp $temps {
            foreach vdd $supplies {
                foreach {event heading parameters} $events {
                    lappend cases [list [condition $process $temp $vdd]-$event $process $temp $vdd $event $parameters]
                }
            }
        }
    }
    return $cases
}

# deck

# the same deck as benches/run.sh writes, so that its logs read alike
proc matrix::deck {models netlist process vdd temp parameters} {
    variable bench
    variable trim
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set text [list "* [file tail $bench] on [file tail $netlist] at $process, $vdd V, $temp C" \
        ".lib $models $process" ".include $netlist" ".include $trim" ".param vdd=$vdd"]
    foreach parameter $parameters {
        lappend text ".param $parameter"
    }
    lappend text ".temp $temp" {*}[lrange $lines 1 end]
    join $text \n
}

# reader

proc matrix::close_to {text value} {
    expr {[string is double -strict $text] && abs($text - $value) <= 1e-9 * max(1.0, abs($value))}
}

# Reads one run.log of review/event.sp into a dict of its figures. Every line must be known, the
# deck title and the analysis temperature must be those of the case, every figure must come once as
# a finite number, and the run must reach 4000 us after the event.
proc matrix::read_log {path process vdd temp} {
    variable notes
    variable figures
    variable run_us
    set lines [parse::lines $path log]

    set found [dict create]
    set title 0
    set done 0
    set number 0
    foreach line $lines {
        incr number
        set line [parse::progress $path $number $line]
        if {$done && $line ne ""} {
            parse::fail $path $number "\"$line\" after the end of the run"
        }
        if {[parse::known $line $notes]} {
            continue
        }

        if {[regexp {^Circuit: \* event\.sp on \S+ at (\w+), (\S+) v, (\S+) c$} $line -> run_process run_vdd run_temp]} {
            if {$title} {
                parse::fail $path $number "a second deck title"
            }
            if {$run_process ne $process || ![close_to $run_vdd $vdd] || ![close_to $run_temp $temp]} {
                parse::fail $path $number "a run at $run_process, $run_vdd V, $run_temp C, not at $process, $vdd V, $temp C"
            }
            set title 1
        } elseif {[regexp {^Doing analysis at TEMP = (\S+) and TNOM = \S+$} $line -> analysis_temp]} {
            if {![close_to $analysis_temp $temp]} {
                parse::fail $path $number "simulated at $analysis_temp C, not $temp C"
            }
        } elseif {$line eq "Note: Simulation executed from .control section "} {
            set done 1
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {$name ni $figures} {
                parse::fail $path $number "unknown figure $name"
            }
            if {[dict exists $found $name]} {
                parse::fail $path $number "figure $name comes twice"
            }
            dict set found $name [parse::number $path $number $value]
        } elseif {[regexp -nocase {error|fatal|abort|interrupted|too small|condition met} $line]} {
            parse::fail $path $number "ngspice: [string trim $line]"
        } else {
            parse::fail $path $number "unrecognised line \"$line\""
        }
    }

    if {!$title} {
        error "$path: no deck title"
    }
    if {!$done} {
        error "$path: the log ends before the end of the run"
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "$path: no figure $name"
        }
    }
    set after [dict get $found after_us]
    if {$after < $run_us - 1e-3} {
        error "$path: the run ends $after us after the event, short of $run_us us"
    }
    set t99 [dict get $found t99_us]
    if {$t99 < 0 || $t99 > $after} {
        error "$path: t99_us $t99 is outside the run, 0 to $after us"
    }
    if {[dict get $found end_error_pct] < 0} {
        error "$path: end_error_pct [dict get $found end_error_pct] is negative"
    }
    return $found
}

proc matrix::passes {t99} {
    variable limit_us
    expr {$t99 <= $limit_us}
}

# one case's result from its run, or the reason the run could not be read
proc matrix::result {case folder finished} {
    lassign $case name process temp vdd event
    set result [dict create name $name process $process temp $temp vdd $vdd event $event]
    set log [file join $folder run.log]
    if {!$finished} {
        set first ""
        if {[file readable $log]} {
            set first [lsearch -inline -regexp [parse::lines $log log] {(?i)error|fatal|abort}]
        }
        dict set result error "ngspice exited with an error ([string trim $first]), see $log"
        return $result
    }
    if {[catch {read_log $log $process $vdd $temp} figures]} {
        dict set result error $figures
        return $result
    }
    dict set result t99 [dict get $figures t99_us]
    dict set result end [dict get $figures end_error_pct]
    dict set result pass [passes [dict get $figures t99_us]]
    return $result
}

# outputs

proc matrix::summary {results} {
    variable limit_us
    set passed 0
    set misses {}
    set failed {}
    set slowest ""
    foreach result $results {
        if {[dict exists $result error]} {
            lappend failed [dict get $result event]
        } elseif {[dict get $result pass]} {
            incr passed
            if {$slowest eq "" || [dict get $result t99] > [dict get $slowest t99]} {
                set slowest $result
            }
        } else {
            lappend misses "[dict get $result event] [format %.0f [dict get $result t99]] us"
        }
    }
    set text "$passed of [llength $results] within $limit_us us"
    if {$slowest ne ""} {
        append text ", slowest passing [dict get $slowest event] [format %.0f [dict get $slowest t99]] us"
    }
    if {[llength $misses] > 0} {
        append text ", missed [join $misses {, }]"
    }
    if {[llength $failed] > 0} {
        append text ", runs failed [join $failed {, }]"
    }
    return $text
}

proc matrix::write_csv {path results} {
    set channel [open $path.part w]
    puts $channel process,temp,vdd,event,t99_us,end_error_pct,pass,error
    foreach result $results {
        set row [lmap key {process temp vdd event} {dict get $result $key}]
        if {[dict exists $result error]} {
            lappend row {} {} 0 [string map {, ; \" ' \n { }} [dict get $result error]]
        } else {
            lappend row [dict get $result t99] [dict get $result end] [dict get $result pass] {}
        }
        puts $channel [join $row ,]
    }
    close $channel
    file rename -force $path.part $path
}

proc matrix::cell {result} {
    if {[dict exists $result error]} {
        return "run failed"
    }
    set text [format %.0f [dict get $result t99]]
    expr {[dict get $result pass] ? $text : "**$text**"}
}

proc matrix::write_rst {path results netlist description} {
    variable events
    variable limit_us
    variable run_us
    set header {Process {Temp (C)} {VDD (V)}}
    foreach {event heading parameters} $events {
        lappend header $heading
    }
    set rows {}
    set row {}
    foreach result $results {
        if {[llength $row] == 0} {
            set row [lmap key {process temp vdd} {dict get $result $key}]
        }
        lappend row [cell $result]
        if {[llength $row] == [llength $header]} {
            lappend rows $row
            set row {}
        }
    }
    set widths [lmap heading $header {string length $heading}]
    foreach row $rows {
        set widths [lmap width $widths text $row {expr {max($width, [string length $text])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    set format [join [lmap width $widths {string cat %- $width s}]]

    set channel [open $path.part w]
    puts $channel ".. Generated by review/startup_matrix.tcl on $netlist: $description"
    puts $channel ""
    puts $channel "Time to 1 % of the operating point in microseconds, counted from the moment VDD is back at its"
    puts $channel "final level. Gaps and the dip leave and return in 1 us. Bold figures miss the $limit_us us limit,"
    puts $channel "and $run_us means the run ended outside 1 %."
    puts $channel ""
    puts $channel $rule
    puts $channel [string trimright [format $format {*}$header]]
    puts $channel $rule
    foreach row $rows {
        puts $channel [string trimright [format $format {*}$row]]
    }
    puts $channel $rule
    close $channel
    file rename -force $path.part $path
}

# command line

proc matrix::usage {} {
    error "usage: tclsh review/startup_matrix.tcl \[NETLIST\] \[--jobs N\] \[--out FOLDER\] \[--process LIST\] \[--temp LIST\] \[--vdd LIST\]"
}

proc matrix::options {arguments} {
    variable processes
    variable temps
    variable supplies
    variable trim
    set options [dict create netlist build/extracted/olive_ref.spice jobs "" out build/startup \
        process $processes temp $temps vdd $supplies]
    set netlist_given 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        if {$argument in {--jobs --out --process --temp --vdd}} {
            if {[llength $arguments] == 0} {
                usage
            }
            set arguments [lassign $arguments value]
            dict set options [string range $argument 2 end] $value
        } elseif {[string match -* $argument] || $netlist_given} {
            usage
        } else {
            dict set options netlist $argument
            set netlist_given 1
        }
    }
    foreach {key known} [list process $processes temp $temps vdd $supplies] {
        set values [dict get $options $key]
        if {[llength $values] == 0} {
            error "--$key needs at least one of $known"
        }
        foreach value $values {
            if {$value ni $known} {
                error "--$key: \"$value\" is not one of $known"
            }
        }
    }
    if {[dict get $options jobs] eq ""} {
        if {[auto_execok nproc] eq ""} {
            error "nproc is not installed, so --jobs N is needed"
        }
        dict set options jobs [exec nproc]
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "--jobs needs a positive count, not \"[dict get $options jobs]\""
    }
    if {![file readable [dict get $options netlist]] || [file size [dict get $options netlist]] == 0} {
        error "no netlist [dict get $options netlist]"
    }
    if {![file readable $trim] || [file size $trim] == 0} {
        error "no trim code $trim"
    }
    return $options
}

proc matrix::main {arguments} {
    variable root
    variable state
    set options [options $arguments]
    set netlist [dict get $options netlist]
    set out [file normalize [dict get $options out]]
    set jobs [dict get $options jobs]
    set models [extract::models]
    set commit [exec git -C $root rev-parse --short HEAD]
    set words [lmap argument $arguments {expr {[regexp {^[\w./=+-]+$} $argument] ? $argument : "\"$argument\""}}]
    set description "tclsh review/startup_matrix.tcl [join $words], commit $commit"

    foreach name {matrix.csv matrix.rst} {
        file delete [file join $out $name]
    }
    file delete -force [file join $out runs]

    set cases [cases [dict get $options process] [dict get $options temp] [dict get $options vdd]]
    set runs {}
    array unset state
    foreach case $cases {
        lassign $case name process temp vdd event parameters
        set folder [file join $out runs [condition $process $temp $vdd] $event]
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts $channel [deck $models [file normalize $netlist] $process $vdd $temp $parameters]
        close $channel
        lappend runs [list $name $folder]
        set state(case,$name) $case
        set state(folder,$name) $folder
        lappend state(members,[condition $process $temp $vdd]) $name
    }

    set started [clock milliseconds]
    if {[catch {run::ngspice $runs $jobs ::matrix::finished} message]} {
        if {![string match "ngspice failed: *" $message]} {
            error $message
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # runs whose ngspice exited with an error never reach finished
    set results {}
    foreach case $cases {
        set name [lindex $case 0]
        if {![info exists state(result,$name)]} {
            set state(result,$name) [result $case $state(folder,$name) 0]
        }
        lappend results $state(result,$name)
    }
    foreach key [lsort [array names state members,*]] {
        set condition [string range $key 8 end]
        if {![info exists state(printed,$condition)]} {
            report $condition
        }
    }

    file mkdir $out
    write_csv [file join $out matrix.csv] $results
    write_rst [file join $out matrix.rst] $results $netlist $description

    set passed 0
    set missed {}
    set failed {}
    foreach result $results {
        if {[dict exists $result error]} {
            lappend failed "failed [dict get $result name]: [dict get $result error]"
        } elseif {[dict get $result pass]} {
            incr passed
        } else {
            lappend missed [format "missed %s: t99 %.1f us, ends %.3g %% from the operating point" \
                [dict get $result name] [dict get $result t99] [dict get $result end]]
        }
    }
    puts [format "%d cases on %s in %.1f s with %d jobs: %d passed, %d missed, %d runs failed" [llength $results] \
        $netlist $seconds $jobs $passed [llength $missed] [llength $failed]]
    foreach line [concat $missed $failed] {
        puts $line
    }
    puts "wrote [file join $out matrix.csv] and [file join $out matrix.rst]"
    return [expr {[llength $failed] > 0}]
}

# progress of run::ngspice: reads each run as it ends and prints a condition once all its runs are read
proc matrix::finished {message} {
    variable state
    if {![regexp {^(\S+): ngspice done} $message -> name] || ![info exists state(case,$name)]} {
        puts $message
        return
    }
    set state(result,$name) [result $state(case,$name) $state(folder,$name) 1]
    lassign $state(case,$name) name process temp vdd
    set condition [condition $process $temp $vdd]
    foreach member $state(members,$condition) {
        if {![info exists state(result,$member)]} {
            return
        }
    }
    report $condition
}

proc matrix::report {condition} {
    variable state
    set first [lindex $state(members,$condition) 0]
    lassign $state(case,$first) name process temp vdd
    set results [lmap member $state(members,$condition) {set state(result,$member)}]
    puts "$process $temp C $vdd V: [summary $results]"
    flush stdout
    set state(printed,$condition) 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {matrix::main $argv} code]} {
        puts stderr "startup_matrix: $code"
        exit 1
    }
    exit $code
}
