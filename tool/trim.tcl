# olive trim: four binary units beside the lower part of one self-cascode device, their code table at
# every corner, and what the codes do to IREF, the supply current and the start-up

namespace eval trim {
    # port of each bit, most significant first; bit b's unit has unit << (3 - b) segments in series
    variable ports {TRIM3 TRIM2 TRIM1 TRIM0}
    variable keys {M1 k1 M2 k2}
}

proc trim::unit_series {unit bit} {
    expr {$unit << (3 - $bit)}
}

# Series count of the trimmed device at a code, in segments. The bridged segments are in parallel
# with the units that are on, each scaled by its switch, and with the leakage of the off switches.
# corrections: {on {BIT factor} leak {BIT conductance}}, conductances in 1 / segments
proc trim::count {design code {corrections {}}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code \"$code\" is not 0 to 15"
    }
    set conductance [expr {1.0 / [dict get $design bridge]}]
    foreach bit {3 2 1 0} {
        if {($code >> $bit) & 1} {
            set factor [expr {[dict exists $corrections on $bit] ? [dict get $corrections on $bit] : 1.0}]
            set conductance [expr {$conductance + $factor / [unit_series [dict get $design unit] $bit]}]
        } elseif {[dict exists $corrections leak $bit]} {
            set conductance [expr {$conductance + [dict get $corrections leak $bit]}]
        }
    }
    expr {[dict get $design fixed] + 1.0 / $conductance}
}

# Drain and source nodes of a trimmed device, and the tap between its fixed and bridged parts
proc trim::nodes {device fixed} {
    switch -- $device {
        M1 {set ends {VREF N1}}
        M2 {set ends {N1 N2}}
        default {error "the trim goes on M1 or M2, not \"$device\""}
    }
    lassign $ends drain source
    set tap [expr {$fixed == 0 ? $drain : "${device}_$fixed"}]
    return [list $drain $source $tap]
}

# Switch corrections at one corner from the core's operating point: the on-switch in series with a
# unit, and the off-switch leaking across the bridged part, both from the stack device's ACM fit
proc trim::corrections {conditions point design switch vdd} {
    set ut [dict get $conditions ut]
    set stack [dict get $conditions stack]
    set n [dict get $stack n]
    set isq [dict get $stack isq]
    set vt0 [dict get $stack vt0]
    set ratio [expr {double([dict get $switch w]) / [dict get $switch l]}]
    set segment [dict get $design segment]

    if {[dict get $design device] eq "M2"} {
        set vs [dict get $point vn2]
        set vdevice [expr {[dict get $point vn1] - [dict get $point vn2]}]
        set level [dict get $point if2]
        set current [expr {2.0 * [dict get $point iref]}]
    } else {
        set vs [dict get $point vn1]
        set vdevice [expr {[dict get $point vref] - [dict get $point vn1]}]
        set level [dict get $point if1]
        set current [dict get $point iref]
    }
    set bridge [dict get $design bridge]
    set vbridge [expr {$vdevice * $bridge / double($bridge + [dict get $design fixed])}]

    # triode conductance at small V_DS: I_S 2 (sqrt(1 + i_f) - 1) / U_T
    set on_level [acm::Finv [expr {(($vdd - $vt0) / $n - $vs) / $ut}]]
    set gswitch [expr {$isq * $ratio * 2.0 * (sqrt(1.0 + $on_level) - 1.0) / $ut}]
    set gsegment [expr {$isq * $segment * 2.0 * (sqrt(1.0 + $level) - 1.0) / $ut}]

    set off [expr {-$vt0 / $n - $vs}]
    set ileak [expr {$isq * $ratio * ([acm::Finv [expr {$off / $ut}]] - [acm::Finv [expr {($off - $vbridge) / $ut}]])}]

    set corrections [dict create on {} leak {} switch_ohm [expr {1.0 / $gswitch}] leak_a $ileak]
    foreach bit {3 2 1 0} {
        set gunit [expr {$gsegment / [unit_series [dict get $design unit] $bit]}]
        dict set corrections on $bit [expr {1.0 / (1.0 + $gunit / $gswitch)}]
        dict set corrections leak $bit [expr {$ileak / $current / $bridge}]
    }
    return $corrections
}

