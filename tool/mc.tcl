# Mismatch samples through signoff sim, their statistics, and the slow time constant of a start-up

namespace eval mc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/olive_ref.toml

    # The op bench prints the supply current once at the nominal trim code and once at each of the
    # 16 codes, and the greatest counts, as in the specification's row. The nominal code is a setting,
    # which every sample must print alike and which has no statistics.
    variable greatest {supply_current_na}
    variable settings {trim_code_nominal}

    # ngspice's own lines in a run of signoff sim, none of which carries a result
    variable notes [concat $::parse::run_notes {
        {^Note: \w+: dc value used for op instead of transient time=0 value\.$}
        {^Operating point simulation skipped by 'uic',$}
        {^  now using transient initial conditions\.$}
    }]
}

proc mc::fail {path number message} {
    error "$path:$number: $message"
}

# statistics

proc mc::numbers {values} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "\"$value\" is not a number"
        }
    }
    return $values
}

proc mc::mean {values} {
    if {[llength [numbers $values]] == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# sample standard deviation, with N - 1
proc mc::sigma {values} {
    if {[llength [numbers $values]] < 2} {
        error "sigma needs two values or more, not [llength $values]"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc mc::relative {values} {
    set sigma [sigma $values]
    set mean [mean $values]
    if {$mean == 0} {
        error "sigma/mean of values whose mean is zero"
    }
    expr {$sigma / $mean}
}

proc mc::log_sigma {values} {
    foreach value [numbers $values] {
        if {$value <= 0} {
            error "ln of $value, which is not positive"
        }
    }
    sigma [lmap value $values {expr {log($value)}}]
}

# figures in amperes, named like iref_na or supply_current_ua
proc mc::current {figure} {
    regexp {_[fpnum]?a$} $figure
}

proc mc::statistics {figure values} {
    if {[catch {
        set result [dict create mean [mean $values] sigma [sigma $values] sigma/mean [relative $values]]
        if {[current $figure]} {
            dict set result sigma_ln [log_sigma $values]
        }
    } message]} {
        error "$figure: $message"
    }
    return $result
}

# reader

# Reads one sample's run.log into a dict of figure -> value. Every line must be known, and the deck
# title and the analysis temperature must be those of the corner ({process P vdd V temp T}).
proc mc::log {path corner} {
    variable notes
    variable greatest
    set lines [parse::lines $path log]

    set figures [dict create]
    set title 0
    set done 0
    set number 0
    foreach line $lines {
        incr number
        set line [parse::progress $path $number $line]
        if {$done && $line ne ""} {
            fail $path $number "\"$line\" after the end of the run"
        }
        if {[parse::known $line $notes]} {
            continue
        }

        if {[regexp {^Circuit: \* run at (\w+), (\S+) v, (\S+) c(, res \w+, cap \w+)?$} $line -> process vdd temp]} {
            if {$title} {
                fail $path $number "a second deck title"
            }
            if {$process ne [dict get $corner process] || ![close_to $vdd [dict get $corner vdd]]
                    || ![close_to $temp [dict get $corner temp]]} {
                fail $path $number "a run at $process, $vdd V, $temp C, not at [dict get $corner process],\
                    [dict get $corner vdd] V, [dict get $corner temp] C"
            }
            set title 1
        } elseif {[regexp {^Doing analysis at TEMP = (\S+) and TNOM = \S+$} $line -> temp]} {
            if {![close_to $temp [dict get $corner temp]]} {
                fail $path $number "simulated at $temp C, not [dict get $corner temp] C"
            }
        } elseif {$line eq "Note: Simulation executed from .control section "} {
            set done 1
        } elseif {[regexp {^([A-Za-z_]\w*)\s*=\s*(\S+)$} $line -> name value]} {
            if {[dict exists $figures $name] && $name ni $greatest} {
                fail $path $number "figure $name comes twice"
            }
            if {[catch {numbers [list $value]}]} {
                fail $path $number "figure $name: \"$value\" is not a number"
            }
            if {![dict exists $figures $name] || $value > [dict get $figures $name]} {
                dict set figures $name $value
            }
        } else {
            fail $path $number "unrecognised line \"$line\""
        }
    }

    if {!$title} {
        error "$path: no deck title"
    }
    if {!$done} {
        error "$path: the log ends before the end of the run"
    }
    if {[dict size $figures] == 0} {
        error "$path: no figures"
    }
    return $figures
}

# Reads the command.log of a command bench's sample: every line is a figure, "name = number"
proc mc::command_log {path corner} {
    if {![file readable $path]} {
        error "$path: no command log"
    }
    set figures [dict create]
    set number 0
    foreach line [parse::lines $path command] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(\S+)$} $line -> name value]} {
            fail $path $number "unrecognised line \"$line\""
        }
        if {[dict exists $figures $name]} {
            fail $path $number "figure $name comes twice"
        }
        if {[catch {numbers [list $value]}]} {
            fail $path $number "figure $name: \"$value\" is not a number"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path: no figures"
    }
    return $figures
}

proc mc::close_to {text value} {
    expr {[string is double -strict $text] && abs($text - $value) <= 1e-9 * max(1.0, abs($value))}
}

# Reads samples first to first + count - 1 of a corner from OUT/spec/BENCH/PREFIX_sample_K/run.log,
# and returns {K {figure value}}. PREFIX is the corner unless a run sets more (ss_cold_vdd_1.2).
# The folders must be exactly those, every sample must print the same figures, and the same value
# of each setting. reader is log for a deck's run.log, or command_log for a command bench.
proc mc::samples {out bench corner entry count {prefix ""} {first 1} {reader log}} {
    variable settings
    if {$prefix eq ""} {
        set prefix $corner
    }
    set folder [file join $out spec $bench]
    if {![file isdirectory $folder]} {
        error "$folder: no runs of $bench"
    }
    set found [lsort -dictionary [glob -nocomplain -tails -directory $folder ${prefix}_sample_*]]
    set last [expr {$first + $count - 1}]
    for {set k $first} {$k <= $last} {incr k} {
        if {![file isdirectory [file join $folder ${prefix}_sample_$k]]} {
            error "$folder: no folder ${prefix}_sample_$k"
        }
    }
    if {[llength $found] != $count} {
        error "$folder holds [llength $found] samples of $prefix ([join $found {, }]), not $count"
    }

    set log [expr {$reader eq "command_log" ? "command.log" : "run.log"}]
    set samples [dict create]
    set names {}
    for {set k $first} {$k <= $last} {incr k} {
        set figures [$reader [file join $folder ${prefix}_sample_$k $log] $entry]
        dict set samples $k $figures
        foreach name [dict keys $figures] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    dict for {k figures} $samples {
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "[file join $folder ${prefix}_sample_$k $log]: no figure $name"
            }
            if {$name in $settings && [dict get $figures $name] != [dict get $samples $first $name]} {
                error "[file join $folder ${prefix}_sample_$k $log]: $name is [dict get $figures $name],\
                    not [dict get $samples $first $name] as in sample $first"
            }
        }
    }
    return $samples
}

