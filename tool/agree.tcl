# olive agree: the sizing tool's predictions against ngspice on the schematic netlist

namespace eval agree {
    variable limit 0.20
    variable checked {iref vref if1 if2 if3 if8 if9}
    variable reported {vn1 vn2 supply}
    variable sensed {vref_ls iref_ls vref_tc iref_tc vref_slope iref_slope}
    variable devices {M1 M2 M3 M8 M9}
    variable op_vdd 1.2
    variable line {1.0 1.2 1.8}
    variable supplies {1.0 1.2 1.4 1.6 1.8}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable temps {}
    for {set temp -40} {$temp <= 85} {incr temp 5} {
        lappend temps $temp
    }
    unset temp
}

# Tcl reads nan and inf as doubles; both hold an n, which no finite number does
proc agree::finite {text} {
    expr {[string is double -strict $text] && ![string match -nocase *n* $text]}
}

proc agree::signed {fraction} {
    format %+.1f [expr {100.0 * $fraction}]
}

# Takes the op supply, the line points and the temperature step from the specification's sizing
# section, the same ones the sweep predicts with
proc agree::conditions {spec} {
    variable op_vdd
    variable line
    variable supplies
    variable temps
    foreach key {op_vdd line_vdd temp_step} {
        if {![dict exists $spec sizing $key]} {
            error "the specification has no sizing $key"
        }
    }
    set vdd [dict get $spec sizing op_vdd]
    if {![finite $vdd] || $vdd <= 0} {
        error "the specification's op_vdd \"$vdd\" is not a positive number"
    }
    set points [dict get $spec sizing line_vdd]
    if {[llength $points] != 3} {
        error "the specification's line_vdd \"$points\" is not three supplies"
    }
    foreach point $points {
        index $supplies $point "line_vdd point"
    }
    set step [dict get $spec sizing temp_step]
    if {![string is integer -strict $step] || $step < 1 || 125 % $step != 0} {
        error "the specification's temp_step \"$step\" does not divide -40 C to 85 C"
    }
    set op_vdd $vdd
    set line $points
    set temps {}
    for {set temp -40} {$temp <= 85} {incr temp $step} {
        lappend temps $temp
    }
}

# position of a value in a list of numbers
proc agree::index {points value what} {
    set k 0
    foreach point $points {
        if {[finite $value] && abs($point - $value) < 1e-9} {
            return $k
        }
        incr k
    }
    error "$what \"$value\" is not one of $points"
}

# checks

# (predicted - simulated) / |simulated|, without a limit
proc agree::relative {name predicted simulated} {
    if {$predicted eq ""} {
        error "$name: no predicted value"
    }
    if {$simulated eq ""} {
        error "$name: no simulated value"
    }
    foreach {kind value} [list predicted $predicted simulated $simulated] {
        if {![finite $value]} {
            error "$name: $kind \"$value\" is not a number"
        }
    }
    if {$simulated == 0} {
        error "$name: the simulated value is zero"
    }
    expr {($predicted - $simulated) / abs(double($simulated))}
}

proc agree::within {name predicted simulated limit} {
    if {![finite $limit] || $limit < 0} {
        error "$name: limit \"$limit\" is not a positive number"
    }
    set error [relative $name $predicted $simulated]
    if {abs($error) > $limit} {
        error "$name: predicted $predicted against simulated $simulated is [signed $error] %,\
            outside [format %g [expr {100.0 * $limit}]] %"
    }
    return $error
}

# Sign and rough size of a sensitivity: the ratio must lie in [0.5, 2]
proc agree::sense {name predicted simulated} {
    relative $name $predicted $simulated
    if {($predicted < 0) != ($simulated < 0)} {
        error "$name: predicted $predicted and simulated $simulated differ in sign"
    }
    set ratio [expr {double($predicted) / $simulated}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error "$name: predicted $predicted is [format %.3g $ratio] times simulated $simulated,\
            outside 0.5 to 2"
    }
    return $ratio
}

# {name error} of the largest |error| in a dict of name -> error; the first one wins a tie
proc agree::worst {errors} {
    if {[dict size $errors] == 0} {
        error "no errors to compare"
    }
    set worst ""
    dict for {name error} $errors {
        if {![finite $error]} {
            error "$name: error \"$error\" is not a number"
        }
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst [list $name $error]
        }
    }
    return $worst
}

