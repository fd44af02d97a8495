# Reader of the supply rejection runs at tt (build/review/psrr-tt.out) and their agreement

namespace eval psrr {}

# "PROCESS TEMP: NAME = VALUE" lines of benches/run.sh into a dict; any other line fails
proc psrr::read {path} {
    if {![file readable $path]} {
        error "no $path: run make $path"
    }
    set channel [open $path]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\w+ -?[0-9.]+: (\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path:$number: unrecognised line \"$line\""
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path:$number: $name \"$value\" is not a number"
        }
        if {[dict exists $figures $name]} {
            error "$path:$number: $name comes twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc psrr::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    dict get $figures $name
}

# "within" when two figures in dB differ by at most tolerance dB, else the difference
proc psrr::agree {figures first second tolerance} {
    set difference [expr {[figure $figures $first] - [figure $figures $second]}]
    if {abs($difference) <= $tolerance} {
        return within
    }
    format "%s %.3f dB against %s %.3f dB" $first [figure $figures $first] $second [figure $figures $second]
}

# The DC rejection that a line sensitivity in %/V implies at a VREF in volts
proc psrr::from_line {sensitivity vref} {
    if {$sensitivity <= 0 || $vref <= 0} {
        error "a line sensitivity of $sensitivity %/V at $vref V gives no rejection"
    }
    expr {-20 * log10($sensitivity / 100.0 * $vref)}
}