# sigma of ln I of the unit of each bit from the kit's coefficient, at the device's level
proc trim::unit_sigma {conditions design coefficient level} {
    set stack [dict get $conditions stack]
    set gm [size::gm_over_id [dict get $stack n] [dict get $conditions ut] $level]
    set sigma {}
    foreach bit {3 2 1 0} {
        set area [expr {[dict get $design w] * [dict get $design l] * [unit_series [dict get $design unit] $bit]}]
        dict set sigma $bit [expr {$gm * $coefficient / sqrt($area)}]
    }
    return $sigma
}

# Code table of one corner: VREF and IREF at the sixteen codes
proc trim::table {conditions counts spec design corrections} {
    set key [dict get $trim::keys [dict get $design device]]
    set vrefs {}
    set irefs {}
    for {set code 0} {$code < 16} {incr code} {
        set point [size::solve $conditions [dict replace $counts $key [count $design $code $corrections]] $spec]
        lappend vrefs [dict get $point vref]
        lappend irefs [dict get $point iref]
    }
    return [list $vrefs $irefs]
}

# Spread of VREF from the units' own mismatch at each code: each unit that is on moves VREF by its
# own step times its sigma of ln I
proc trim::unit_spread {vrefs sigma} {
    set spread {}
    for {set code 0} {$code < 16} {incr code} {
        set sum 0.0
        foreach bit {3 2 1 0} {
            if {($code >> $bit) & 1} {
                set step [expr {[lindex $vrefs $code] - [lindex $vrefs [expr {$code - (1 << $bit)}]]}]
                set sum [expr {$sum + pow($step * [dict get $sigma $bit], 2)}]
            }
        }
        lappend spread [expr {sqrt($sum)}]
    }
    return $spread
}

# How one corner's table serves its untrimmed spread. A sample whose VREF at the nominal code is
# off by d lands within the allowance on code c when d lies within the allowance of target - V(c).
# Every d within +/- reach must land on some code other than the two ends, which stay spare.
# Returns the largest step, the largest step between the codes that the spread uses, the
# allowance after the units' mismatch, and what the spread leaves uncovered in V: low where the
# table does not reach down far enough, high where it does not reach up, and gaps between codes.
proc trim::coverage {vrefs spread nominal target landing z sigma_v} {
    set steps {}
    for {set code 1} {$code < 16} {incr code} {
        lappend steps [expr {[lindex $vrefs $code] - [lindex $vrefs [expr {$code - 1}]]}]
    }
    set rising [expr {[lindex $steps 0] > 0}]
    foreach step $steps {
        if {($step > 0) != $rising || $step == 0} {
            return [dict create monotonic 0]
        }
    }
    set largest [tcl::mathfunc::max {*}[lmap step $steps {expr {abs($step)}}]]
    set allowance [expr {$landing * $target - $z * [tcl::mathfunc::max {*}$spread]}]
    set reach [expr {$z * $sigma_v}]

    # landing intervals of the inner codes in d, lowest first
    set intervals {}
    set used {}
    for {set code 1} {$code <= 14} {incr code} {
        set centre [expr {$target - [lindex $vrefs $code]}]
        lappend intervals [list [expr {$centre - $allowance}] [expr {$centre + $allowance}]]
        if {$centre + $allowance >= -$reach && $centre - $allowance <= $reach} {
            lappend used $code
        }
    }
    set intervals [lsort -real -index 0 $intervals]
    set position [expr {-$reach}]
    set high 0.0
    set gaps 0.0
    set started 0
    foreach interval $intervals {
        lassign $interval from to
        if {$from > $position && $position < $reach} {
            set piece [expr {min($from, $reach) - $position}]
            if {$started} {
                set gaps [expr {$gaps + $piece}]
            } else {
                set high [expr {$high + $piece}]
            }
        }
        if {$to > $position} {
            set position $to
            set started 1
        }
    }
    set low [expr {max(0.0, $reach - $position)}]

    set used_step 0.0
    if {[llength $used] > 0} {
        for {set code [tcl::mathfunc::min {*}$used]} {$code < [tcl::mathfunc::max {*}$used]} {incr code} {
            set used_step [expr {max($used_step, abs([lindex $steps $code]))}]
        }
    }
    return [dict create monotonic 1 sense [expr {$rising ? 1 : -1}] step $largest used_step $used_step \
        allowance $allowance low $low high $high gaps $gaps]
}

proc trim::nearest {vrefs target} {
    set best 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([lindex $vrefs $code] - $target) < abs([lindex $vrefs $best] - $target) - 1e-15} {
            set best $code
        }
    }
    return $best
}