# sizes and predictions

proc agree::need {where table key} {
    if {![dict exists $table $key]} {
        error "$where has no $key"
    }
    return [dict get $table $key]
}

proc agree::need_number {where table key} {
    set value [need $where $table $key]
    if {![finite $value]} {
        error "$where: $key \"$value\" is not a number"
    }
    return $value
}

# Reads a sizes file into {sizes SIZES predictions PREDICTIONS} and checks everything the runs and
# the checks need, so that a gap fails before ngspice starts
proc agree::inputs {path processes} {
    variable checked
    variable sensed
    variable devices
    if {![file readable $path]} {
        error "$path: no sizes file"
    }
    source $path
    foreach name {sizes predictions} {
        if {![info exists $name]} {
            error "$path sets no $name"
        }
    }
    if {[catch {dict size $sizes}] || [catch {dict size $predictions}]} {
        error "$path: sizes and predictions must be dicts"
    }

    foreach device $devices {
        set size [need "$path: sizes" $sizes $device]
        foreach key {series parallel} {
            set count [need "$path: $device" $size $key]
            if {![string is integer -strict $count] || $count < 1} {
                error "$path: $device has $key \"$count\""
            }
        }
        need "$path: $device" $size model
    }

    if {![dict exists $predictions tt]} {
        error "$path: predictions have no corner tt"
    }
    dict for {corner prediction} $predictions {
        set where "$path: corner $corner"
        if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
            error "$path: corner name \"$corner\" is not a plain word"
        }
        if {[catch {dict size $prediction}]} {
            error "$where is not a dict"
        }
        set process [need $where $prediction process]
        if {$process ni $processes} {
            error "$where: process \"$process\" is not one of $processes"
        }
        need_number $where $prediction vdd
        need_number $where $prediction temp
        set levels [need $where $prediction is]
        foreach device $devices {
            if {[need_number "$where: is" $levels $device] <= 0} {
                error "$where: is of $device is not positive"
            }
        }
        set figures [expr {$corner eq "tt" ? [concat $checked $sensed] : $checked}]
        foreach figure $figures {
            need $where $prediction $figure
        }
    }
    return [dict create sizes $sizes predictions $predictions]
}

# decks

# drain currents of the first segment of every unit, as ngspice names them
proc agree::current {name size} {
    set model sky130_fd_pr__[dict get $size model]
    set series [dict get $size series]
    set parallel [dict get $size parallel]
    set instance x[string tolower $name]
    if {$series * $parallel == 1} {
        return [list "@m.xdut.$instance.m$model\[id\]"]
    }
    set terms {}
    for {set unit 0} {$unit < $parallel} {incr unit} {
        lappend terms "@m.xdut.${instance}_[expr {$unit * $series}].m$model\[id\]"
    }
    return $terms
}

# start, stop and step of an evenly spaced list
proc agree::sweep {points} {
    set step [expr {([lindex $points end] - [lindex $points 0]) / ([llength $points] - 1.0)}]
    return [list [lindex $points 0] [lindex $points end] [format %g $step]]
}

