# The calibration: its search on a stand-in trim law, the reader of its output, and the chosen
# code of the block against all 16 codes on seeded samples (build/calibrate/best_code.csv)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {parse run extract limits calibrate} {
    source [file join $root tool $module.tcl]
}

set calibration_cases [file join $root tests cases calibration]
set calibration_scratch [file join $root build tests calibration]
file delete -force $calibration_scratch
file mkdir $calibration_scratch

# one calibration of the stand-in law at tt, 1.2 V, against 0.535 V; returns the reader's dict
proc calibration_standin {name start step sense {every_code 0}} {
    global calibration_cases calibration_scratch
    set folder [file join $calibration_scratch $name]
    file mkdir $folder
    set netlist [file join $folder standin.spice]
    set channel [open $netlist w]
    puts $channel ".param law_start=$start law_step=$step law_current=2n"
    close $channel
    set channel [open [file join $calibration_cases standin.spice]]
    set text [read $channel]
    close $channel
    set channel [open $netlist a]
    puts $channel $text
    close $channel
    calibrate::prepare $folder [calibrate::run_deck [extract::models] tt 1.2 27 0.535 "" $netlist [calibrate::deck $sense $every_code]]
    run::ngspice [list [list $name $folder]] 1
    calibrate::read [file join $folder run.log] $every_code
}

proc calibration_code {result} {
    expr {int([dict get $result trim_code])}
}

# the search on a rising law of equal steps, sense +1
test calibration-top-code {the target above every code ends on code 15} -body {
    calibration_code [calibration_standin top 0.500 0.001 1]
} -result 15

test calibration-bottom-code {the target below every code ends on code 0} -body {
    calibration_code [calibration_standin bottom 0.560 0.001 1]
} -result 0

test calibration-nearer-above {code 9, 1 mV above, beats code 8, 3 mV below} -body {
    calibration_code [calibration_standin above 0.500 0.004 1]
} -result 9

test calibration-nearer-below {code 8, 1 mV below, beats code 9, 3 mV above} -body {
    calibration_code [calibration_standin below 0.502 0.004 1]
} -result 8

test calibration-falling {a falling law with sense -1: code 9, 1 mV below, beats code 8, 3 mV above} -body {
    calibration_code [calibration_standin falling 0.570 -0.004 -1]
} -result 9

test calibration-figures {the error, supply current and IREF at the chosen code} -body {
    set result [calibration_standin figures 0.500 0.004 1]
    list [format %.4f [dict get $result vref_v]] [format %.4f [dict get $result vref_error_pct]] \
        [format %.3f [dict get $result supply_current_na]] [format %.3f [dict get $result iref_na]]
} -result {0.5360 0.1869 3.000 2.000}

test calibration-every-code {the stand-in's chosen code is the nearest of its 16} -body {
    set result [calibration_standin every 0.500 0.004 1 1]
    list [calibration_code $result] [calibrate::nearest [dict get $result codes] 0.535] \
        [format %.3f [dict get $result codes 15]]
} -result {9 9 0.560}

test calibration-sense {a sense other than 1 or -1 is refused} -body {
    calibrate::deck 0
} -returnCodes error -result {the sense of the trim law is 1 or -1, not "0"}

# the reader
foreach {name message} {
    garbled {*"0.53x1" is not a number}
    missing {*no vref_v}
    twice {*vref_error_pct printed twice}
    error {*ngspice: Error*}
    unknown {*unknown figure "vref_x"}
    code {*trim code 16 is not 0 to 15}
} {
    test calibration-read-$name "a calibration output that is $name fails" -body {
        calibrate::read [file join $calibration_cases $name.out]
    } -returnCodes error -match glob -result $message
}

test calibration-read-absent {no output file fails} -body {
    calibrate::read [file join $calibration_cases absent.out]
} -returnCodes error -match glob -result {*no ngspice calibration output}

test calibration-read-good {a whole output gives the five figures} -body {
    dict keys [calibrate::read [file join $calibration_cases good.out]]
} -result {trim_code vref_v vref_error_pct supply_current_na iref_na}

# nearest code of a table, unequal distances in both orders
test calibration-nearest-order {the nearer of two codes wins in either order} -body {
    list [calibrate::nearest {3 0.530 4 0.536} 0.535] [calibrate::nearest {3 0.534 4 0.540} 0.535]
} -result {4 3}

test calibration-nearest-empty {no codes fail} -body {
    calibrate::nearest {} 0.535
} -returnCodes error -result {no codes}

test calibration-sense-missing {no sizes fail} -body {
    calibrate::sense [file join $calibration_cases absent.tcl]
} -returnCodes error -match glob -result {no sizes *}

# the block: the chosen code against all 16 on seeded samples of the extracted layout
set calibration_best [file join $root build calibrate best_code.csv]
test calibration-best-code-read {the run holds 8 samples or more at tt, ss_cold and ff_hot} -body {
    set channel [open $calibration_best]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set counts {}
    foreach line $lines {
        lassign [split $line ,] corner seed
        if {$seed ne "nominal"} {
            dict incr counts $corner
        }
    }
    list [expr {[dict get $counts tt] >= 8}] [expr {[dict get $counts ss_cold] >= 8}] [expr {[dict get $counts ff_hot] >= 8}]
} -result {1 1 1}

if {[file readable $calibration_best]} {
    set channel [open $calibration_best]
    set calibration_lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    foreach line $calibration_lines {
        lassign [split $line ,] corner seed chosen nearest
        test calibration-best-code-$corner-$seed "calibration picks the code nearest the target at $corner, sample $seed" -body {
            list $chosen
        } -result [list $nearest]
    }
}

# The search ends on its code, and the listing later runs every code in the same run;
# the same VREF there, to the 10 uV that the printed digits allow, shows that the run kept its
# mismatch sample (design review R8).
test calibration-same-sample {switching to other codes and back returns the same VREF on every seeded sample} -body {
    set channel [open $calibration_best]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set moved {}
    foreach line $lines {
        lassign [split $line ,] corner seed chosen nearest vref_chosen vref_nearest error_chosen error_nearest vref_search
        if {![string is double -strict $vref_search] || abs($vref_search - $vref_chosen) > 1e-5} {
            lappend moved "$corner $seed: $vref_search against $vref_chosen"
        }
    }
    list [llength $lines] $moved
} -result {27 {}}

