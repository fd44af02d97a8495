# olive extract: ACM parameters of every device, corner and temperature

namespace eval extract {
    variable boltzmann_over_q 8.617333262e-5
    variable n_limit 0.05
    variable isq_limit 0.10
}

proc extract::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set root $env(PDK_ROOT)
    set kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set models [file join $root $kit libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "kit $kit: no combined model library $models"
    }
    return $models
}

proc extract::thermal_voltage {temp} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp + 273.15)}]
}

# Writes one deck per run into folder/NAME/deck.sp; each run is {name corner temps devices}.
# Returns {name folder corner manifest} for each.
proc extract::write_decks {spec models folder runs} {
    set written {}
    foreach run $runs {
        lassign $run name corner temps devices
        set run_folder [file join $folder $name]
        file delete -force $run_folder
        file mkdir $run_folder
        lassign [deck::extraction $spec $models $corner $temps $devices] text manifest
        set channel [open [file join $run_folder deck.sp] w]
        puts -nonewline $channel $text
        close $channel
        lappend written [list $name $run_folder $corner $manifest]
    }
    return $written
}

# Runs the decks and reads them into {corner {temp {key {x y}}}}
proc extract::simulate {decks jobs} {
    set seconds [run::ngspice [lmap deck $decks {lrange $deck 0 1}] $jobs [list apply {{line} {puts "extract: $line"; flush stdout}}]]
    set data {}
    foreach deck $decks {
        lassign $deck name folder corner manifest
        dict for {temp sweeps} [parse::output [file join $folder run.log] $corner $manifest] {
            dict for {key curve} $sweeps {
                if {[dict exists $data $corner $temp $key]} {
                    error "$name: sweep $key at $temp C was also read from another run"
                }
                dict set data $corner $temp $key $curve
            }
        }
    }
    return [list $data $seconds]
}

proc extract::curve {data corner temp key} {
    if {![dict exists $data $corner $temp $key]} {
        error "no sweep $key at $corner, $temp C"
    }
    return [dict get $data $corner $temp $key]
}

# Both fits and V_T(V_DS) of one device at one corner and temperature
proc extract::device {spec data corner temp device} {
    set extraction [dict get $spec extraction]
    set size [dict get $extraction devices $device]
    set s [expr {double([dict get $size w]) / [dict get $size l]}]
    set vs [dict get $size vs]
    set ut [thermal_voltage $temp]
    set window [dict get $extraction window]

    set base ""
    foreach drain [dict get $extraction vds] {
        if {abs($drain - [dict get $size vds]) < 1e-9} {
            set base $drain
        }
    }
    if {$base eq ""} {
        error "$device: its VDS [dict get $size vds] is not one of the swept [dict get $extraction vds]"
    }
    lassign [curve $data $corner $temp "$device idvg $base"] vg id

    set gmid [acm::fit_gmid $vg $id $s $vs $ut]
    set primary [acm::fit_primary $vg $id $s $vs [expr {$vs + $base}] $ut $window \
        [dict filter $gmid key n isq vt0]]

    set drains {}
    set thresholds {}
    foreach drain [dict get $extraction vds] {
        lassign [curve $data $corner $temp "$device idvg $drain"] vg id
        lappend drains $drain
        lappend thresholds [acm::fit_vt0 $vg $id $s $vs [expr {$vs + $drain}] $ut $window $primary]
    }
    set line [acm::fit_line $drains $thresholds]

    return [dict create \
        model [dict get $size model] w [dict get $size w] l [dict get $size l] vs $vs vds $base ut $ut \
        n [dict get $primary n] isq [dict get $primary isq] vt0 [dict get $primary vt0] \
        rms [dict get $primary rms] points [dict get $primary points] \
        gmid [dict filter $gmid key n isq vt0 plateau] \
        vconst [dict get $line intercept] beta [expr {-[dict get $line slope]}] \
        vt_vds [concat {*}[lmap drain $drains threshold $thresholds {list $drain $threshold}]]]
}