proc agree::deck {corner prediction sizes models netlist trim} {
    variable devices
    variable op_vdd
    variable supplies
    variable temps
    set lines [list "* olive_ref agreement at $corner, written by tclsh tool/olive.tcl" \
        ".lib $models [dict get $prediction process]" \
        ".include $netlist" \
        ".include $trim" \
        ".temp [dict get $prediction temp]" \
        "vsup vdd 0 $op_vdd" \
        "xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref" \
        "cload vref 0 1p" \
        "vmeas iout load 0" \
        "xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20"]
    foreach bit {3 2 1 0} {
        lappend lines "etrim$bit trim$bit 0 vdd 0 {trim_bit$bit}"
    }
    lappend lines "" .control

    set saved {}
    foreach device $devices {
        set terms($device) [current $device [dict get $sizes $device]]
        lappend saved {*}$terms($device)
    }
    lappend lines "save all [join $saved]"

    # analyses first, so that no ngspice note on stderr lands inside the figure lines
    lappend lines op {set op_plot = "$curplot"} \
        "dc vsup [sweep $supplies]" {set line_plot = "$curplot"} \
        "alter vsup dc = [dict get $prediction vdd]" \
        "dc temp [sweep $temps]" {set temp_plot = "$curplot"}

    lappend lines {setplot $op_plot}
    set figures [dict create iref i(vmeas) vref v(vref) vn1 v(xdut.n1) vn2 v(xdut.n2) supply -i(vsup)]
    foreach device $devices {
        dict set figures id_[string tolower $device] [join $terms($device) " + "]
    }
    dict for {name expression} $figures {
        lappend lines "let figure = $expression" "echo \"olive figure $name \$&figure\""
    }

    lappend lines {setplot $line_plot}
    for {set k 0} {$k < [llength $supplies]} {incr k} {
        foreach {name expression} {vdd v(vdd) vref v(vref) iref i(vmeas)} {
            lappend lines "let figure = $expression\[$k\]" "echo \"olive figure line.$k.$name \$&figure\""
        }
    }

    lappend lines {setplot $temp_plot}
    for {set k 0} {$k < [llength $temps]} {incr k} {
        foreach {name expression} {temp {"temp-sweep"} vref v(vref) iref i(vmeas)} {
            lappend lines "let figure = $expression\[$k\]" "echo \"olive figure temp.$k.$name \$&figure\""
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# names the reader expects once each
proc agree::figure_names {} {
    variable devices
    variable supplies
    variable temps
    set names {iref vref vn1 vn2 supply}
    foreach device $devices {
        lappend names id_[string tolower $device]
    }
    for {set k 0} {$k < [llength $supplies]} {incr k} {
        lappend names line.$k.vdd line.$k.vref line.$k.iref
    }
    for {set k 0} {$k < [llength $temps]} {incr k} {
        lappend names temp.$k.temp temp.$k.vref temp.$k.iref
    }
    return $names
}

# Writes folder/CORNER/deck.sp for every corner and returns {corner run_folder} of each
proc agree::write_decks {loaded models netlist trim folder} {
    if {![file readable $netlist]} {
        error "no netlist $netlist; run make netlist"
    }
    if {![file readable $trim]} {
        error "no trim code $trim"
    }
    set netlist [file normalize $netlist]
    set trim [file normalize $trim]
    set sizes [dict get $loaded sizes]
    set written {}
    dict for {corner prediction} [dict get $loaded predictions] {
        set run_folder [file join $folder $corner]
        file delete -force $run_folder
        file mkdir $run_folder
        set channel [open [file join $run_folder deck.sp] w]
        puts -nonewline $channel [deck $corner $prediction $sizes $models $netlist $trim]
        close $channel
        lappend written [list $corner $run_folder]
    }
    return $written
}

# reader

proc agree::fail {path number message} {
    error "$path:$number: $message"
}

# Reads the ngspice output of one corner's deck into a dict of figure -> value. Every line must be
# known, every figure must come once with a finite value, and the sweeps must sit where the deck put them.
proc agree::output {path corner temp} {
    variable supplies
    variable temps
    set lines [parse::lines $path output]

    set expected [figure_names]
    set figures {}
    set rows {}
    set title 0
    set number 0
    foreach line $lines {
        incr number
        set line [parse::progress $path $number $line]
        if {[regexp -nocase {error|fatal|abort} $line]} {
            fail $path $number "ngspice reported \"$line\""
        }

        switch -regexp -matchvar match -- $line {
            {^$} -
            {^Note: No compatibility mode selected!$} -
            {^Note: Starting dynamic gmin stepping$} -
            {^Note: Dynamic gmin stepping completed$} -
            {^Warning: Dynamic gmin stepping failed$} -
            {^Note: Starting true gmin stepping$} -
            {^Note: True gmin stepping completed$} -
            {^Using SPARSE 1\.3 as Direct Linear Solver$} -
            {^ Reference value :\s+\S+$} -
            {^Note: Simulation executed from \.control section $} -
            {^Checking parameters for BSIM 4\.5 model \S+$} -
            {^Warning: (Pdibl2|Eta0) = \S+ is negative\.$} {}
            {^Circuit: \* olive_ref agreement at (\S+), written by tclsh tool/olive\.tcl$} {
                if {[lindex $match 1] ne $corner || $title} {
                    fail $path $number "a deck of corner [lindex $match 1], not $corner"
                }
                set title 1
            }
            {^Doing analysis at TEMP = (\S+) and TNOM = \S+$} {
                set value [lindex $match 1]
                if {![finite $value] || abs($value - $temp) > 1e-6} {
                    fail $path $number "simulated at $value C, not $temp C"
                }
            }
            {^No\. of Data Rows : (\d+)$} {
                lappend rows [lindex $match 1]
            }
            {^olive figure (\S+) (\S+)$} {
                lassign $match -> name value
                if {$name ni $expected} {
                    fail $path $number "unknown figure $name"
                }
                if {[dict exists $figures $name]} {
                    fail $path $number "figure $name comes twice"
                }
                if {![finite $value]} {
                    fail $path $number "figure $name: \"$value\" is not a number"
                }
                dict set figures $name $value
            }
            default {
                fail $path $number "unrecognised line \"$line\""
            }
        }
    }

    if {!$title} {
        error "$path: no deck title of corner $corner"
    }
    set missing [lmap name $expected {expr {[dict exists $figures $name] ? [continue] : $name}}]
    if {[llength $missing] > 0} {
        error "$path: no figure [join $missing {, }]"
    }
    if {$rows ne [list 1 [llength $supplies] [llength $temps]]} {
        error "$path: ngspice reported data rows \"$rows\", not \"1 [llength $supplies] [llength $temps]\""
    }
    foreach {sweep variable points} [list line vdd $supplies temp temp $temps] {
        set k 0
        foreach point $points {
            set value [dict get $figures $sweep.$k.$variable]
            if {abs($value - $point) > 1e-6} {
                error "$path: point $k of the $sweep sweep is at $value, not $point"
            }
            incr k
        }
    }
    return $figures
}

# simulated figures

proc agree::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# Inversion levels from the predicted specific currents, line sensitivities and temperature figures
proc agree::simulated {figures prediction} {
    variable supplies
    variable temps
    set levels [dict get $prediction is]
    set result [dict create]
    foreach name {iref vref vn1 vn2 supply} {
        dict set result $name [dict get $figures $name]
    }
    foreach device {M1 M2 M3 M8 M9} {
        set level($device) [expr {[dict get $figures id_[string tolower $device]] / [dict get $levels $device]}]
    }
    dict set result if1 $level(M1)
    dict set result if2 [expr {$level(M1) + $level(M2)}]
    dict set result if3 [expr {$level(M1) + $level(M2) + $level(M3)}]
    dict set result if8 $level(M8)
    dict set result if9 $level(M9)

    variable line
    lassign [lmap point $line {index $supplies $point "line_vdd point"}] low middle high
    set span [expr {[lindex $supplies $high] - [lindex $supplies $low]}]
    set range [expr {[lindex $temps end] - [lindex $temps 0]}]
    foreach quantity {vref iref} {
        set x_low [dict get $figures line.$low.$quantity]
        set x_middle [dict get $figures line.$middle.$quantity]
        set x_high [dict get $figures line.$high.$quantity]
        dict set result ${quantity}_ls [expr {100.0 * ($x_high - $x_low) / ($x_middle * $span)}]

        set values {}
        for {set k 0} {$k < [llength $temps]} {incr k} {
            lappend values [dict get $figures temp.$k.$quantity]
        }
        set average [mean $values]
        dict set result ${quantity}_tc [expr {1e6 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])
            / ($average * $range)}]
        dict set result ${quantity}_slope [expr {1e6 * ([lindex $values end] - [lindex $values 0]) / ($average * $range)}]
    }
    return $result
}

# figure -> {predicted P simulated S error E}; an error that cannot be computed stays empty, so
# that the test of the figure fails with the reason
proc agree::compare {prediction simulated} {
    variable checked
    variable reported
    variable sensed
    set figures [concat $checked $reported $sensed]
    set result [dict create]
    foreach figure $figures {
        if {![dict exists $prediction $figure]} {
            continue
        }
        set predicted [dict get $prediction $figure]
        set value [dict get $simulated $figure]
        if {[catch {relative $figure $predicted $value} error]} {
            set error ""
        }
        dict set result $figure [dict create predicted $predicted simulated $value error $error]
    }
    return $result
}

# report

proc agree::label {figure} {
    set labels {
        iref {{IREF (nA)} 1e9} vref {{VREF (V)} 1} vn1 {{V(N1) (mV)} 1e3} vn2 {{V(N2) (mV)} 1e3}
        supply {{Supply current (nA)} 1e9}
        if1 {i_f1 1} if2 {i_f2 1} if3 {i_f3 1} if8 {i_f8 1} if9 {i_f9 1}
        vref_ls {{VREF line sensitivity (%/V)} 1} iref_ls {{IREF line sensitivity (%/V)} 1}
        vref_tc {{VREF TC, box (ppm/C)} 1} iref_tc {{IREF TC, box (ppm/C)} 1}
        vref_slope {{VREF TC, end points (ppm/C)} 1} iref_slope {{IREF TC, end points (ppm/C)} 1}
    }
    dict get $labels $figure
}

proc agree::table {agreement predictions} {
    variable op_vdd
    set text ""
    dict for {corner figures} $agreement {
        set prediction [dict get $predictions $corner]
        append text ".. list-table:: $corner ([dict get $prediction process], [dict get $prediction temp] C;\
            op at $op_vdd V, temperature sweep at [dict get $prediction vdd] V)\n"
        append text "   :header-rows: 1\n\n"
        append text "   * - Figure\n     - Predicted\n     - Simulated\n     - Error (%)\n"
        dict for {figure entry} $figures {
            lassign [label $figure] name scale
            append text "   * - $name\n"
            foreach key {predicted simulated} {
                set value [dict get $entry $key]
                append text "     - [expr {[finite $value] ? [format %.4g [expr {$value * $scale}]] : "-"}]\n"
            }
            set error [dict get $entry error]
            append text "     - [expr {$error eq "" ? "-" : [signed $error]}]\n"
        }
        append text \n
    }
    return $text
}

# one line a corner as its run finishes; an error here would stop the runner's event loop, so none leaves
proc agree::finished {context line} {
    variable checked
    variable limit
    if {![regexp {^(\S+): (.*)$} $line -> corner rest]} {
        puts "agree: $line"
        flush stdout
        return
    }
    if {[catch {
        lassign $context loaded folder
        set prediction [dict get $loaded predictions $corner]
        set figures [output [file join $folder $corner run.log] $corner [dict get $prediction temp]]
        set compared [compare $prediction [simulated $figures $prediction]]
        set errors {}
        foreach figure $checked {
            dict set errors $figure [dict get $compared $figure error]
        }
        lassign [worst $errors] name error
        set outside [llength [lmap {figure value} $errors {expr {abs($value) > $limit ? $figure : [continue]}}]]
        set summary "worst $name [signed $error] %, $outside of [dict size $errors] outside\
            [format %g [expr {100.0 * $limit}]] %"
    } message]} {
        set summary "cannot compare: $message"
    }
    puts "agree $corner: $rest, $summary"
    flush stdout
}

proc agree::results {path agreement} {
    set channel [open $path w]
    puts $channel "# Generated by tclsh tool/olive.tcl agree"
    puts $channel "set agreement {"
    dict for {corner figures} $agreement {
        puts $channel "    $corner {"
        dict for {figure entry} $figures {
            puts $channel "        [list $figure $entry]"
        }
        puts $channel "    }"
    }
    puts $channel "}"
    close $channel
}

# olive agree: one ngspice run a predicted corner, then results.tcl and agreement.rst in build/agree
proc agree::run {spec build jobs {sizes_path ""}} {
    variable root
    if {$sizes_path eq ""} {
        set sizes_path [file join $root design olive_ref sizes.tcl]
    }
    set folder [file join $build agree]
    set results [file join $folder results.tcl]
    set table [file join $folder agreement.rst]
    file delete $results $table

    conditions $spec
    set loaded [inputs $sizes_path [dict get $spec corners]]
    set runs [file join $folder runs]
    file delete -force $runs
    set decks [write_decks $loaded [extract::models] [file join $build netlist olive_ref.spice] \
        [file join $build schematic trim_code.spice] $runs]
    run::ngspice $decks $jobs [list ::agree::finished [list $loaded $runs]]

    set agreement [dict create]
    dict for {corner prediction} [dict get $loaded predictions] {
        set figures [output [file join $runs $corner run.log] $corner [dict get $prediction temp]]
        dict set agreement $corner [compare $prediction [simulated $figures $prediction]]
    }
    results $results $agreement
    set channel [open $table w]
    puts -nonewline $channel [table $agreement [dict get $loaded predictions]]
    close $channel
    puts "agree: $results, $table"
    return $agreement
}