# Every corner's table of one design, its coverage and the predictions at the extreme codes and at
# the code that the corner's own nominal sample calibrates to. base holds per corner: conditions,
# point, prediction (with sigma_vref in %, supply, iref and t99_us), vdd and target.
proc trim::evaluate {counts spec design base limits {fits {}} {given {}}} {
    set settings [dict get $spec sizing trim]
    set z [dict get $spec sizing budgets samples_z]
    set landing [expr {[dict get $settings landing] / 100.0}]
    set step_limit [expr {[dict get $settings step] / 100.0}]
    set coefficient [dict get $design coefficient]
    set result [dict create design $design corners {} reasons {}]
    set nominal ""

    # tt first: it fixes the nominal code
    set order [concat tt [lsearch -all -inline -not -exact [dict keys $base] tt]]
    foreach corner $order {
        dict with base $corner {}
        set corrections [corrections $conditions $point $design [dict get $settings switch] $vdd]
        if {[catch {table $conditions $counts $spec $design $corrections} tables]} {
            dict lappend result reasons "$corner: $tables"
            return $result
        }
        lassign $tables vrefs irefs
        if {[dict exists $given $corner]} {
            set vrefs [dict get $given $corner vrefs]
            set irefs [dict get $given $corner irefs]
        } elseif {[dict exists $fits $corner]} {
            lassign [dict get $fits $corner vref] offset scale
            set vrefs [lmap value $vrefs {expr {$offset + $scale * $value}}]
            lassign [dict get $fits $corner iref] offset scale
            set irefs [lmap value $irefs {expr {exp($offset + $scale * log($value))}}]
        }
        if {$nominal eq ""} {
            set nominal [nearest $vrefs $target]
            dict set result nominal $nominal
        }
        set level [dict get $point [expr {[dict get $design device] eq "M2" ? "if2" : "if1"}]]
        set spread [unit_spread $vrefs [unit_sigma $conditions $design $coefficient $level]]
        set sigma_v [expr {[dict get $prediction sigma_vref] / 100.0 * [lindex $vrefs $nominal]}]
        set cover [coverage $vrefs $spread $nominal $target $landing $z $sigma_v]
        if {![dict get $cover monotonic]} {
            dict lappend result reasons "$corner: VREF is not monotonic in the code"
            return $result
        }
        if {[dict get $cover used_step] > $step_limit * $target} {
            dict lappend result reasons [format "%s: largest step that the spread uses %.2f %% of the target, above %g %%" \
                $corner [expr {100.0 * [dict get $cover used_step] / $target}] [dict get $settings step]]
        }

        # side effects: IREF scales the supply current and, through the slow mode, the start-up
        set calibrated [nearest $vrefs $target]
        set core_iref [dict get $prediction iref]
        set codes {}
        foreach code [lsort -unique -integer [list 0 15 $nominal $calibrated]] {
            set iref [lindex $irefs $code]
            dict set codes $code [dict create vref [lindex $vrefs $code] iref $iref \
                supply [expr {[dict get $prediction supply] * $iref / $core_iref}] \
                t99_us [expr {[dict get $prediction t99_us] * $core_iref / $iref}]]
        }
        # leverage dVREF / d ln S of the trimmed device, from the nominal code to the next
        set next [expr {$nominal < 15 ? $nominal + 1 : $nominal - 1}]
        set leverage [expr {([lindex $vrefs $next] - [lindex $vrefs $nominal]) / \
            log([count $design $nominal $corrections] / [count $design $next $corrections])}]
        set supplies [lmap code [dict keys $codes] {dict get $codes $code supply}]
        dict set result corners $corner [dict merge $cover [dict create vrefs $vrefs irefs $irefs target $target \
            calibrated $calibrated codes $codes sigma_v $sigma_v leverage $leverage \
            worst_supply [tcl::mathfunc::max {*}$supplies] \
            switch_ohm [dict get $corrections switch_ohm] leak_a [dict get $corrections leak_a]]]
    }

    # the supply row takes the worst code at every corner
    set limit [expr {[dict get $limits specs supply_current max] * 1e-9}]
    dict for {corner entry} [dict get $result corners] {
        if {[dict get $entry worst_supply] > $limit} {
            dict lappend result reasons [format "%s: supply current %.1f nA at the worst code" \
                $corner [expr {1e9 * [dict get $entry worst_supply]}]]
        }
    }
    set shortfall 0.0
    dict for {corner entry} [dict get $result corners] {
        set shortfall [expr {$shortfall + [dict get $entry low] + [dict get $entry high] + [dict get $entry gaps]}]
    }
    dict set result shortfall $shortfall
    dict set result sense [dict get $result corners tt sense]
    return $result
}