# Relative output conductance, plain and cascoded, in %/V
proc extract::output {spec data corner temp case} {
    set output [dict get $spec extraction output $case]
    set result [dict create device [dict get $output device] current [dict get $output current]]
    foreach kind {plain cascode} {
        if {$kind eq "cascode" && ![dict exists $output cascode]} {
            continue
        }
        lassign [curve $data $corner $temp "$case idvd $kind"] vd id
        dict set result $kind [expr {100 * [acm::rel_slope $vd $id]}]
        if {$kind eq "plain" && [dict exists $output at]} {
            dict set result local [expr {100 * [local_slope $vd $id [dict get $output at]]}]
        }
    }
    return $result
}

# Relative slope of the points within one step either side of a drain voltage. A weakly inverted
# device is far steeper near its saturation edge than the regression over the whole sweep says.
proc extract::local_slope {vd id at} {
    set x {}
    set y {}
    set step [expr {[lindex $vd 1] - [lindex $vd 0]}]
    foreach v $vd i $id {
        if {abs($v - $at) <= 1.01 * $step} {
            lappend x $v
            lappend y $i
        }
    }
    if {[llength $x] < 2} {
        error "no two points of the sweep lie within $step V of $at V"
    }
    acm::rel_slope $x $y
}

proc extract::analyse {spec data} {
    set acm {}
    foreach corner [dict get $spec corners] {
        if {![dict exists $data $corner]} {
            error "no output for corner $corner"
        }
        foreach temp [dict get $spec temps] {
            if {![dict exists $data $corner $temp]} {
                error "no output for corner $corner at $temp C"
            }
            foreach device [dict keys [dict get $spec extraction devices]] {
                if {[catch {device $spec $data $corner $temp $device} result]} {
                    error "$device at $corner, $temp C: $result"
                }
                dict set acm $corner devices $device $temp $result
            }
            foreach case [dict keys [dict get $spec extraction output]] {
                dict set acm $corner output $case $temp [output $spec $data $corner $temp $case]
            }
        }
    }
    return $acm
}

# dV_T0/dT of the primary fit over the temperatures, in V/K
proc extract::vt0_slope {acm corner device temps} {
    set values [lmap temp $temps {dict get $acm $corner devices $device $temp vt0}]
    dict get [acm::fit_line $temps $values] slope
}

# Differences of the gm/ID fit from the primary fit beyond the limits: a list of messages
proc extract::disagreements {result} {
    variable n_limit
    variable isq_limit
    set messages {}
    foreach {key limit} [list n $n_limit isq $isq_limit] {
        set primary [dict get $result $key]
        set second [dict get $result gmid $key]
        if {![string is double -strict $primary] || ![string is double -strict $second] || $primary <= 0} {
            error "cannot compare $key: \"$primary\" and \"$second\""
        }
        set difference [expr {($second - $primary) / $primary}]
        if {abs($difference) > $limit} {
            lappend messages [format "%s differs by %+.1f %%, more than %g %%" $key [expr {100 * $difference}] [expr {100 * $limit}]]
        }
    }
    return $messages
}

proc extract::figure {value} {
    return [format %.6g $value]
}

proc extract::write_tcl {folder acm} {
    dict for {corner parameters} $acm {
        set channel [open [file join $folder $corner.tcl] w]
        puts $channel "# Generated by tclsh tool/olive.tcl extract: ACM parameters at corner $corner"
        puts $channel [list dict set acm $corner $parameters]
        close $channel
    }
}

proc extract::write_csv {folder acm} {
    set channel [open [file join $folder params.csv] w]
    puts $channel "device,model,w_um,l_um,vs_v,vds_v,corner,temp_c,n,isq_na,vt0_v,n_gmid,isq_gmid_na,vt0_gmid_v,vconst_v,beta,fit_rms,fit_points"
    dict for {corner parameters} $acm {
        dict for {device temps} [dict get $parameters devices] {
            dict for {temp result} $temps {
                dict with result {
                    puts $channel [join [list $device $model $w $l $vs $vds $corner $temp [figure $n] \
                        [figure [expr {$isq * 1e9}]] [figure $vt0] [figure [dict get $gmid n]] \
                        [figure [expr {[dict get $gmid isq] * 1e9}]] [figure [dict get $gmid vt0]] \
                        [figure $vconst] [figure $beta] [figure $rms] $points] ,]
                }
            }
        }
    }
    close $channel

    set channel [open [file join $folder output.csv] w]
    puts $channel "case,device,corner,temp_c,current_na,plain_pct_per_v,cascode_pct_per_v,local_pct_per_v"
    dict for {corner parameters} $acm {
        dict for {case temps} [dict get $parameters output] {
            dict for {temp result} $temps {
                set cascode [expr {[dict exists $result cascode] ? [figure [dict get $result cascode]] : ""}]
                set local [expr {[dict exists $result local] ? [figure [dict get $result local]] : ""}]
                puts $channel [join [list $case [dict get $result device] $corner $temp \
                    [figure [expr {[dict get $result current] * 1e9}]] [figure [dict get $result plain]] $cascode $local] ,]
            }
        }
    }
    close $channel
}

