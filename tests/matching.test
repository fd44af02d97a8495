# Predicted mismatch and slow time constant of the committed sizes against seeded samples and
# start-up runs of the schematic netlist

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {parse mc} {
    source [file join $root tool $module.tcl]
}

# predictions of the committed sizes, per corner
proc matching_predictions {} {
    source [file join $::root design olive_ref sizes.tcl]
    return $predictions
}

proc matching_prediction {corner key} {
    set predictions [matching_predictions]
    if {![dict exists $predictions $corner $key]} {
        error "sizes.tcl predicts no $key at $corner"
    }
    dict get $predictions $corner $key
}

# a figure statistic of the 40-sample op run of make's MC_SCHEMATIC or MC_EXTRACTED
proc matching_measured {corner figure statistic {netlist schematic}} {
    set path [file join $::root build mc op-$corner-$netlist.tcl]
    if {![file readable $path]} {
        error "no mismatch run $path"
    }
    source $path
    if {[dict get $mc samples] != 40} {
        error "$path holds [dict get $mc samples] samples, not 40"
    }
    if {![dict exists $mc figure $figure $statistic]} {
        error "$path has no $statistic of $figure"
    }
    dict get $mc figure $figure $statistic
}

# relative error of a prediction against a measured figure, failing outside the band
proc matching_within {predicted measured band} {
    if {![string is double -strict $predicted] || ![string is double -strict $measured] || $measured <= 0} {
        error "cannot compare \"$predicted\" with \"$measured\""
    }
    set error [expr {$predicted / $measured - 1.0}]
    if {abs($error) > $band} {
        error [format "predicted %.4g against %.4g measured, %+.1f %% outside +/-%g %%" $predicted $measured \
            [expr {100 * $error}] [expr {100 * $band}]]
    }
    format %+.1f [expr {100 * $error}]
}

# the start-up deck of tests/cases on the schematic netlist: the last decade of IREF's approach
proc matching_decay {process vdd temp} {
    set output [exec sh -c "cd $::root && benches/run.sh build/netlist/olive_ref.spice tests/cases/decay.sp $process $vdd $temp 2>&1"]
    if {![regexp -line {^\S+ \S+: iref_op = (\S+)$} $output -> final]} {
        error "no iref_op in \"$output\""
    }
    set folders [lsort -decreasing [glob -directory [file join $::root build runs] olive_ref.decay.$process.$temp.*]]
    set newest [lindex [lsort -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} $folders] end]
    set channel [open [file join $newest decay.txt]]
    set times {}
    set values {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "decay.txt:$number: cannot read \"$line\""
        }
        lappend times [lindex $line 0]
        lappend values [lindex $line 1]
    }
    close $channel
    expr {1e6 * [mc::decay $times $values $final]}
}

# the comparison itself, on made-up figures
test within-inside {a prediction 24 % low passes a 25 % band} -body {
    matching_within 0.76 1.0 0.25
} -result -24.0

test within-outside {a prediction 26 % high or low fails a 25 % band} -body {
    list [catch {matching_within 1.26 1.0 0.25}] [catch {matching_within 0.74 1.0 0.25}]
} -result {1 1}

test within-garbled {a missing or garbled figure fails} -body {
    list [catch {matching_within {} 1.0 0.25}] [catch {matching_within 1.0 nan 0.25}] [catch {matching_within 1.0 0 0.25}]
} -result {1 1 1}

# against the 40-sample runs, within 25 %
foreach corner {tt ss_cold} {
    test sigma-vref-$corner "predicted sigma of VREF at $corner against 40 samples" -body {
        matching_within [expr {[matching_prediction $corner sigma_vref] / 100.0}] \
            [matching_measured $corner vref_v sigma/mean] 0.25
    } -match regexp -result {^[-+][0-9.]+$}

    test sigma-lniref-$corner "predicted sigma of ln IREF at $corner against 40 samples" -body {
        matching_within [matching_prediction $corner sigma_lniref] [matching_measured $corner iref_na sigma_ln] 0.25
    } -match regexp -result {^[-+][0-9.]+$}

    test sigma-vref-$corner-extracted "predicted sigma of VREF at $corner against 40 samples of the extracted layout" -body {
        matching_within [expr {[matching_prediction $corner sigma_vref] / 100.0}] \
            [matching_measured $corner vref_v sigma/mean extracted] 0.25
    } -match regexp -result {^[-+][0-9.]+$}

    test sigma-lniref-$corner-extracted "predicted sigma of ln IREF at $corner against 40 samples of the extracted layout" -body {
        matching_within [matching_prediction $corner sigma_lniref] [matching_measured $corner iref_na sigma_ln extracted] 0.25
    } -match regexp -result {^[-+][0-9.]+$}
}

# against the last decade of a start-up run, within 30 %
foreach {corner process vdd temp} {tt tt 1.2 27 ss_cold ss 1.0 -40} {
    test tau-$corner "predicted slow time constant at $corner against the start-up's last decade" -body {
        matching_within [matching_prediction $corner tau_us] [matching_decay $process $vdd $temp] 0.30
    } -match regexp -result {^[-+][0-9.]+$}
}
