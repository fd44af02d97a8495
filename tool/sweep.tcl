# olive sweep: K over its range, every point predicted, the feasible ones simulated, the best written

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable order {M1 M2 M3 M8 M9 M8C M6 M7 M4 M11 M6C M7C M4C M11C RD6 RD7 RD4 RD11 RDB MBN MBP MSI1 MSI2 MSC1 MSC2 MSP MSF CS
        MT3 MT2 MT1 MT0 MW3 MW2 MW1 MW0}
    # devices whose mismatch the sweep simulates
    variable matched {M1 M2 M3 M8 M9 M6 M7 M4 M11 RD6 RD7 RD4 RD11}
    # the mirror group, left out of the sigma with ideal mirrors
    variable mirrors {M6 M7 M4 M11 RD6 RD7 RD4 RD11}
    # their V_T shift in volts
    variable shift 1e-3
}

# instance names of one device after its series stack and parallel units are expanded
proc sweep::instances {device sizes} {
    global nets
    lmap entry [expand [dict create $device [dict get $sizes $device]] [dict create $device [dict get $nets $device]]] {
        string tolower [lindex $entry 0]
    }
}

# Sigma of VREF (V) and of ln IREF from the simulated shift of each matched device, each device
# with its own V_T sigma from its whole gate area
proc sweep::simulated_sigma {values sizes coefficients} {
    variable matched
    variable mirrors
    variable shift
    lassign [dict get $values op] iref vref
    set total_v 0.0
    set total_i 0.0
    set ideal 0.0
    foreach device $matched {
        if {![dict exists $sizes $device]} {
            continue
        }
        lassign [dict get $values shift_$device] shifted_iref shifted_vref
        if {$shifted_iref <= 0 || $iref <= 0} {
            error "no operating point with $device shifted"
        }
        set sigma [size::vt_sigma [dict get $coefficients [dict get $sizes $device model]] [dict get $sizes $device]]
        set v [expr {pow(($shifted_vref - $vref) / $shift * $sigma, 2)}]
        set total_v [expr {$total_v + $v}]
        set total_i [expr {$total_i + pow(log($shifted_iref / $iref) / $shift * $sigma, 2)}]
        if {$device ni $mirrors} {
            set ideal [expr {$ideal + $v}]
        }
    }
    return [dict create sigma_vref [expr {100.0 * sqrt($total_v) / $vref}] sigma_lniref [expr {sqrt($total_i)}] \
        sigma_vref_ideal [expr {100.0 * sqrt($ideal) / $vref}]]
}

proc sweep::points {spec} {
    lassign [dict get $spec sizing k] low high count
    if {$count < 2} {
        error "the sweep needs at least two points, not $count"
    }
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$low + ($high - $low) * $index / ($count - 1.0)}]
    }
    return $points
}

# The devices of one candidate, flattened with its nets prefixed. ngspice's subcircuit
# expansion grows faster than the instance count, and a second level of subcircuits around the
# kit's own tripled the load time of a sweep deck.
proc sweep::devices {index sizes} {
    global nets
    set ports [dict create VDD vdd_$index VSS 0 VREF vref_$index IOUT iout_$index]
    set lines {}
    foreach device [expand $sizes $nets] {
        lassign $device instance size terminals
        set nodes [lmap net $terminals {
            expr {[dict exists $ports $net] ? [dict get $ports $net] : "c${index}_[string tolower $net]"}
        }]
        lappend lines "x${instance}_$index [join $nodes] sky130_fd_pr__[dict get $size model] w=[dict get $size w] l=[dict get $size l]"
    }
    return $lines
}

# the same devices inside a subcircuit olive_ref, for the benches
proc sweep::subcircuit {sizes {connections ""}} {
    global nets
    if {$connections eq ""} {
        set connections $nets
    }
    set lines {}
    foreach device [expand $sizes $connections] {
        lassign $device instance size terminals
        lappend lines "x$instance [join $terminals] sky130_fd_pr__[dict get $size model] w=[dict get $size w] l=[dict get $size l]"
    }
    return $lines
}

# whole number of steps from one value to another, or an error
proc sweep::steps {from to step} {
    set count [expr {round(($to - $from) / $step)}]
    if {$count < 0 || abs($from + $count * $step - $to) > 1e-9} {
        error "$from to $to is not a whole number of $step steps"
    }
    return $count
}

# The sweeps of a deck as {name variable from to step}. Each sweep starts where the op was
# solved, so that no sweep has to find its first point from scratch: a first point at -40 C
# or 1.0 V fell back to gmin stepping over the whole deck.
proc sweep::sweeps {spec limits corner} {
    set sizing [dict get $spec sizing]
    set entry [dict get $limits corners $corner]
    lassign [dict get $sizing line_vdd] low middle high
    set op_vdd [dict get $sizing op_vdd]
    set step [expr {($high - $low) / 4.0}]
    steps $low $middle $step
    if {abs($op_vdd - $middle) > 1e-9} {
        error "the op supply $op_vdd V is not the line's middle supply $middle V"
    }
    steps $op_vdd $high $step
    steps $low $op_vdd $step
    set sweeps {}
    lappend sweeps [list line_up vsup $op_vdd $high $step] [list line_down vsup $op_vdd $low [expr {-$step}]]
    set temp_step [dict get $sizing temp_step]
    set start [expr {-40 + $temp_step * round(([dict get $entry temp] + 40.0) / $temp_step)}]
    steps -40 85 $temp_step
    if {$start < 85} {
        lappend sweeps [list temp_up temp $start 85 $temp_step]
    }
    if {$start > -40} {
        lappend sweeps [list temp_down temp $start -40 [expr {-$temp_step}]]
    }
    return $sweeps
}

