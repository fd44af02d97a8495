# VREF and IREF temperature coefficients at the code that calibration picks at 27 C, per sample:
#   tclsh benches/calibrated_temp.tcl [NETLIST PROCESS VDD [SEED]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches calibrated.tcl]

namespace eval calibrated_temp {
    # the calibration's temperature, in C
    variable temperature 27
    # figures of benches/temp.sp that this bench passes on, each where the bench prints it; the first
    # is the row's
    variable figures {vref_tc_ppm_per_c iref_tc_ppm_per_c}
    # the VREF that the temperature run prints at 27 C after its sweep
    variable check vref_27c_v
    # VREF at the chosen code and 27 C in the two runs, in V. ngspice's default tolerances leave up to
    # 41 uV between two operating points of one sample (120 samples at tt, fs_cold and sf_hot), while
    # two samples at one code differ by about 10 mV (sigma of VREF 1.2 % to 2 %).
    variable tolerance 2e-4
}

# the figures that a temperature bench prints: the first always, the others where the bench names them
proc calibrated_temp::printed {bench} {
    variable figures
    set names [lmap name $figures {
        expr {[string first $name $bench] >= 0 ? $name : [continue]}
    }]
    if {[lindex $names 0] ne [lindex $figures 0]} {
        error "the temperature bench prints no [lindex $figures 0]"
    }
    return $names
}

# the temperature bench with VREF read once more at the deck's own temperature after its sweep
proc calibrated_temp::with_check {bench} {
    variable check
    set lines [split $bench \n]
    set end [lsearch -regexp $lines {^\s*\.endc\s*$}]
    if {$end < 0} {
        error "the temperature bench has no .endc to add the 27 C check before"
    }
    join [linsert $lines $end "op" "let $check = v(vref)" "echo \"$check = \$&$check\""] \n
}

# The reader of one temperature run: its figures, each once, and the 27 C check; any ngspice error fails
proc calibrated_temp::read {log names} {
    variable check
    calibrated::figures $log [concat $names [list $check]]
}

# every analysis of the calibration ran at 27 C, not at the header's temperature
proc calibrated_temp::calibrated_at {log} {
    variable temperature
    set temperatures [lsort -unique -real [lmap line [parse::lines $log "calibration output"] {
        expr {[regexp {^Doing analysis at TEMP = (\S+) and TNOM} $line -> value] ? $value : [continue]}
    }]]
    if {[llength $temperatures] != 1 || abs([lindex $temperatures 0] - $temperature) > 1e-6} {
        error "$log: the calibration ran at [join [lmap value $temperatures {format %g $value}] {, }] C, not $temperature C"
    }
}

# the two runs saw the same mismatch sample where VREF at the chosen code and 27 C agrees
proc calibrated_temp::same_sample {code calibration temperature} {
    variable tolerance
    if {abs($calibration - $temperature) > $tolerance} {
        error [format "VREF at code %d and 27 C is %.6f V in the temperature run against %.6f V in the calibration, so the two runs saw other mismatch samples" \
            $code $temperature $calibration]
    }
}

# the temperature bench at the code on the header's sample, run as temp.log in the folder
proc calibrated_temp::temperature_run {netlist header folder vdd target code} {
    global root
    variable temperature
    set bench [calibrated::text [file join $root benches temp.sp]]
    set names [printed $bench]
    set deck [calibrated::deck "temp at code $code" $header $netlist $vdd $target \
        [with_check [calibrated::at_code $bench $code]] [list ".temp $temperature"]]
    read [calibrated::simulate $folder temp $deck] $names
}

# calibration at 27 C, then the temperature run at its code; returns code and the figures
proc calibrated_temp::figures_at {netlist header folder vdd target} {
    variable temperature
    variable check
    set calibration [calibrated::calibration $netlist $header $folder $vdd $target [list ".temp $temperature"]]
    calibrated_at [file join $folder calibrate.log]
    set code [expr {int([dict get $calibration trim_code])}]
    set figures [temperature_run $netlist $header $folder $vdd $target $code]
    same_sample $code [dict get $calibration vref_v] [dict get $figures $check]
    return [concat [dict remove $figures $check] [list code $code]]
}

proc calibrated_temp::main {arguments} {
    global root
    if {[llength $arguments] == 0} {
        set netlist [calibrated::environment SIGNOFF_NETLIST]
        set header [calibrated::environment SIGNOFF_HEADER]
        set folder [calibrated::environment SIGNOFF_DIR]
        set vdd [calibrated::environment SIGNOFF_VDD]
        set target [calibrated::environment SIGNOFF_VREF_TARGET]
    } elseif {[llength $arguments] in {3 4}} {
        lassign $arguments netlist process vdd seed
        if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} {
            error "the seed is a positive integer, not \"$seed\""
        }
        set folder [file join $root build calibrated_temp \
            [file rootname [file tail $netlist]].$process.$vdd.[expr {$seed eq "" ? "nominal" : $seed}].[pid]]
        variable temperature
        set header [calibrated::standalone_header $folder $process $vdd $temperature $seed]
        set target [calibrated::standalone_target [file join $root signoff olive_ref.limits.toml]]
        set netlist [file normalize $netlist]
    } else {
        error "usage: tclsh benches/calibrated_temp.tcl \[NETLIST PROCESS VDD \[SEED\]\]"
    }
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    foreach {name value} [figures_at $netlist $header $folder $vdd $target] {
        if {$name eq "code"} {
            puts "code = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {calibrated_temp::main $argv} message]} {
        puts stderr "calibrated_temp: $message"
        exit 1
    }
}
