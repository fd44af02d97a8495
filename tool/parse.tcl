# Strict reader of the extraction's ngspice output

namespace eval parse {
    # ngspice's own lines in a run of ours or of signoff sim: its start, the solver and the
    # convergence aids of an operating point, none of which carries a result
    variable run_notes {
        {^$}
        {^Note: Compatibility modes selected: hs a$}
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Warning: Dynamic gmin stepping failed$}
        {^Note: Starting true gmin stepping$}
        {^Note: True gmin stepping completed$}
        {^Warning: True gmin stepping failed$}
        {^Note: Starting source stepping$}
        {^Note: Source stepping completed$}
        {^No\. of Data Rows : \d+$}
    }
}

# the lines of an ngspice output file without its final newline; what names the file in the error
proc parse::lines {path what} {
    if {![file readable $path]} {
        error "$path: no ngspice $what"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

proc parse::fail {path number message} {
    error "$path:$number: $message"
}

# Tcl reads nan and inf as doubles; both hold an n, which no finite number does
# A progress line of ngspice ends in a carriage return and may share the line with the next
# one; returns what follows the progress pieces
proc parse::progress {path number line} {
    set pieces [split $line \r]
    foreach piece [lrange $pieces 0 end-1] {
        if {![regexp {^ Reference value :\s+\S+$} $piece]} {
            fail $path $number "unrecognised line \"$line\""
        }
    }
    return [lindex $pieces end]
}

proc parse::number {path number text} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        fail $path $number "\"$text\" is not a number"
    }
    return $text
}

# Reads the combined stdout and stderr of one run against the deck's manifest ({temp key points} in
# order) and returns {temp {key {x y}}}. Every line must be known; ngspice's own lines are checked
# against the section they fall in, so that a temperature that was not applied fails too.
proc parse::output {path corner manifest} {
    set lines [lines $path output]

    set data {}
    set state start
    set temp ""
    set analysis_temp ""
    set rows ""
    set next 0
    set number 0
    foreach line $lines {
        incr number
        set line [parse::progress $path $number $line]

        if {$state eq "points"} {
            if {[regexp {^olive point (\S+) (\S+)$} $line -> x y]} {
                set x [number $path $number $x]
                set y [number $path $number $y]
                if {$y <= 0} {
                    fail $path $number "current $y is not positive"
                }
                lappend xs $x
                lappend ys $y
                continue
            }
            if {$line ne "olive end"} {
                fail $path $number "unrecognised line \"$line\" in sweep $key"
            }
            if {[llength $xs] != $count} {
                fail $path $number "sweep $key has [llength $xs] points, not $count"
            }
            dict set data $temp $key [list $xs $ys]
            set state temp
            set rows ""
            continue
        }

        switch -regexp -matchvar match -- $line {
            {^$} -
            {^Note: No compatibility mode selected!$} -
            {^Using SPARSE 1\.3 as Direct Linear Solver$} -
            {^ Reference value :\s+\S+$} -
            {^Note: Simulation executed from \.control section $} {}
            {^Circuit: \* acm extraction at corner (\S+), written by tclsh tool/olive\.tcl$} {
                if {[lindex $match 1] ne $corner} {
                    fail $path $number "a deck of corner [lindex $match 1], not $corner"
                }
            }
            {^Doing analysis at TEMP = (\S+) and TNOM = \S+$} {
                set analysis_temp [number $path $number [lindex $match 1]]
            }
            {^No\. of Data Rows : (\d+)$} {
                set rows [lindex $match 1]
            }
            {^olive corner (\S+)$} {
                if {$state ne "start" || [lindex $match 1] ne $corner} {
                    fail $path $number "unexpected section \"$line\""
                }
                set state corner
            }
            {^olive temp (\S+)$} {
                set expected [lindex $manifest $next 0]
                if {$state eq "start"} {
                    fail $path $number "no section for corner $corner"
                }
                if {$next >= [llength $manifest] || ($state ne "corner" && $expected eq $temp)} {
                    fail $path $number "unexpected section \"$line\""
                }
                if {[lindex $match 1] ne $expected} {
                    fail $path $number "corner $corner has no section for $expected C (found \"$line\")"
                }
                set temp $expected
                set state temp
            }
            {^olive sweep (.+) (\d+)$} {
                lassign $match -> key count
                if {$state ne "temp"} {
                    fail $path $number "sweep $key outside a temperature section"
                }
                lassign [lindex $manifest $next] expected_temp expected_key expected_count
                if {$next >= [llength $manifest] || $expected_temp ne $temp || $key ne $expected_key
                        || $count != $expected_count} {
                    fail $path $number "unexpected sweep \"$key\" of $count points at $temp C"
                }
                if {$analysis_temp eq "" || abs($analysis_temp - $temp) > 1e-6} {
                    fail $path $number "sweep $key was simulated at $analysis_temp C, not $temp C"
                }
                if {$rows ne $count} {
                    fail $path $number "sweep $key: ngspice reported \"$rows\" rows, not $count"
                }
                incr next
                set xs {}
                set ys {}
                set state points
                set analysis_temp ""
            }
            {^olive done$} {
                if {$next != [llength $manifest]} {
                    lassign [lindex $manifest $next] missing_temp missing_key
                    if {$missing_temp ne $temp} {
                        fail $path $number "corner $corner has no section for $missing_temp C"
                    }
                    fail $path $number "corner $corner has no sweep $missing_key at $missing_temp C"
                }
                set state done
            }
            default {
                fail $path $number "unrecognised line \"$line\""
            }
        }
    }

    if {$state eq "start"} {
        error "$path: no section for corner $corner"
    }
    if {$state ne "done"} {
        if {$next < [llength $manifest]} {
            lassign [lindex $manifest $next] missing_temp missing_key
            error "$path: the output ends before sweep $missing_key at $missing_temp C"
        }
        error "$path: the output ends before the end of corner $corner"
    }
    return $data
}

# whether a line matches one of the patterns of lines that a reader may pass over
proc parse::known {line patterns} {
    foreach pattern $patterns {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# The lines of a run that start with "olive ", without the word, each as {number text}. An
# ngspice error line fails, and so does a run without its closing "olive done".
proc parse::olive_lines {path what} {
    set found {}
    set done 0
    set number 0
    foreach line [lines $path $what] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            fail $path $number "ngspice: $line"
        }
        if {$line eq "olive done"} {
            set done 1
        } elseif {[regexp {^olive (.*)$} $line -> text]} {
            lappend found [list $number $text]
        }
    }
    if {!$done} {
        error "$path: the run did not finish"
    }
    return $found
}
