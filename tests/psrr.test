# The supply rejection at tt three ways (build/review/psrr-tt.out, written by make review): the AC
# bench against a transient with 10 mV of 100 Hz ripple, and its low end against the DC slope

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root review psrr.tcl]

set psrr_scratch [file join $root build tests psrr]
file delete -force $psrr_scratch
file mkdir $psrr_scratch

proc psrr_write {name text} {
    set path [file join $::psrr_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set psrr_run [file join $root build review psrr-tt.out]

test psrr-ac-transient {the AC bench and the transient give the rejection at 100 Hz within 1 dB} -body {
    psrr::agree [psrr::read $psrr_run] psrr_100hz_db tran_psrr_100hz_db 1.0
} -result within

test psrr-dc-slope {the AC bench at 1 Hz and the DC slope around 1.2 V agree within 0.5 dB} -body {
    psrr::agree [psrr::read $psrr_run] psrr_1hz_db vref_dc_rejection_local_db 0.5
} -result within

test psrr-from-line-hand {0.357 %/V at 0.5354 V is 1.912 mV/V, or 54.37 dB} -body {
    format %.2f [psrr::from_line 0.357097 0.535373]
} -result 54.37

test psrr-from-line-zero {a line sensitivity of zero gives no rejection} -body {
    psrr::from_line 0 0.535
} -returnCodes error -result {a line sensitivity of 0 %/V at 0.535 V gives no rejection}

test psrr-agree-at-limit {a difference of exactly 1 dB is within} -body {
    psrr::agree {a 48.5 b 47.5} a b 1.0
} -result within

test psrr-agree-past-ac-high {1.01 dB apart fails, the first figure the greater} -body {
    psrr::agree {a 48.51 b 47.5} a b 1.0
} -result {a 48.510 dB against b 47.500 dB}

test psrr-agree-past-ac-low {1.01 dB apart fails, the second figure the greater} -body {
    psrr::agree {a 47.5 b 48.51} a b 1.0
} -result {a 47.500 dB against b 48.510 dB}

test psrr-agree-missing {a figure that the run did not print fails} -body {
    psrr::agree {a 48.5} a b 1.0
} -returnCodes error -result {no figure b}

test psrr-read-garbled {a garbled value fails with its line} -body {
    psrr::read [psrr_write garbled.out "tt 27: psrr_100hz_db = 48.6\ntt 27: tran_psrr_100hz_db = 4x.6\n"]
} -returnCodes error -match glob -result {*garbled.out:2: tran_psrr_100hz_db "4x.6" is not a number}

test psrr-read-unknown {a line that is not a figure fails} -body {
    psrr::read [psrr_write unknown.out "tt 27: psrr_100hz_db = 48.6\nbenches/run.sh: ngspice failed\n"]
} -returnCodes error -match glob -result {*unknown.out:2: unrecognised line "benches/run.sh: ngspice failed"}

test psrr-read-twice {a figure printed twice fails} -body {
    psrr::read [psrr_write twice.out "tt 27: psrr_100hz_db = 48.6\ntt 27: psrr_100hz_db = 48.7\n"]
} -returnCodes error -match glob -result {*twice.out:2: psrr_100hz_db comes twice}

test psrr-read-missing {a missing run fails} -body {
    psrr::read [file join $psrr_scratch none.out]
} -returnCodes error -match glob -result {no *none.out: run make *none.out}