# statistics of every figure of the samples but the settings
proc mc::figures {samples} {
    variable settings
    set figures [dict create]
    foreach figure [dict keys [dict get $samples [lindex [dict keys $samples] 0]]] {
        if {$figure in $settings} {
            continue
        }
        dict set figures $figure [statistics $figure [lmap k [dict keys $samples] {dict get $samples $k $figure}]]
    }
    return $figures
}

# olive mc

proc mc::write {path result} {
    set channel [open $path.part w]
    puts $channel "# Generated by tclsh tool/olive.tcl mc: mismatch samples of one bench, corner and netlist"
    puts $channel "set mc {"
    foreach key {bench corner netlist samples seconds} {
        puts $channel "    [list $key [dict get $result $key]]"
    }
    puts $channel "    sample {"
    dict for {k figures} [dict get $result sample] {
        puts $channel "        [list $k $figures]"
    }
    puts $channel "    }"
    puts $channel "    figure {"
    dict for {figure statistics} [dict get $result figure] {
        puts $channel "        [list $figure [dict map {key value} $statistics {format %.6g $value}]]"
    }
    puts $channel "    }"
    puts $channel "}"
    close $channel
    file rename -force $path.part $path
}

# Runs signoff sim for count samples into BUILD/mc/BENCH-CORNER-NETLIST and writes the statistics
# next to it as BENCH-CORNER-NETLIST.tcl. Returns the result dict.
# an exit of signoff sim that only reports missed rows: code 1, at least one "row ..., missed"
# line (with "on the schematic" or not) and the closing "Not a sign-off." line
proc mc::missed_rows {code output} {
    expr {$code == 1 && [regexp -line {^row \S+, missed[ :]} $output] && [regexp -line {^Not a sign-off\.} $output]}
}