proc extract::runs {spec split} {
    set runs {}
    foreach corner [dict get $spec corners] {
        if {!$split} {
            lappend runs [list $corner $corner [dict get $spec temps] [dict keys [dict get $spec extraction devices]]]
            continue
        }
        foreach device [dict keys [dict get $spec extraction devices]] {
            foreach temp [dict get $spec temps] {
                lappend runs [list $corner-$device-$temp $corner [list $temp] [list $device]]
            }
        }
    }
    return $runs
}

proc extract::run {spec build jobs} {
    set models [models]
    set folder [file join $build acm]
    file mkdir $folder
    set decks [write_decks $spec $models [file join $folder runs] [runs $spec 0]]
    lassign [simulate $decks $jobs] data seconds
    puts "extract: [llength $decks] ngspice runs in [format %.1f $seconds] s"
    set acm [analyse $spec $data]
    write_tcl $folder $acm
    write_csv $folder $acm
    report::write [file join $folder acm_parameters.rst] $spec $acm
    return $acm
}

# Compares two readings of the same sweeps; returns {sweeps worst}, the worst being the largest
# relative difference of a current. The last printed digit may differ where a deck's matrix
# holds other devices, so currents may differ by 1e-5.
proc extract::compare {first second} {
    set count 0
    set worst 0.0
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        error "the runs hold other corners: [dict keys $first] and [dict keys $second]"
    }
    dict for {corner temps} $first {
        if {[lsort [dict keys $temps]] ne [lsort [dict keys [dict get $second $corner]]]} {
            error "the runs hold other temperatures at $corner"
        }
        dict for {temp sweeps} $temps {
            if {[lsort [dict keys $sweeps]] ne [lsort [dict keys [dict get $second $corner $temp]]]} {
                error "the runs hold other sweeps at $corner, $temp C"
            }
            dict for {key curve} $sweeps {
                lassign $curve x1 y1
                lassign [dict get $second $corner $temp $key] x2 y2
                if {[llength $x1] != [llength $x2]} {
                    error "sweep $key at $corner, $temp C has [llength $x1] and [llength $x2] points"
                }
                foreach a $x1 b $x2 c $y1 d $y2 {
                    set worst [expr {max($worst, abs($c - $d) / $d)}]
                    if {abs($a - $b) > 1e-9 || abs($c - $d) > 1e-5 * $d} {
                        error "sweep $key at $corner, $temp C differs between the runs at $a V"
                    }
                }
                incr count
            }
        }
    }
    return [list $count $worst]
}

# The same sweeps once per corner and once per device and temperature, side by side
proc extract::timing {spec build jobs} {
    set models [models]
    set folder [file join $build acm timing]
    set lines {}
    set results {}
    foreach {mode split} {combined 0 split 1} {
        set decks [write_decks $spec $models [file join $folder $mode] [runs $spec $split]]
        lassign [simulate $decks $jobs] data seconds
        dict set results $mode $data
        lappend lines [format "%-9s %3d ngspice runs, %3d model loads, %7.1f s wall time" \
            $mode [llength $decks] [llength $decks] $seconds]
    }
    lassign [compare [dict get $results combined] [dict get $results split]] count worst
    lappend lines [format "both gave the same %d sweeps within %.1e of the current, with at most %d ngspice runs at a time" \
        $count $worst $jobs]
    set channel [open [file join $folder timing.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}