# One deck for one corner and a list of {index sizes predictions}: an op at the op supply, then
# the line and temperature sweeps, every candidate on its own supply ammeter and standard loads.
# Returns {text manifest}; the manifest is {indices {kind count}}.
proc sweep::deck {spec limits models corner candidates} {
    set sizing [dict get $spec sizing]
    set entry [dict get $limits corners $corner]
    set op_vdd [dict get $sizing op_vdd]
    set lines [list "* sweep candidates at $corner, written by tclsh tool/olive.tcl sweep" \
        ".lib $models [dict get $entry process]" ".temp [dict get $entry temp]" \
        "vsup vdd 0 $op_vdd"]
    set indices {}
    foreach candidate $candidates {
        lassign $candidate index sizes predictions
        lappend lines "* candidate $index" {*}[devices $index $sizes] [nodeset $index [dict get $predictions $corner nodes]] \
            "vsupply_$index vdd vdd_$index 0" \
            "cload_$index vref_$index 0 1p" \
            "vmeas_$index iout_$index load_$index 0" \
            "xload_$index load_$index load_$index 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20"
        lappend indices $index
    }

    set kinds [dict create op 3]
    lappend lines .control op
    foreach index $indices {
        lappend lines \
            "let olive_a = i(vmeas_$index)" "let olive_b = v(vref_$index)" "let olive_c = i(vsupply_$index)" \
            "echo olive op $index \$&olive_a \$&olive_b \$&olive_c"
    }

    # V_T of each device of every candidate one shift up, one op each, then back
    variable matched
    variable shift
    foreach device $matched {
        foreach sign {+ -} {
            foreach candidate $candidates {
                lassign $candidate index sizes
                if {![dict exists $sizes $device]} {
                    continue
                }
                foreach instance [instances $device $sizes] {
                    set parameter "@m.x${instance}_$index.msky130_fd_pr__[dict get $sizes $device model]\[delvto\]"
                    lappend lines "let olive_d = $parameter $sign $shift" "alter $parameter = \$&olive_d"
                }
            }
            if {$sign eq "+"} {
                lappend lines op
                foreach index $indices {
                    lappend lines "let olive_a = i(vmeas_$index)" "let olive_b = v(vref_$index)" \
                        "echo olive shift_$device $index \$&olive_a \$&olive_b"
                }
                dict set kinds shift_$device 2
            }
        }
    }
    foreach sweep [sweeps $spec $limits $corner] {
        lassign $sweep name variable from to step
        if {$name eq "temp_up" || $name eq "temp_down"} {
            lappend lines "alter vsup dc = [dict get $entry vdd]"
        }
        lappend lines "dc $variable $from $to $step"
        dict set kinds ${name}_vref [expr {[steps $from $to $step] + 1}]
        dict set kinds ${name}_iref [expr {[steps $from $to $step] + 1}]
        foreach index $indices {
            lappend lines "let olive_v = v(vref_$index)" "let olive_i = i(vmeas_$index)" \
                "echo olive ${name}_vref $index \$&olive_v" "echo olive ${name}_iref $index \$&olive_i"
        }
    }
    lappend lines "echo olive done" .endc .end
    return [list "[join $lines \n]\n" [list $indices $kinds]]
}

# the predicted node voltages of one candidate as the simulator's first guess
proc sweep::nodeset {index nodes} {
    set guesses [list "v(vref_$index)=[number [dict get $nodes vref]]" "v(iout_$index)=[number [dict get $nodes iout]]" \
        "v(load_$index)=[number [dict get $nodes iout]]"]
    foreach node {n1 n2 ng pg d8 pc x6 x7 x4 x11 sx s6 s7 s4 s11 sb} {
        lappend guesses "v(c${index}_$node)=[number [dict get $nodes $node]]"
    }
    return ".nodeset [join $guesses]"
}

# Strict reader of one run: every candidate of the manifest prints every kind once, with its
# count of values. Returns {index {kind values}}.
proc sweep::read {path manifest} {
    lassign $manifest indices kinds
    if {![file readable $path]} {
        error "no output $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set result {}
    set done 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        if {[regexp {^\s*(Error|ERROR|error)\y} $line] || [string match "*fatal*" [string tolower $line]]} {
            error "$path:$number: ngspice: $line"
        }
        if {![string match "olive *" $line]} {
            continue
        }
        if {$line eq "olive done"} {
            set done 1
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words -> kind index
        if {![dict exists $kinds $kind] || $index ni $indices} {
            error "$path:$number: cannot read \"$line\""
        }
        set values [lrange $words 3 end]
        if {[llength $values] != [dict get $kinds $kind]} {
            error "$path:$number: $kind of candidate $index has [llength $values] values, not [dict get $kinds $kind]"
        }
        foreach value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "$path:$number: \"$value\" is not a number"
            }
        }
        if {[dict exists $result $index $kind]} {
            error "$path:$number: $kind of candidate $index is printed twice"
        }
        dict set result $index $kind $values
    }
    if {!$done} {
        error "$path: the run did not finish"
    }
    foreach index $indices {
        foreach kind [dict keys $kinds] {
            if {![dict exists $result $index $kind]} {
                error "$path: no $kind of candidate $index"
            }
        }
    }
    return $result
}

# The project's start-up bench on one candidate, composed as benches/run.sh does
proc sweep::startup_deck {spec limits models corner netlist bench} {
    set entry [dict get $limits corners $corner]
    set channel [open $bench]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    return [join [list "* [file tail $bench] on [file tail $netlist] at $corner, written by tclsh tool/olive.tcl sweep" \
        ".lib $models [dict get $entry process]" ".include $netlist" ".param vdd=[dict get $entry vdd]" \
        ".param trim_bit3=0 trim_bit2=0 trim_bit1=0 trim_bit0=0" ".temp [dict get $entry temp]" {*}[lrange $lines 1 end]] \n]\n
}