# Per corner, the simulated code table against the predicted one of the same design: VREF as a
# line in the predicted VREF and ln IREF as a line in the predicted ln IREF. The slope of the first
# is how much the simulation's leverage exceeds the model's.
proc trim::fit {predicted simulated} {
    set fits {}
    dict for {corner entry} [dict get $predicted corners] {
        if {![dict exists $simulated $corner]} {
            continue
        }
        set line [acm::fit_line [dict get $entry vrefs] [dict get $simulated $corner vrefs]]
        dict set fits $corner vref [list [dict get $line intercept] [dict get $line slope]]
        set line [acm::fit_line [lmap value [dict get $entry irefs] {expr {log($value)}}] \
            [lmap value [dict get $simulated $corner irefs] {expr {log($value)}}]]
        dict set fits $corner iref [list [dict get $line intercept] [dict get $line slope]]
    }
    return $fits
}

# design misses of the calibrated codes, against the rows they would break
proc trim::misses {result limits} {
    set misses {}
    lassign [list [dict get $limits specs reference_current min] [dict get $limits specs reference_current max]] low high
    set t99 [dict get $limits specs startup_time max]
    dict for {corner entry} [dict get $result corners] {
        if {[dict get $entry low] > 0 || [dict get $entry high] > 0 || [dict get $entry gaps] > 0} {
            lappend misses [format "%s: the trim leaves %.1f mV below, %.1f mV above and %.1f mV between codes uncovered" \
                $corner [expr {1000 * [dict get $entry low]}] [expr {1000 * [dict get $entry high]}] \
                [expr {1000 * [dict get $entry gaps]}]]
        }
        set code [dict get $entry calibrated]
        set figures [dict get $entry codes $code]
        set iref [expr {1e9 * [dict get $figures iref]}]
        if {$iref < $low || $iref > $high} {
            lappend misses [format "%s: IREF %.2f nA at the calibrated code %d" $corner $iref $code]
        }
        if {[dict get $figures t99_us] > $t99} {
            lappend misses [format "%s: start-up %.0f us at the calibrated code %d" $corner [dict get $figures t99_us] $code]
        }
    }
    return $misses
}

# The best design for one core: every device, split and unit in the settings' ranges; among those
# whose steps and worst-code supply pass, the least shortfall, then the fewest unit segments
proc trim::choose {acm counts spec base limits {fits {}}} {
    set settings [dict get $spec sizing trim]
    set segment [size::segment $spec]
    set max [dict get $spec sizing max_segments]
    set designs {}
    set nearest ""
    foreach device [dict get $settings devices] {
        set key [dict get $trim::keys $device]
        lassign [dict get $settings fixed] fixed_low fixed_high
        lassign [dict get $settings bridge] bridge_low bridge_high
        lassign [dict get $settings unit] unit_low unit_high
        for {set fixed $fixed_low} {$fixed <= $fixed_high} {incr fixed} {
            for {set bridge $bridge_low} {$bridge <= $bridge_high} {incr bridge} {
                if {$fixed + $bridge > $max} {
                    continue
                }
                for {set unit $unit_low} {$unit <= $unit_high} {incr unit} {
                    if {[unit_series $unit 0] > $max} {
                        continue
                    }
                    set design [dict create device $device fixed $fixed bridge $bridge unit $unit \
                        model [dict get $segment model] w [dict get $segment w] l [dict get $segment l] \
                        segment [dict get $segment ratio] \
                        coefficient [mismatch::coefficient [dict get $acm mismatch] [dict get $segment model]]]
                    set result [evaluate $counts $spec $design $base $limits $fits]
                    if {![dict exists $result shortfall]} {
                        continue
                    }
                    set score [list [dict get $result shortfall] [expr {15 * $unit}] [expr {$fixed + $bridge}]]
                    dict set result score $score
                    if {[llength [dict get $result reasons]] > 0} {
                        if {$nearest eq "" || [lindex $score 0] < [lindex [dict get $nearest score] 0]} {
                            set nearest $result
                        }
                        continue
                    }
                    lappend designs $result
                }
            }
        }
    }
    # Shortfalls within the tolerance count as equal, because every unit segment adds gate
    # capacitance on VREF, which slows the start-up.
    set least [tcl::mathfunc::min Inf {*}[lmap result $designs {dict get $result shortfall}]]
    set best ""
    foreach result $designs {
        if {[dict get $result shortfall] > $least + [dict get $settings tolerance]} {
            continue
        }
        if {$best eq "" || [before [lrange [dict get $result score] 1 end] [lrange [dict get $best score] 1 end]]} {
            set best $result
        }
    }
    if {$best eq ""} {
        set message "no trim design keeps its steps and the worst-code supply current"
        if {$nearest ne ""} {
            append message "; the nearest: [join [dict get $nearest reasons] {; }]"
        }
        error $message
    }
    return $best
}