# Runs a signoff sim command line from the project's root, keeps its output in OUT/signoff.txt and
# returns {output seconds}. kind is the start of the closing line that names the netlists.
proc mc::simulate {command out kind netlist} {
    variable root
    set started [clock milliseconds]
    set code [catch {exec sh -c {cd "$1" && shift && exec env OMP_NUM_THREADS=1 "$@" 2>&1} sh $root {*}$command} output options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    regsub {\nchild process exited abnormally$} $output {} output
    file mkdir $out
    set channel [open [file join $out signoff.txt] w]
    puts $channel $output
    close $channel
    # signoff sim also exits 1 when a row misses, which is a result and not a failed run; every
    # other exit, and an exit 1 without a missed row and the closing line, fails
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS" && [mc::missed_rows [lindex $status 2] $output]} {
            set code 0
        }
    }
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            error "signoff sim exited with code [lindex $status 2], see [file join $out signoff.txt]"
        }
        error "signoff sim did not run: $output"
    }
    # with no layout signoff falls back to the schematic, which an extracted run must not
    if {![regexp -line "^Not a sign-off\\. $kind" $output]} {
        error "signoff sim did not run on the $netlist netlist, see [file join $out signoff.txt]"
    }
    return [list $output $seconds]
}

proc mc::run {limits build jobs bench corner count netlist} {
    variable root
    variable config
    foreach {name value} [list bench $bench corner $corner] {
        if {![regexp {^\w+$} $value]} {
            error "mc needs --$name NAME, not \"$value\""
        }
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "mc needs --samples N of two or more, not \"$count\""
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a positive count, not \"$jobs\""
    }
    if {![dict exists $limits corners $corner]} {
        error "corner $corner is not one of [join [dict keys [dict get $limits corners]] {, }]"
    }
    set entry [dict get $limits corners $corner]
    set flags {}
    switch -- $netlist {
        schematic {
            set flags --schematic
            set kind {Schematic of }
        }
        extracted {
            set extracted [file join $build extracted olive_ref.spice]
            if {![file exists $extracted]} {
                error "no extracted netlist $extracted: run make [file join build extracted olive_ref.spice] first"
            }
            set kind {Extracted netlists}
        }
        default {
            error "--netlist is schematic or extracted, not \"$netlist\""
        }
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not installed"
    }

    set name $bench-$corner-$netlist
    set out [file normalize [file join $build mc $name]]
    set path $out.tcl
    file delete $path
    file mkdir [file dirname $out]

    set command [list signoff sim $config $bench --corner $corner --samples $count {*}$flags -j $jobs --out $out]
    lassign [simulate $command $out $kind $netlist] output seconds

    set samples [samples $out $bench $corner $entry $count]
    set figures [figures $samples]
    set result [dict create bench $bench corner $corner netlist $netlist samples $count \
        seconds [format %.1f $seconds] sample $samples figure $figures]
    write $path $result
    puts [format "mc: %d samples of %s at %s on the %s in %.1f s, %s" $count $bench $corner $netlist $seconds $path]
    dict for {figure statistics} $figures {
        set line [format "  %-20s mean %-12.6g sigma %-12.6g sigma/mean %.4f" $figure \
            [dict get $statistics mean] [dict get $statistics sigma] [dict get $statistics sigma/mean]]
        if {[dict exists $statistics sigma_ln]} {
            append line [format ", sigma of ln %.4f" [dict get $statistics sigma_ln]]
        }
        puts $line
    }
    return $result
}

# start-up

# The time at which the error last falls below limit: the crossing after the last sample at or above it
proc mc::settled {times errors limit} {
    set last -1
    set k 0
    foreach value $errors {
        if {$value >= $limit} {
            set last $k
        }
        incr k
    }
    if {$last < 0} {
        error "no crossing of [format %g [expr {100 * $limit}]] %: the waveform starts inside it"
    }
    if {$last == [llength $errors] - 1} {
        error "the waveform never settles within [format %g [expr {100 * $limit}]] %"
    }
    lassign [lrange $times $last $last+1] t0 t1
    lassign [lrange $errors $last $last+1] e0 e1
    expr {$t0 + ($t1 - $t0) * ($e0 - $limit) / ($e0 - $e1)}
}

# Time constant of the last decade of the approach of values to final: the time from the last
# fall below 10 % to the last fall below 1 %, divided by ln 10
proc mc::decay {times values final} {
    if {[catch {numbers $times; numbers $values; numbers [list $final]} message]} {
        error "decay: $message"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "decay needs as many times as values, two or more, not [llength $times] and [llength $values]"
    }
    if {$final == 0} {
        error "decay needs a final value other than zero"
    }
    # repeated times are allowed, since ngspice can write one at a breakpoint
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "time $time comes after $previous"
        }
        set previous $time
    }

    set errors [lmap value $values {expr {abs($value - $final) / abs($final)}}]
    set t10 [settled $times $errors 0.1]
    set t1 [settled $times $errors 0.01]
    if {$t1 <= $t10} {
        error "the 1 % crossing at $t1 does not follow the 10 % crossing at $t10"
    }
    expr {($t1 - $t10) / log(10)}
}