# t99 of a start-up run, the only figure it must print once
proc sweep::read_startup {path} {
    if {![file readable $path]} {
        error "no output $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set found {}
    set stopped 0
    set count {}
    set number 0
    foreach line $lines {
        incr number
        # a run stopped by the point limit cannot measure the late ramp, which is expected
        if {[regexp {^\s*(Error|ERROR|error)\y} $line] && !($stopped && [regexp {^Error: measure } $line])} {
            error "$path:$number: ngspice: $line"
        }
        if {[string match "*condition met: stop*" $line]} {
            set stopped 1
        }
        if {[regexp {^olive points (\d+)\s*$} $line -> points]} {
            set count $points
        }
        if {[regexp {^t99_us = (\S+)\s*$} $line -> value]} {
            if {$found ne ""} {
                error "$path:$number: t99_us is printed twice"
            }
            if {![string is double -strict $value] || $value < 0} {
                error "$path:$number: \"$value\" is not a time"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        error "$path: no t99_us"
    }
    if {$count eq ""} {
        error "$path: no count of time points"
    }
    return [list $found $stopped $count]
}

# a temperature curve from -40 C up, joined from the sweeps that start at the op's temperature
proc sweep::curve {values quantity} {
    set up [expr {[dict exists $values temp_up_$quantity] ? [dict get $values temp_up_$quantity] : {}}]
    set down [expr {[dict exists $values temp_down_$quantity] ? [lreverse [dict get $values temp_down_$quantity]] : {}}]
    if {[llength $up] > 0 && [llength $down] > 0} {
        return [concat $down [lrange $up 1 end]]
    }
    return [concat $down $up]
}

# Figures of one candidate at one corner in the units of the predictions
proc sweep::figures {values line_span} {
    lassign [dict get $values op] iref vref supply
    set vref_middle [lindex [dict get $values line_up_vref] 0]
    set iref_middle [lindex [dict get $values line_up_iref] 0]
    set vref_high [lindex [dict get $values line_up_vref] end]
    set iref_high [lindex [dict get $values line_up_iref] end]
    set vref_low [lindex [dict get $values line_down_vref] end]
    set iref_low [lindex [dict get $values line_down_iref] end]
    set vrefs [curve $values vref]
    set irefs [curve $values iref]
    foreach value [concat $iref $vref $vref_middle $iref_middle $vrefs $irefs] {
        if {$value <= 0} {
            error "no operating point (IREF $iref A, VREF $vref V)"
        }
    }
    set result [dict create iref $iref vref $vref supply $supply \
        vref_ls [expr {100.0 * ($vref_high - $vref_low) / ($vref_middle * $line_span)}] \
        iref_ls [expr {100.0 * ($iref_high - $iref_low) / ($iref_middle * $line_span)}]]
    foreach {name curve} [list vref $vrefs iref $irefs] {
        set mean [expr {[tcl::mathop::+ {*}$curve] / [llength $curve]}]
        dict set result ${name}_tc [expr {1e6 * ([tcl::mathfunc::max {*}$curve] - [tcl::mathfunc::min {*}$curve]) / ($mean * 125.0)}]
        dict set result ${name}_slope [expr {1e6 * ([lindex $curve end] - [lindex $curve 0]) / ($mean * 125.0)}]
    }
    return $result
}

# Writes the decks of the candidates in batches of at most batch candidates a corner, runs them
# and returns {index {corner figures}} with the wall time
proc sweep::simulate {spec limits models folder candidates jobs batch progress} {
    if {![string is integer -strict $batch] || $batch < 1} {
        error "the batch must be a positive count, not \"$batch\""
    }
    set groups {}
    for {set first 0} {$first < [llength $candidates]} {incr first $batch} {
        lappend groups [lrange $candidates $first [expr {$first + $batch - 1}]]
    }
    set runs {}
    set decks {}
    foreach corner [dict get $spec sizing corners] {
        foreach group $groups {
            set name "$corner-[lindex $group 0 0]"
            set run_folder [file join $folder $name]
            file delete -force $run_folder
            file mkdir $run_folder
            lassign [deck $spec $limits $models $corner $group] text manifest
            set channel [open [file join $run_folder deck.sp] w]
            puts -nonewline $channel $text
            close $channel
            lappend runs [list $name $run_folder]
            lappend decks [list $name $run_folder $corner $manifest]
        }
    }
    set seconds [run::ngspice $runs $jobs [corner_progress $spec [llength $groups] "operating points and sweeps of every candidate" $progress]]
    lassign [dict get $spec sizing line_vdd] low middle high
    set sizes {}
    foreach candidate $candidates {
        dict set sizes [lindex $candidate 0] [lindex $candidate 1]
    }
    set results {}
    foreach deck $decks {
        lassign $deck name run_folder corner manifest
        dict for {index values} [read [file join $run_folder run.log] $manifest] {
            if {[catch {
                dict merge [figures $values [expr {$high - $low}]] \
                    [simulated_sigma $values [dict get $sizes $index] [dict get $spec sizing coefficients]]
            } figures]} {
                dict set results $index $corner [dict create error $figures]
            } else {
                dict set results $index $corner $figures
            }
        }
    }
    return [list $results $seconds]
}

# corners of the start-up runs: the sweep's own and the extra ones that only the start-up row reads
proc sweep::startup_corners {spec} {
    set corners [dict get $spec sizing corners]
    foreach corner [dict get $spec sizing startup_corners] {
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    return $corners
}

# The start-up bench of the specification on each candidate at each corner, one run each.
# A run stops after max_points time points and then counts as not started, because a few
# candidates crawl through their slow ramp near 0.4 V for hours. Returns {{index {corner t99}} seconds}.
proc sweep::simulate_startup {spec limits models folder candidates jobs progress} {
    variable root
    set runs {}
    set starts {}
    set limit [dict get $spec sizing startup_points]
    foreach candidate $candidates {
        lassign $candidate index sizes
        set netlist [file join $folder candidates olive_ref_$index.spice]
        file mkdir [file dirname $netlist]
        set channel [open $netlist w]
        # a candidate has no trim yet, so its TRIM inputs connect to nothing inside
        puts $channel [join [list "* candidate $index of the K sweep, written by tclsh tool/olive.tcl sweep" \
            ".subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0" {*}[subcircuit $sizes] .ends] \n]
        close $channel
        foreach corner [startup_corners $spec] {
            set name "$corner-startup-$index"
            set run_folder [file join $folder $name]
            file delete -force $run_folder
            file mkdir $run_folder
            set text [startup_deck $spec $limits $models $corner [file normalize $netlist] [file join $root benches startup.sp]]
            if {![regexp -line {^tran .*$} $text tran]} {
                error "the start-up bench has no tran line"
            }
            set text [string map [list $tran [join [list "stop after $limit" $tran \
                "let olive_points = length(time)" {echo olive points $&olive_points}] \n]] $text]
            set channel [open [file join $run_folder deck.sp] w]
            puts -nonewline $channel $text
            close $channel
            lappend runs [list $name $run_folder]
            lappend starts [list $run_folder $corner $index]
        }
    }
    set seconds [run::ngspice $runs $jobs [corner_progress $spec [llength $candidates] "start-up of [llength $candidates] candidates" $progress [startup_corners $spec]]]
    set results {}
    # a run that cannot be read makes its candidate infeasible, not the sweep
    foreach start $starts {
        lassign $start run_folder corner index
        if {[catch {read_startup [file join $run_folder run.log]} figures]} {
            dict set results $index $corner [list error $figures]
        } else {
            dict set results $index $corner $figures
        }
    }
    return [list $results $seconds]
}

proc sweep::number {value} {
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    return $value
}

proc sweep::table {path results} {
    set corners {tt ss_cold ff_hot}
    set header {point refined_from k k_real k1 k2 k3 m8_units m9_units mirror_series mirror_width degeneration_segments output_ratio bias_series m8c_w m8c_l q dissertation_q area_um2}
    foreach corner $corners {
        foreach key {iref_na vref_v if1 if2 if3 if8 if9 supply_na vref_ls iref_ls vref_tc sigma_vref_pct sigma_lniref tau_us t99_us headroom_mv} {
            lappend header ${corner}_$key
        }
    }
    foreach corner $corners {
        foreach key {iref_na vref_v vref_tc iref_ls sigma_vref_pct sigma_vref_ideal_pct sigma_lniref t99_us points} {
            lappend header ${corner}_simulated_$key
        }
    }
    foreach corner {ss_cold fs_cold sf_hot ff_hot} {
        lappend header ${corner}_headroom_device ${corner}_headroom_vds_mv ${corner}_headroom_limit_mv
    }
    lappend header predicted_margin predicted_worst simulated_margin simulated_worst simulated_t99_mismatch_us trim_shortfall_v \
        feasible chosen reasons design_misses simulated_design_misses
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach result $results {
        set row [list [dict get $result index] [expr {[dict exists $result refined_from] ? [dict get $result refined_from] : ""}] \
            [number [dict get $result k]]]
        if {[dict exists $result counts]} {
            dict with result counts {
                lappend row [number [dict get $result k_real]] $k1 $k2 $k3 $a $b
            }
            foreach key {m w d r bias} {
                lappend row [expr {[dict exists $result counts $key] ? [dict get $result counts $key] : ""}]
            }
            if {[dict exists $result counts c]} {
                lappend row [dict get $result counts c w] [dict get $result counts c l]
            } else {
                lappend row {} {}
            }
        } else {
            lappend row {*}[lrepeat 13 {}]
        }
        foreach key {q dissertation area} {
            lappend row [expr {[dict exists $result $key] ? [number [dict get $result $key]] : ""}]
        }
        foreach corner $corners {
            if {[dict exists $result predictions $corner]} {
                set prediction [dict get $result predictions $corner]
                dict with prediction {
                    lappend row [number [expr {$iref * 1e9}]] [number $vref] [number $if1] [number $if2] [number $if3] \
                        [number $if8] [number $if9] [number [expr {$supply * 1e9}]] [number $vref_ls] [number $iref_ls] \
                        [number $vref_tc] [number $sigma_vref] [number $sigma_lniref] [number $tau_us] [number $t99_us] \
                        [number [expr {$headroom * 1000}]]
                }
            } else {
                lappend row {*}[lrepeat 16 {}]
            }
        }
        foreach corner $corners {
            foreach {key scale} {iref 1e9 vref 1 vref_tc 1 iref_ls 1 sigma_vref 1 sigma_vref_ideal 1 sigma_lniref 1 t99_us 1 points 1} {
                lappend row [expr {[dict exists $result simulated $corner $key]
                    ? [number [expr {[dict get $result simulated $corner $key] * $scale}]] : ""}]
            }
        }
        foreach corner {ss_cold fs_cold sf_hot ff_hot} {
            if {[dict exists $result headroom $corner worst]} {
                lassign [dict get $result headroom $corner worst] device vds limit
                lappend row $device [number [expr {1000 * $vds}]] [number [expr {1000 * $limit}]]
            } else {
                lappend row {} {} {}
            }
        }
        foreach key {margin worst simulated_margin simulated_worst simulated_t99_mismatch trim_shortfall} {
            lappend row [expr {[dict exists $result $key] ? [number [dict get $result $key]] : ""}]
        }
        lappend row [expr {[llength [dict get $result reasons]] == 0}] \
            [expr {[dict exists $result chosen] && [dict get $result chosen]}]
        foreach key {reasons design simulated_design} {
            set text [expr {[dict exists $result $key] ? [join [dict get $result $key] {; }] : ""}]
            lappend row "\"[string map {\" '} $text]\""
        }
        puts $channel [join $row ,]
    }
    close $channel
}

proc sweep::format_dict {value} {
    set lines {}
    dict for {key entry} $value {
        set words {}
        dict for {name item} $entry {
            if {$name in {is nodes low_nodes}} {
                lappend words $name "{[join [lmap {field amount} $item {list $field [number $amount]}]]}"
            } elseif {$name eq "sigma_groups"} {
                set groups [lmap {group shares} $item {
                    list $group [join [lmap {field amount} $shares {list $field [number $amount]}]]
                }]
                lappend words $name "{[join $groups]}"
            } else {
                lappend words $name [number $item]
            }
        }
        lappend lines "    [format %-8s $key] {[join $words]}"
    }
    return [join $lines \n]
}

proc sweep::format_trim {map} {
    set lines {}
    foreach key {device fixed bridge unit tap source nominal sense rounds} {
        lappend lines "    [format %-8s $key] [dict get $map $key]"
    }
    lappend lines "    bits     {[dict get $map bits]}" "    scale    {[join [dict get $map scale]]}" "    corners \{"
    dict for {corner entry} [dict get $map corners] {
        lappend lines "        $corner \{"
        dict for {key value} $entry {
            lappend lines "            [format %-18s $key] {$value}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

proc sweep::write_sizes {path result command} {
    variable order
    set sizes [dict get $result sizes]
    set lines [list "# Generated by $command: the point of the K sweep with the largest worst-corner margin" \
        "# Each device: model, W and L of one segment in um, segments in series, units in parallel." \
        "" "set sizes \{"]
    foreach name $order {
        if {![dict exists $sizes $name]} {
            error "the sizes have no $name"
        }
        dict with sizes $name {
            lappend lines [format "    %-4s {model %-13s w %-4s l %-3s series %d parallel %d}" \
                $name $model $w $l $series $parallel]
        }
    }
    if {[dict size $sizes] != [llength $order]} {
        error "the sizes hold devices outside [join $order {, }]"
    }
    lappend lines "\}" "" "# predicted before simulation, at each corner's temperature; IREF and VREF at the op supply" \
        "set predictions \{" [format_dict [dict get $result predictions]] "\}" "" \
        "# The trim map, read by the schematic, the layout and the calibration: the units MT bridge the" \
        "# lower segments of the device from the tap to its source through the switches MW; each port" \
        "# drives the switch of its unit. Per corner, VREF and IREF are predicted at codes 0 to 15." \
        "set trim \{" [format_trim [dict get $result trim]] "\}" "" \
        "# predicted PG, D8 and the degeneration's drop in V at [dict get $result headroom_supply] V" \
        "set headroom \{" [format_dict [dict get $result headroom_nodes]] "\}" "" \
        "set choice {k [number [dict get $result k]] k_real [number [dict get $result k_real]] [choice_text $result] margin [number [dict get $result simulated_margin]] worst {[dict get $result simulated_worst]}}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# the chosen sizes as the reStructuredText table of doc/sizing.rst, with i_f at tt
# The simulated front of the worst sigma of VREF against the start-up of the slowest sample at
# the start-up corner, over the points whose start-up was simulated, as an rst table
proc sweep::write_front {path results} {
    set figures {}
    set points {}
    foreach result $results {
        if {![dict exists $result complete] || ![dict exists $result simulated_t99_mismatch]} {
            continue
        }
        dict set figures [dict get $result index] [list [dict get $result simulated_sigma_vref] [dict get $result simulated_t99_mismatch]]
        dict set points [dict get $result index] $result
    }
    set header {Point K {Mirror (series x W)} {RD segments} r M8C {Pair scale} {Sigma VREF (%)} {Ideal mirrors, ss_cold (%)} {Slowest t99 (us)} {Trim shortfall (mV)} {Binding}}
    set rows {}
    foreach index [front $figures] {
        set result [dict get $points $index]
        set counts [dict get $result counts]
        set binding [concat [dict get $result simulated_design] [dict get $result reasons]]
        lappend rows [list $index [format %.2f [dict get $result k_real]] \
            "[dict get $counts m] x [dict get $counts w]" [dict get $counts d] [dict get $counts r] \
            "[dict get $counts c w]/[dict get $counts c l]" [dict get $result scale] \
            [format %.2f [dict get $result simulated_sigma_vref]] \
            [format %.2f [dict get $result simulated ss_cold sigma_vref_ideal]] \
            [format %.0f [dict get $result simulated_t99_mismatch]] \
            [format %.1f [expr {1000 * [dict get $result trim_shortfall]}]] \
            [expr {[llength $binding] ? [join $binding {; }] : "none"}]]
    }
    set channel [open $path w]
    puts $channel [report::table $header $rows]
    close $channel
}

# the sweep's choices of a point beyond K, as written in sizes.tcl
proc sweep::choice_text {result} {
    set counts [dict get $result counts]
    set words {}
    foreach {key name} {m mirror_series w mirror_width d degeneration_segments r output_ratio bias bias_series} {
        if {[dict exists $counts $key]} {
            lappend words $name [dict get $counts $key]
        }
    }
    if {[dict exists $counts c]} {
        lappend words m8c [list [dict get $counts c]]
    }
    join $words
}

proc sweep::write_rst {path result} {
    variable order
    set sizes [dict get $result sizes]
    set prediction [dict get $result predictions tt]
    set levels [dict create M1 if1 M2 if2 M3 if3 M8 if8 M9 if9]
    set rows [list {Device Model {W (um)} {L (um)} Segments Units i_f}]
    foreach name $order {
        dict with sizes $name {
            set level [expr {[dict exists $levels $name] ? [format %.3g [dict get $prediction [dict get $levels $name]]] : "-"}]
            lappend rows [list $name $model $w $l $series $parallel $level]
        }
    }
    set widths {}
    foreach column [lindex $rows 0] {
        lappend widths 0
    }
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Candidates of every point, the feasible ones simulated; returns {results seconds}
proc sweep::evaluate {spec limits acm models folder jobs batch progress} {
    set coefficients {}
    foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set coefficients $model [mismatch::coefficient [dict get $acm mismatch] $model]
    }
    dict set spec sizing coefficients $coefficients

    set sizing [dict get $spec sizing]
    set results {}
    set index 0
    foreach k [points $spec] {
        foreach m [dict get $sizing mirror_series] {
            foreach w [dict get $sizing mirror_width] {
                foreach scale [dict get $sizing pair_scale] {
                    foreach d [dict get $sizing degeneration_segments] {
                        foreach r [dict get $sizing output_ratio] {
                            foreach c [dict get $sizing cascode_sizes] {
                                foreach bias [dict get $sizing bias_series] {
                                    set result [size::candidate $acm $spec $limits $k {} \
                                        [dict create m $m w $w scale $scale d $d r $r c $c bias $bias]]
                                    dict set result index $index
                                    dict set result scale $scale
                                    lappend results $result
                                    incr index
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    if {$progress ne ""} {
        {*}$progress "[llength $results] points predicted, [llength [feasible $results]] feasible"
    }

    # headroom from a batched op of every point the predictions let through, then the full
    # operating points and sweeps of the best predicted
    set seconds [dict create dc 0.0 startup 0.0 headroom 0.0 dc_runs 0 startup_runs 0]
    set count [dict get $sizing simulated_candidates]
    set results [select $results [expr {5 * $count}] [dict get $sizing budgets] shortlisted]
    set results [check_headroom $spec $limits $models $folder $jobs $results seconds]
    set results [select $results $count [dict get $sizing budgets] selected]
    if {$progress ne ""} {
        {*}$progress "[llength [selected $results]] points with headroom chosen to simulate"
    }
    set results [simulate_dc $spec $limits $models $folder $jobs $batch $progress $results seconds]

    # The predicted VREF slope misses the simulated one by a steady amount (design review R21),
    # so every simulated point gets one sibling whose k3 takes the simulated slope to zero.
    set count [llength $results]
    foreach result $results {
        if {![dict exists $result simulated tt vref_slope] || [dict exists $result refined_from]} {
            continue
        }
        set counts [dict get $result counts]
        set bias [expr {[size::vref_slope $acm $spec $counts] - [dict get $result simulated tt vref_slope]}]
        set k3 [size::corrected_k3 $acm $spec $counts $bias]
        if {$k3 == [dict get $counts k3]} {
            continue
        }
        set sibling [size::candidate $acm $spec $limits [dict get $result k] [dict replace $counts k3 $k3]]
        # the sibling moves the predicted slope off zero by the bias on purpose, so its predicted
        # temperature rows do not judge it; the simulation does
        dict set sibling reasons [lsearch -all -inline -not -glob [dict get $sibling reasons] "row vref_temperature_coefficient *"]
        dict set sibling index $count
        dict set sibling scale [dict get $result scale]
        dict set sibling refined_from [dict get $result index]
        dict set sibling selected 1
        lappend results $sibling
        incr count
    }
    set results [check_headroom $spec $limits $models $folder $jobs $results seconds]
    set results [simulate_dc $spec $limits $models $folder $jobs $batch $progress $results seconds]

    # The start-up bench on the best-ranked points only, because a start-up run costs as much as
    # a whole batch of operating points
    set ranked [lsort -integer -index 1 [lsort -real -index 2 [lmap result $results {
        if {[llength [dict get $result reasons]] > 0 || ![dict exists $result simulated_sigma_vref]} continue
        list [dict get $result index] [llength [dict get $result simulated_design]] [rank $result]
    }]]]
    # Half go by that rank and half by the slowest sample's start-up as the predicted t99 and the
    # simulated sigma of ln IREF give it, because no point has met both budgets and the lowest
    # sigmas start slowest
    set budgets [dict get $spec sizing budgets]
    set count [dict get $spec sizing startup_candidates]
    set slowest [lsort -real -index 1 [lmap result $results {
        if {[llength [dict get $result reasons]] > 0 || ![dict exists $result simulated_sigma_vref]} continue
        set corner [dict get $budgets startup_corner]
        list [dict get $result index] [expr {[dict get $result predictions $corner t99_us] \
            * exp([dict get $budgets samples_z] * [dict get $result simulated $corner sigma_lniref])}]
    }]]
    set chosen [lmap entry [lrange $ranked 0 [expr {($count + 1) / 2 - 1}]] {lindex $entry 0}]
    foreach entry $slowest {
        if {[llength $chosen] >= $count} {
            break
        }
        if {[lindex $entry 0] ni $chosen} {
            lappend chosen [lindex $entry 0]
        }
    }
    set candidates [lmap candidate [feasible $results] {
        if {[lindex $candidate 0] ni $chosen} continue
        set candidate
    }]
    if {[llength $candidates] > 0} {
        lassign [simulate_startup $spec $limits $models $folder $candidates $jobs $progress] starts more
        dict set seconds startup $more
        dict set seconds startup_runs [expr {[llength $candidates] * [llength [startup_corners $spec]]}]
        set results [lmap result $results {
            set index [dict get $result index]
            if {[dict exists $starts $index]} {
                set failed [lmap {corner start} [dict get $starts $index] {
                    expr {[lindex $start 0] eq "error" ? "$corner: start-up: [lindex $start 1]" : [continue]}
                }]
                dict lappend result reasons {*}$failed
            }
            if {[dict exists $starts $index] && [llength $failed] == 0} {
                dict for {corner start} [dict get $starts $index] {
                    lassign $start t99 stopped points
                    set key [expr {$corner in [dict get $spec sizing corners] ? "simulated" : "startup_only"}]
                    dict set result $key $corner t99_us $t99
                    dict set result $key $corner points $points
                    if {$stopped} {
                        dict lappend result reasons "$corner: the start-up run reached [dict get $spec sizing startup_points] time points"
                    }
                }
                dict set result complete 1
                set result [score $result $limits [dict get $spec sizing budgets]]
                dict set result trim_shortfall [trim_shortfall $acm $spec $limits $result]
            }
            set result
        }]
    }
    return [list $results $seconds]
}

# Operating points and sweeps of the feasible points not simulated yet; adds the run time
# to the caller's seconds
proc sweep::simulate_dc {spec limits models folder jobs batch progress results seconds_name} {
    upvar 1 $seconds_name seconds
    set candidates [lmap candidate [selected $results] {
        set index [lindex $candidate 0]
        if {[dict exists [lindex $results $index] simulated]} continue
        set candidate
    }]
    if {[llength $candidates] == 0} {
        return $results
    }
    lassign [simulate $spec $limits $models $folder $candidates $jobs $batch $progress] simulated dc
    dict set seconds dc [expr {[dict get $seconds dc] + $dc}]
    dict incr seconds dc_runs [expr {[llength [dict get $spec sizing corners]] * int(ceil([llength $candidates] / double($batch)))}]
    lmap result $results {
        set index [dict get $result index]
        if {[dict exists $simulated $index]} {
            set figures {}
            dict for {corner values} [dict get $simulated $index] {
                if {[dict exists $values error]} {
                    dict lappend result reasons "$corner: simulated: [dict get $values error]"
                } else {
                    dict set figures $corner $values
                }
            }
            dict set result simulated $figures
            if {[llength [dict get $result reasons]] == 0} {
                set result [score $result $limits [dict get $spec sizing budgets]]
            }
        }
        set result
    }
}

# The batched op at the headroom corners of every feasible point not checked yet; a point
# without 4 U_T on every device becomes infeasible
proc sweep::check_headroom {spec limits models folder jobs results seconds_name} {
    upvar 1 $seconds_name seconds
    set candidates [lmap candidate [feasible $results] {
        set result [lindex $results [lindex $candidate 0]]
        if {[dict exists $result headroom] || !([dict exists $result shortlisted] || [dict exists $result selected])} continue
        set candidate
    }]
    if {[llength $candidates] == 0} {
        return $results
    }
    lassign [headroom::simulate $spec $limits $models $folder $candidates $jobs] voltages more
    dict set seconds headroom [expr {[dict get $seconds headroom] + $more}]
    lmap result $results {
        set index [dict get $result index]
        if {[dict exists $voltages $index]} {
            lassign [headroom::judge $spec $limits [dict get $voltages $index]] figures reasons
            dict set result headroom $figures
            foreach reason $reasons {
                dict lappend result reasons "headroom: $reason"
            }
        }
        set result
    }
}

# predicted {worst sigma of VREF, t99 of the slowest sample} of a point
proc sweep::predicted_front_figures {result budgets} {
    set sigma 0.0
    dict for {corner prediction} [dict get $result predictions] {
        set sigma [expr {max($sigma, [dict get $prediction sigma_vref])}]
    }
    set t99 [size::t99_mismatch $budgets [dict get $result predictions [dict get $budgets startup_corner]]]
    list $sigma $t99
}

# Indices of the points of figures {index {a b}} that no other point beats in both, in
# rising order of a
proc sweep::front {figures} {
    set sorted [lsort -real -index 1 [lsort -real -index 2 [lmap {index pair} $figures {list $index {*}$pair}]]]
    set front {}
    set best Inf
    foreach entry $sorted {
        lassign $entry index a b
        if {$b < $best} {
            lappend front $index
            set best $b
        }
    }
    return $front
}

# Marks at most count feasible points with mark: the predicted front of sigma against the
# slowest sample's start-up, then the next fronts, a front too long for the count thinned evenly.
# Only points whose headroom was simulated can be selected.
proc sweep::select {results count budgets mark} {
    set left {}
    foreach result $results {
        if {[llength [dict get $result reasons]] == 0 && ($mark ne "selected" || [dict exists $result headroom])} {
            dict set left [dict get $result index] [predicted_front_figures $result $budgets]
        }
    }
    set chosen {}
    while {[llength $chosen] < $count && [dict size $left] > 0} {
        set layer [front $left]
        set room [expr {$count - [llength $chosen]}]
        if {[llength $layer] > $room} {
            set step [expr {double([llength $layer] - 1) / max($room - 1, 1)}]
            set thinned {}
            for {set position 0} {$position < $room} {incr position} {
                lappend thinned [lindex $layer [expr {round($position * $step)}]]
            }
            set layer [lsort -unique -integer $thinned]
        }
        lappend chosen {*}$layer
        foreach index $layer {
            dict unset left $index
        }
    }
    lmap result $results {
        if {[dict get $result index] in $chosen} {
            dict set result $mark 1
        }
        set result
    }
}

proc sweep::selected {results} {
    set candidates {}
    foreach result $results {
        if {[llength [dict get $result reasons]] == 0 && [dict exists $result selected]} {
            lappend candidates [list [dict get $result index] [dict get $result sizes] [dict get $result predictions]]
        }
    }
    return $candidates
}

proc sweep::feasible {results} {
    set candidates {}
    foreach result $results {
        if {[llength [dict get $result reasons]] == 0} {
            lappend candidates [list [dict get $result index] [dict get $result sizes] [dict get $result predictions]]
        }
    }
    return $candidates
}

# margins of the simulated figures, where a missed row makes the point infeasible, and the
# design budgets that the simulation misses
proc sweep::score {result limits budgets} {
    set margins [size::margins $limits [dict get $result simulated] [dict get $result area]]
    if {[dict exists $result startup_only]} {
        set limit [dict get $limits specs startup_time max]
        dict for {corner figures} [dict get $result startup_only] {
            dict set margins "startup_time $corner" [expr {($limit - [dict get $figures t99_us]) / double($limit)}]
        }
    }
    # The start-up runs on the schematic, and the extracted layout has started up to a fifth
    # slower at the cold corners, so those margins give up the guard first.
    if {[dict exists $budgets startup_guard]} {
        dict for {key margin} $margins {
            if {[lindex $key 0] eq "startup_time"} {
                dict set margins $key [expr {$margin - [dict get $budgets startup_guard]}]
            }
        }
    }
    lassign [size::worst $margins] key margin
    dict set result simulated_margin $margin
    dict set result simulated_worst $key
    if {$margin < 0} {
        dict lappend result reasons "simulated: row $key missed"
    }
    set misses {}
    set worst 0.0
    dict for {corner figures} [dict get $result simulated] {
        set sigma [dict get $figures sigma_vref]
        set worst [expr {max($worst, $sigma)}]
        if {$sigma > [dict get $budgets sigma_vref]} {
            lappend misses [format "%s: simulated sigma VREF %.2f %%" $corner $sigma]
        }
    }
    dict set result simulated_sigma_vref $worst
    set corner [dict get $budgets startup_corner]
    set figures [dict get $result simulated $corner]
    if {[dict get $figures sigma_lniref] > [dict get $budgets sigma_lniref]} {
        lappend misses [format "%s: simulated sigma ln IREF %.3f" $corner [dict get $figures sigma_lniref]]
    }
    if {[dict exists $figures t99_us]} {
        set t99 [size::t99_mismatch $budgets $figures]
        dict set result simulated_t99_mismatch $t99
        if {$t99 > [dict get $budgets t99_us]} {
            lappend misses [format "%s: simulated t99 of the slowest sample %.0f us" $corner $t99]
        }
    }
    dict set result simulated_design $misses
    return $result
}

# The spread that the trim, chosen from the predictions alone, leaves uncovered over the corners
# (V); a point without a trim design gets Inf
proc sweep::trim_shortfall {acm spec limits result} {
    set counts [dict get $result counts]
    if {[catch {
        trim::choose $acm $counts $spec [trim::base $acm $spec $limits $counts [dict get $result predictions]] $limits
    } chosen]} {
        return Inf
    }
    dict get $chosen shortfall
}

# {class shortfall value} of a complete point, smaller is better
proc sweep::preference {result} {
    set shortfall [expr {[dict exists $result trim_shortfall] ? [dict get $result trim_shortfall] : Inf}]
    if {[llength [dict get $result simulated_design]] == 0} {
        return [list 0 $shortfall [expr {-[dict get $result simulated_margin]}]]
    }
    set misses [join [dict get $result simulated_design]]
    if {![string match "*t99*" $misses]} {
        return [list 1 $shortfall [dict get $result simulated_sigma_vref]]
    }
    return [list 2 $shortfall [dict get $result simulated_sigma_vref]]
}

# Within a class the trim's shortfall decides, because the trimmed VREF error of the
# specification follows it; shortfalls within the trim's tolerance count as equal
proc sweep::better {first second {tolerance 2e-3}} {
    lassign $first class shortfall value
    lassign $second other_class other_shortfall other_value
    if {$class != $other_class} {
        return [expr {$class < $other_class}]
    }
    set same [expr {$shortfall == $other_shortfall
        || ($shortfall != Inf && $other_shortfall != Inf && abs($shortfall - $other_shortfall) <= $tolerance)}]
    if {!$same} {
        return [expr {$shortfall < $other_shortfall}]
    }
    expr {$value < $other_value}
}

# order of a simulated point before its start-up run: the largest margin among the points that
# meet the design budgets, otherwise the least sigma of VREF
proc sweep::rank {result} {
    if {[llength [dict get $result simulated_design]] == 0} {
        return [expr {-[dict get $result simulated_margin]}]
    }
    return [dict get $result simulated_sigma_vref]
}

# Among the points that meet every row: those that also meet the design budgets, else those
# within the start-up budget, else the rest; within each, the least spread left to the trim, then
# the largest margin or the least sigma of VREF. The nearest infeasible point when none meets
# the rows.
proc sweep::choose {results} {
    set best {}
    set nearest {}
    foreach result $results {
        set reasons [llength [dict get $result reasons]]
        if {$reasons == 0} {
            if {![dict exists $result complete]} {
                continue
            }
            if {$best eq "" || [better [preference $result] [preference $best]]} {
                set best $result
            }
            continue
        }
        set margin [expr {[dict exists $result margin] ? [dict get $result margin] : -Inf}]
        if {$nearest eq "" || $reasons < [lindex $nearest 0]
                || ($reasons == [lindex $nearest 0] && $margin > [lindex $nearest 1])} {
            set nearest [list $reasons $margin $result]
        }
    }
    return [list $best [lindex $nearest 2]]
}

# A progress callback for run::ngspice that reports a corner once all its runs are done
proc sweep::corner_progress {spec count what progress {corners ""}} {
    variable remaining
    set remaining [dict create]
    if {$corners eq ""} {
        set corners [dict get $spec sizing corners]
    }
    foreach corner $corners {
        dict set remaining $corner $count
    }
    return [list [namespace which finished] $what $progress]
}

proc sweep::finished {what progress line} {
    variable remaining
    if {![regexp {^([^-]+)-\S+: ngspice done in} $line -> corner] || ![dict exists $remaining $corner]} {
        error "cannot read the runner's line \"$line\""
    }
    dict incr remaining $corner -1
    if {[dict get $remaining $corner] == 0 && $progress ne ""} {
        {*}$progress "$corner: $what simulated"
    }
}

proc sweep::run {spec limits acm build jobs} {
    set folder [file join $build sweep]
    file mkdir $folder
    file delete -force [file join $folder sizes.tcl]
    set started [clock milliseconds]
    lassign [evaluate $spec $limits $acm [extract::models] [file join $folder runs] $jobs \
        [dict get $spec sizing batch] [list apply {{line} {puts "sweep: $line"; flush stdout}}]] results seconds
    lassign [choose $results] best nearest
    if {$best ne ""} {
        set results [lmap result $results {
            dict set result chosen [expr {[dict get $result index] == [dict get $best index]}]
        }]
    }
    table [file join $folder table.csv] $results
    write_front [file join $folder front.rst] $results
    set feasible [llength [lsearch -all -exact [lmap result $results {llength [dict get $result reasons]}] 0]]
    puts [format "sweep: %d points, %d feasible, %.1f s of ngspice for the headroom, %.1f s for the operating points and sweeps, %.1f s for the start-up, %.1f s in all" \
        [llength $results] $feasible [dict get $seconds headroom] [dict get $seconds dc] [dict get $seconds startup] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {$best eq ""} {
        set message "no point of the sweep is feasible"
        if {$nearest ne ""} {
            append message "; the nearest is K = [format %.3f [dict get $nearest k]]: [join [dict get $nearest reasons] {; }]"
        }
        error $message
    }
    set best [add_trim $acm $spec $limits $best $folder $jobs]
    write_sizes [file join $folder sizes.tcl] $best "tclsh tool/olive.tcl sweep"
    write_rst [file join $folder sizes.rst] $best
    puts [format "sweep: K = %.3f (M8 %d units, M9 %d), worst simulated margin %.1f %% on %s" \
        [dict get $best k] [dict get $best counts a] [dict get $best counts b] \
        [expr {100 * [dict get $best simulated_margin]}] [dict get $best simulated_worst]]
    if {[llength [dict get $best simulated_design]] > 0} {
        puts "sweep: no point meets the design budgets; the chosen one misses: [join [dict get $best simulated_design] {; }]"
    }
    set map [dict get $best trim]
    puts [format "sweep: trim on %s, %d fixed and %d bridged segments, units of %d to %d segments, nominal code %d, sense %+d" \
        [dict get $map device] [dict get $map fixed] [dict get $map bridge] [dict get $map unit] \
        [trim::unit_series [dict get $map unit] 0] [dict get $map nominal] [dict get $map sense]]
    foreach miss [dict get $best trim_design] {
        puts "sweep: trim misses $miss"
    }
    return $best
}

# The trim of the chosen core. The model's leverage of the trimmed device has come out a third
# below the simulation's, so the chosen design's code table is simulated at every corner, the
# predictions are mapped onto it, and the design is chosen again until it repeats (at most three
# rounds). The last simulated table judges the design; its devices join the sizes and its map goes
# to sizes.tcl.
proc sweep::add_trim {acm spec limits best folder jobs} {
    global nets
    set counts [dict get $best counts]
    set base [trim::base $acm $spec $limits $counts [dict get $best predictions]]
    set switch [dict get $spec sizing trim switch]
    set fits {}
    set previous ""
    set rounds {}
    for {set round 1} {$round <= 3} {incr round} {
        set result [trim::choose $acm $counts $spec $base $limits $fits]
        set design [dict get $result design]
        if {$previous ne "" && [dict get $previous design] eq $design} {
            break
        }
        set sizes [dict merge [dict get $best sizes] [trim::sizes $design $switch]]
        set map [trim::map $result]
        set simulated [simulate_trim $spec $limits [extract::models] [file join $folder trim-$round] $sizes \
            [dict merge $nets [trim_nets $map]] [dict get $map sense] $jobs]
        set raw [trim::evaluate $counts $spec $design $base $limits]
        set fits [trim::fit $raw $simulated]
        lappend rounds [dict create design [dict remove $design model w l segment coefficient] fits $fits]
        set previous [dict create design $design simulated $simulated]
    }
    set design [dict get $previous design]
    set judged [trim::evaluate $counts $spec $design $base $limits {} [dict get $previous simulated]]
    dict set best sizes [dict merge [dict get $best sizes] [trim::sizes $design $switch]]
    dict set best trim [dict merge [trim::map $judged] [dict create rounds [llength $rounds] \
        scale [lmap {corner fit} [dict get [lindex $rounds end] fits] {list $corner [format %.3f [lindex [dict get $fit vref] 1]]}]]]
    dict set best trim_design [concat [dict get $judged reasons] [trim::misses $judged $limits]]

    # the predictions of sizes.tcl are those of the block as built, at the nominal code
    set key [dict get $trim::keys [dict get $design device]]
    set nominal [dict create [dict get $design device] [trim::count $design [dict get $judged nominal]]]
    set counts [dict replace $counts $key [dict get $nominal [dict get $design device]]]
    set trim [dict create sizes [trim::sizes $design $switch] device [dict get $design device]]
    dict for {corner prediction} [dict get $best predictions] {
        dict set best predictions $corner [size::predict $acm $spec $limits $counts $corner $trim]
    }

    dict set best headroom_supply [dict get $spec sizing headroom vdd]

    # PG, D8 and the degeneration's drop at the headroom supply, which the agreement test holds
    # against the schematic's op
    foreach corner [dict get $spec sizing headroom corners] {
        dict set best headroom_nodes $corner [dict get [size::predict $acm $spec $limits $counts $corner $trim] low_nodes]
    }
    return $best
}

# VREF and IREF of one trim design at every code and every corner: the candidate with its trim
# in a subcircuit, and the calibration deck that also lists every code
proc sweep::simulate_trim {spec limits models folder sizes connections sense jobs} {
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder olive_ref.spice]
    set channel [open $netlist w]
    puts $channel [join [list "* trim of the chosen point, written by tclsh tool/olive.tcl sweep" \
        ".subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0" {*}[subcircuit $sizes $connections] .ends] \n]
    close $channel
    set bench [calibrate::deck $sense 1]
    set runs {}
    dict for {corner entry} [dict get $limits corners] {
        set run_folder [file join $folder $corner]
        calibrate::prepare $run_folder [calibrate::run_deck $models [dict get $entry process] [dict get $entry vdd] \
            [dict get $entry temp] [dict get $entry params vref_target] "" [file normalize $netlist] $bench]
        lappend runs [list $corner $run_folder]
    }
    run::ngspice $runs $jobs
    set tables {}
    foreach run $runs {
        lassign $run corner run_folder
        set result [calibrate::read [file join $run_folder run.log] 1]
        dict set tables $corner vrefs [lmap code [lsort -integer [dict keys [dict get $result codes]]] {dict get $result codes $code}]
        dict set tables $corner irefs [lmap code [lsort -integer [dict keys [dict get $result irefs]]] {expr {1e-9 * [dict get $result irefs $code]}}]
    }
    return $tables
}

# Largest relative difference between two simulations of the same candidates
proc sweep::compare {first second} {
    set worst 0.0
    set count 0
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        error "the runs simulated other candidates"
    }
    dict for {index corners} $first {
        dict for {corner figures} $corners {
            if {![dict exists $second $index $corner]} {
                error "candidate $index has no $corner in the second run"
            }
            foreach key {iref vref supply} {
                set a [dict get $figures $key]
                set b [dict get $second $index $corner $key]
                set worst [expr {max($worst, abs($a - $b) / abs($b))}]
            }
            incr count
        }
    }
    return [list $count $worst]
}

# The sweep's batches against one ngspice run per candidate and corner, side by side
proc sweep::timing {spec limits acm build jobs} {
    set folder [file join $build sweep timing]
    set models [extract::models]
    set lines {}
    set simulated {}
    foreach {mode batch} [list batched [dict get $spec sizing batch] naive 1] {
        file delete -force [file join $folder $mode]
        set started [clock milliseconds]
        lassign [evaluate $spec $limits $acm $models [file join $folder $mode] $jobs $batch ""] results seconds
        set total [expr {([clock milliseconds] - $started) / 1000.0}]
        set candidates [llength [lsearch -all -exact [lmap result $results {dict exists $result simulated}] 1]]
        dict set simulated $mode [dict create {*}[concat {*}[lmap result $results {
            if {![dict exists $result simulated]} continue
            list [dict get $result index] [dict get $result simulated]
        }]]]
        lappend lines [format "%-8s %3d candidates: operating points and sweeps in %3d ngspice runs of at most %d candidates, %6.1f s; start-up in %3d runs, %6.1f s; %6.1f s in all" \
            $mode $candidates [dict get $seconds dc_runs] $batch [dict get $seconds dc] \
            [dict get $seconds startup_runs] [dict get $seconds startup] $total]
    }
    lassign [compare [dict get $simulated batched] [dict get $simulated naive]] count worst
    lappend lines [format "both gave the same IREF, VREF and supply current for %d candidate corners within %.1e, with at most %d ngspice runs at a time" \
        $count $worst $jobs]
    file mkdir $folder
    set channel [open [file join $folder timing.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}