proc trim::before {first second} {
    foreach a $first b $second {
        if {abs($a - $b) > 1e-12} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

# base of evaluate at every corner of the specification: the core's solved point and its prediction
proc trim::base {acm spec limits counts predictions} {
    set base {}
    dict for {corner entry} [dict get $limits corners] {
        set conditions [core::conditions $acm [dict get $spec sizing] [dict get $entry process] [dict get $entry temp]]
        if {![dict exists $entry params vref_target]} {
            error "corner $corner has no vref_target"
        }
        if {[dict exists $predictions $corner]} {
            set prediction [dict get $predictions $corner]
        } else {
            set prediction [size::predict $acm $spec $limits $counts $corner]
        }
        dict set base $corner [dict create conditions $conditions point [size::solve $conditions $counts $spec] \
            prediction $prediction vdd [dict get $entry vdd] target [dict get $entry params vref_target]]
    }
    return $base
}

# Devices of a design for the sizes table: the trimmed device's whole stack, the units and switches
proc trim::sizes {design switch} {
    set segment [dict create model [dict get $design model] w [dict get $design w] l [dict get $design l] parallel 1]
    set sizes [dict create [dict get $design device] \
        [dict merge $segment [dict create series [expr {[dict get $design fixed] + [dict get $design bridge]}]]]]
    foreach bit {3 2 1 0} {
        dict set sizes MT$bit [dict merge $segment [dict create series [unit_series [dict get $design unit] $bit]]]
        dict set sizes MW$bit [dict merge $switch [dict create series 1 parallel 1]]
    }
    return $sizes
}

# The trim map of sizes.tcl: which port drives which unit, where the units sit, the nominal code,
# the sense of the law and the predicted table of every corner
proc trim::map {result} {
    variable ports
    set design [dict get $result design]
    lassign [nodes [dict get $design device] [dict get $design fixed]] drain source tap
    set bits {}
    foreach port $ports bit {3 2 1 0} {
        dict set bits $port MT$bit
    }
    set corners {}
    dict for {corner entry} [dict get $result corners] {
        dict set corners $corner [dict create \
            vref [lmap value [dict get $entry vrefs] {format %.5f $value}] \
            iref_na [lmap value [dict get $entry irefs] {format %.4g [expr {$value * 1e9}]}] \
            calibrated [dict get $entry calibrated] \
            step_pct [format %.3f [expr {100.0 * [dict get $entry step] / [dict get $entry target]}]] \
            leverage_mv [format %.1f [expr {1000 * [dict get $entry leverage]}]] \
            used_step_pct [format %.3f [expr {100.0 * [dict get $entry used_step] / [dict get $entry target]}]] \
            uncovered_mv [list [format %.1f [expr {1000 * [dict get $entry low]}]] [format %.1f [expr {1000 * [dict get $entry high]}]] \
                [format %.1f [expr {1000 * [dict get $entry gaps]}]]] \
            worst_supply_na [format %.2f [expr {1e9 * [dict get $entry worst_supply]}]] \
            calibrated_iref_na [format %.3f [expr {1e9 * [dict get $entry codes [dict get $entry calibrated] iref]}]] \
            calibrated_t99_us [format %.0f [dict get $entry codes [dict get $entry calibrated] t99_us]] \
            end_supply_na [lmap code {0 15} {format %.2f [expr {1e9 * [dict get $entry codes $code supply]}]}] \
            end_t99_us [lmap code {0 15} {format %.0f [dict get $entry codes $code t99_us]}] \
            switch_kohm [format %.1f [expr {[dict get $entry switch_ohm] / 1e3}]] \
            switch_leak_pa [format %.3g [expr {[dict get $entry leak_a] * 1e12}]]]
    }
    return [dict create device [dict get $design device] fixed [dict get $design fixed] \
        bridge [dict get $design bridge] unit [dict get $design unit] tap $tap source $source \
        nominal [dict get $result nominal] sense [dict get $result sense] bits $bits corners $corners]
}
