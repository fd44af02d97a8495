# olive size: the series and unit counts of the core for one K, and the predictions at the corners

namespace eval size {
    # figure of the specification -> key of a prediction, and its scale to the row's unit
    variable figures {
        op.supply_current_na          {supply 1e9}
        op.iref_na                    {iref 1e9}
        line.vref_ls_pct_per_v        {vref_ls 1}
        line.iref_ls_pct_per_v        {iref_ls 1}
        temp.vref_tc_ppm_per_c        {vref_tc 1}
        temp.iref_tc_ppm_per_c        {iref_tc 1}
        startup.t99_us                {t99_us 1}
    }
}

proc size::segment {spec} {
    set device [dict get $spec extraction devices [dict get $spec sizing models stack device]]
    return [dict merge $device [dict create ratio [expr {double([dict get $device w]) / [dict get $device l]}]]]
}

proc size::unit {spec} {
    set device [dict get $spec extraction devices [dict get $spec sizing models pair device]]
    return [dict merge $device [dict create ratio [expr {double([dict get $device w]) / [dict get $device l]}]]]
}

# M8 and M9 units a and b with a / b nearest K and at least min_b units of M9; ties go to fewer units
proc size::realize_k {k max_a max_b {min_b 1}} {
    set best {}
    for {set b $min_b} {$b <= $max_b} {incr b} {
        set a [expr {round($k * $b)}]
        if {$a < 1 || $a > $max_a} {
            continue
        }
        set error [expr {abs(double($a) / $b - $k)}]
        if {$best eq "" || $error < [lindex $best 2] - 1e-12} {
            set best [list $a $b $error]
        }
    }
    if {$best eq ""} {
        error "no unit counts up to $max_a and $max_b give K = $k"
    }
    return [lrange $best 0 1]
}

# F(i_f3) at which VREF is equal at -40 C and 85 C, from the stack at tt
proc size::zero_tc_level {acm spec} {
    set models [dict get $spec sizing models]
    set cold [core::device $acm tt [dict get $models stack device] [dict get $models stack fit] -40]
    set hot [core::device $acm tt [dict get $models stack device] [dict get $models stack fit] 85]
    set slope [expr {[dict get $hot n] * [core::thermal_voltage 85] - [dict get $cold n] * [core::thermal_voltage -40]}]
    set f3 [expr {-([dict get $hot vt0] - [dict get $cold vt0]) / $slope}]
    return [acm::Finv $f3]
}

# Series counts k1, k2, k3 of the stack segment and pair units a, b for one K. Among the counts
# that put IREF at tt inside the target window, the one nearest the zero-TC level of M3 wins,
# then the highest i_f1. Returns {counts reason}, with counts empty when none fits.
proc size::counts {acm spec k {ratio 1}} {
    set sizing [dict get $spec sizing]
    set max [dict get $sizing max_segments]
    set tt [core::conditions $acm $sizing tt 27]
    set isegment [expr {[dict get $tt stack isq] * [dict get [segment $spec] ratio]}]
    set target [zero_tc_level $acm $spec]
    lassign [lmap value [dict get $sizing iref_window] {expr {$value * $ratio}}] low high

    # enough M9 units to keep the pair weakly inverted at the top of the window
    set iunit [expr {[dict get $tt pair isq] * [dict get [unit $spec] ratio]}]
    set min_b [expr {int(ceil($high / ($iunit * [lindex [dict get $sizing pair_levels] 1])))}]
    lassign [realize_k $k [dict get $sizing max_units M8] [dict get $sizing max_units M9] $min_b] a b
    set lnk [expr {log(double($a) / $b)}]

    set best {}
    for {set k1 1} {$k1 <= $max} {incr k1} {
        set guess [expr {sqrt($low * $high) * $k1 / $isegment}]
        set g1 [expr {[acm::Finv [expr {$lnk + [acm::F $guess]}]] / $guess}]
        set k2_real [expr {$k1 * ($g1 - 1.0) / 2.0}]
        foreach k2 [lsort -unique [list [expr {int(floor($k2_real))}] [expr {int(ceil($k2_real))}]]] {
            if {$k2 < 1 || $k2 > $max} {
                continue
            }
            set g1 [expr {1.0 + 2.0 * $k2 / $k1}]
            set if1 [core::first_level $lnk $g1]
            if {$if1 eq ""} {
                continue
            }
            set g2 [expr {$target / $if1}]
            if {$g2 <= $g1} {
                continue
            }
            set k3_real [expr {$k1 * ($g2 - $g1) / 3.0}]
            foreach k3 [lsort -unique [list [expr {int(floor($k3_real))}] [expr {int(ceil($k3_real))}]]] {
                if {$k3 < 1 || $k3 > $max} {
                    continue
                }
                set iref [expr {$isegment / $k1 * $if1}]
                if {$iref < $low || $iref > $high} {
                    continue
                }
                set if3 [expr {($g1 + 3.0 * $k3 / $k1) * $if1}]
                set score [list [expr {abs(log($if3 / $target))}] [expr {-$if1}]]
                if {$best eq "" || [lindex $score 0] < [lindex $best 0 0] - 1e-9
                        || (abs([lindex $score 0] - [lindex $best 0 0]) <= 1e-9 && [lindex $score 1] < [lindex $best 0 1])} {
                    set best [list $score [dict create k1 $k1 k2 $k2 k3 $k3 a $a b $b]]
                }
            }
        }
    }
    if {$best eq ""} {
        return [list {} "no series counts from 1 to $max put IREF at tt within $low A to $high A"]
    }
    return [list [lindex $best 1] ""]
}

# the whole sizes table of a candidate: the fixed devices and the core
proc size::sizes {spec counts} {
    set segment [segment $spec]
    set unit [unit $spec]
    dict with counts {}
    set core [dict create \
        M1 [list model [dict get $segment model] w [dict get $segment w] l [dict get $segment l] series $k1 parallel 1] \
        M2 [list model [dict get $segment model] w [dict get $segment w] l [dict get $segment l] series $k2 parallel 1] \
        M3 [list model [dict get $segment model] w [dict get $segment w] l [dict get $segment l] series $k3 parallel 1] \
        M8 [list model [dict get $unit model] w [dict get $unit w] l [dict get $unit l] series 1 parallel $a] \
        M9 [list model [dict get $unit model] w [dict get $unit w] l [dict get $unit l] series 1 parallel $b]]
    set sizes [dict merge $core [dict get $spec sizing fixed]]
    set choice [choices $spec $counts]
    foreach name {M6 M7 M4 M11} {
        if {[dict exists $counts m]} {
            dict set sizes $name series [dict get $counts m]
        }
        dict set sizes $name w [dict get $choice w]
    }
    dict set sizes M11 series [expr {[dict get $choice r] * [dict get $sizes M6 series]}]

    # degeneration stacks, RD11 r times longer so that its drop equals the others'
    set degeneration [dict get $spec sizing degeneration]
    foreach name {RD6 RD7 RD4 RD11 RDB} {
        set series [expr {$name eq "RD11" ? [dict get $choice r] * [dict get $choice d] : [dict get $choice d]}]
        dict set sizes $name [list model [dict get $degeneration model] w [dict get $degeneration w] \
            l [dict get $degeneration l] series $series parallel 1]
    }
    dict set sizes MBP series [dict get $choice bias]

    # The compensator on IOUT cancels the injector's leakage into VREF, which the loop takes
    # out of the core branch and IOUT passes on over r, so it leaks 1/r as much
    dict set sizes MSC2 l [expr {[dict get $sizes MSC2 l] * [dict get $choice r]}]
    dict set sizes M8C w [dict get $choice c w]
    dict set sizes M8C l [dict get $choice c l]
    return [dict merge $sizes [startup_copy $sizes]]
}

# The sweep's choices of a candidate beyond the core's counts: mirror segment width w,
# degeneration segments d, output ratio r, M8C's size c and MBP's series count bias; the first of
# each list when unset
proc size::choices {spec counts} {
    set sizing [dict get $spec sizing]
    set result {}
    foreach key {w d r c bias} list {mirror_width degeneration_segments output_ratio cascode_sizes bias_series} {
        dict set result $key [expr {[dict exists $counts $key] ? [dict get $counts $key] : [lindex [dict get $sizing $list] 0]}]
    }
    if {[dict get $result d] < 1 || [dict get $result r] < 1 || int([dict get $result r]) != [dict get $result r]} {
        error "degeneration of [dict get $result d] segments and output ratio [dict get $result r] are not whole counts"
    }
    return $result
}

# MSP of the start-up: one segment of M6, so it copies the mirror current times M6's series count
proc size::startup_copy {sizes} {
    set mirror [dict get $sizes M6]
    dict create MSP [list model [dict get $mirror model] w [dict get $mirror w] l [dict get $mirror l] series 1 parallel 1]
}

# CS of the start-up for a core whose IREF at tt is iref: the MIM square that MSP charges to the
# trip level in release_us
proc size::startup_capacitor {spec sizes iref} {
    set startup [dict get $spec sizing startup]
    dict with startup {}
    if {$iref <= 0} {
        error "no start-up for IREF $iref A"
    }
    set copy [expr {[dict get $sizes M6 series] * $iref}]
    set capacitance [expr {$copy * $release_us * 1e-6 / $trip}]
    set side [expr {$mim_step * round(sqrt($capacitance / $mim_density) / $mim_step)}]
    lassign $mim_range low high
    if {$side < $low || $side > $high} {
        error [format "CS of %.3g F needs a side of %g um, outside %g um to %g um" $capacitance $side $low $high]
    }
    set side [number_text $side]
    dict create CS [list model cap_mim_m3_1 w $side l $side series 1 parallel 1]
}

# a length as it is written in the sizes, without a trailing .0
proc size::number_text {value} {
    if {$value == round($value)} {
        return [expr {int(round($value))}]
    }
    return $value
}

proc size::gate_area {sizes} {
    set total 0.0
    dict for {name size} $sizes {
        dict with size {
            set total [expr {$total + $w * $l * $series * $parallel}]
        }
    }
    return $total
}

# W/L of a whole device of the sizes table
proc size::ratio {size} {
    dict with size {
        return [expr {double($w) * $parallel / ($l * $series)}]
    }
}

# The sweep's choices beyond the core's counts leave the core equations alone, so the points that
# share a core share its solutions
proc size::solve {conditions counts spec {r4 1.0} {r7 1.0} {d8 1.0}} {
    variable solved
    set core [dict filter $counts key k1 k2 k3 a b]
    set key [list [dict remove $conditions degeneration vdd] $core [dict get [segment $spec] ratio] [dict get [unit $spec] ratio] $r4 $r7 $d8]
    if {![info exists solved] || ![dict exists $solved $key]} {
        dict set solved $key [core::solve $conditions $core [dict get [segment $spec] ratio] [dict get [unit $spec] ratio] $r4 $r7 $d8]
    }
    dict get $solved $key
}

# gate-source voltage of a device of ratio S carrying I with its source at vs, bulk at the rail
proc size::gate_voltage {device ut current ratio vs} {
    set level [expr {$current / ([dict get $device isq] * $ratio)}]
    expr {[dict get $device vt0] + [dict get $device n] * ($vs + $ut * [acm::F $level])}
}

# the source voltage at which a device with its gate at vg carries I
proc size::source_voltage {device ut current ratio vg} {
    set level [expr {$current / ([dict get $device isq] * $ratio)}]
    expr {($vg - [dict get $device vt0]) / [dict get $device n] - $ut * [acm::F $level]}
}

# headroom of M8 and its cascode at the lowest supply: the smaller of V_DS8 and V_DS of M8C
# above their saturation voltage. PG sits V_SG6 below VDD, and M8C's source follows VREF.
proc size::headroom {spec conditions point sizes vdd {resistance 0.0}} {
    set ut [dict get $conditions ut]
    set saturation [expr {[dict get $spec sizing saturation] * $ut}]
    set i8 [dict get $point i8]
    set drop [expr {[dict exists $sizes RD6] ? $i8 * $resistance * [dict get $sizes RD6 series] : 0.0}]
    set vsg6 [gate_voltage [dict get $conditions mirror] $ut $i8 [ratio [dict get $sizes M6]] $drop]
    set pg [expr {$vdd - $vsg6}]
    set d8 [source_voltage [dict get $conditions pair] $ut $i8 [ratio [dict get $sizes M8C]] [dict get $point vref]]
    set vds8 [expr {$d8 - [dict get $point vn1]}]
    return [dict create pg $pg d8 $d8 vds8 $vds8 drop $drop \
        headroom [expr {min($vds8 - $saturation, $pg - $d8 - $saturation)}]]
}

# sigma of V_T of one device from the kit's coefficient per device, in V um
proc size::vt_sigma {coefficient size} {
    expr {$coefficient / sqrt([area_of $size])}
}

# gate capacitance in F of one device of the sizes at its inversion level; the stack devices use
# the stack segment's extraction, other NMOS the pair unit's and every PMOS the mirror's
proc size::gate_capacitance {mismatch sizes levels process temp device} {
    set size [dict get $sizes $device]
    if {[string match pfet* [dict get $size model]]} {
        set kind mirror
    } elseif {$device in {M1 M2 M3} || [string match MT* $device]} {
        set kind stack
    } else {
        set kind pair
    }
    expr {[mismatch::capacitance $mismatch $kind $process $temp [dict get $levels $device]] * [area_of $size]}
}

# gm / I_D of a saturated device at inversion level i_f, in the ACM form from weak to strong inversion
proc size::gm_over_id {n ut level} {
    expr {2.0 / ($n * $ut * (1.0 + sqrt(1.0 + $level)))}
}

proc size::area_of {size} {
    dict with size {
        return [expr {$w * $l * $series * $parallel}]
    }
}

# Predictions at one corner of the specification
# trim: the trim's units and switches with the device that carries them, {sizes {...} device M2};
# counts then hold that device's series count at the nominal code
proc size::predict {acm spec limits counts corner {trim {}}} {
    set sizing [dict get $spec sizing]
    set entry [dict get $limits corners $corner]
    set process [dict get $entry process]
    set temp [dict get $entry temp]
    set vdd [dict get $entry vdd]
    set sizes [sizes $spec $counts]
    if {[dict exists $trim sizes]} {
        set sizes [dict merge $sizes [dict remove [dict get $trim sizes] [dict get $trim device]]]
    }
    set conditions [core::conditions $acm $sizing $process $temp]
    set ut [dict get $conditions ut]
    set ratio [dict get [choices $spec $counts] r]
    if {![dict exists $acm degeneration]} {
        error "no degeneration resistances"
    }
    foreach supply_vdd [list $vdd [lindex [dict get $sizing line_vdd] 0]] {
        set resistance($supply_vdd) [degeneration::resistance [dict get $acm degeneration] $process $temp $supply_vdd]
    }
    dict set conditions degeneration [expr {$resistance($vdd) * [dict get $sizes RD6 series]}]
    dict set conditions vdd $vdd

    # operating point at the specification's op supply; IOUT carries the core branch over r
    set op_vdd [dict get $sizing op_vdd]
    set point [solve $conditions $counts $spec]

    # supply current: the four mirror branches and the PC bias, MBN mirrored from M9 with its
    # source N2 lower by V(N2)
    set ibias [expr {[dict get $point i9] * [ratio [dict get $sizes MBN]] / [ratio [dict get $sizes M9]] \
        * exp([dict get $point vn2] / $ut)}]
    set supply [expr {[dict get $point iref] * (1.0 + 1.0 / $ratio) + [dict get $point i8] + [dict get $point i9] + $ibias}]

    # line: the drain voltages that follow VDD move the mirror ratios and M8's current
    set g8 [expr {[dict get $conditions g8_local] * [dict get $conditions pair beta] / [dict get $conditions pair n]}]
    set gmirror [dict get $conditions gmirror]
    lassign [dict get $sizing line_vdd] low middle high
    foreach supply_vdd [list $low $high] {
        set delta [expr {$supply_vdd - $op_vdd}]
        set ratio_change [expr {1.0 + $gmirror * $delta}]
        set line($supply_vdd) [solve $conditions $counts $spec $ratio_change $ratio_change [expr {1.0 + $g8 * $delta}]]
    }
    set line_scale [expr {100.0 / ($high - $low)}]
    set vref_ls [expr {$line_scale * ([dict get $line($high) vref] - [dict get $line($low) vref]) / [dict get $point vref]}]
    set iref_ls [expr {$line_scale * ([dict get $line($high) iref] - [dict get $line($low) iref]) / [dict get $point iref]}]

    # temperature: box method over -40 C to 85 C, and the signed end-point slopes
    set vrefs {}
    set irefs {}
    for {set t -40} {$t <= 85} {incr t [dict get $sizing temp_step]} {
        set at_t [solve [core::conditions $acm $sizing $process $t] $counts $spec]
        lappend vrefs [dict get $at_t vref]
        lappend irefs [dict get $at_t iref]
    }
    foreach {name values} [list vref $vrefs iref $irefs] {
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set tc($name) [expr {1e6 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($mean * 125.0)}]
        set slope($name) [expr {1e6 * ([lindex $values end] - [lindex $values 0]) / ($mean * 125.0)}]
    }

    set pair [dict get $conditions pair]

    # the loop model at the corner's supply, settled once for the mismatch and the slow mode
    set loop_model [loop::model $conditions $point $sizes [dict get [segment $spec] ratio] \
        [dict get [unit $spec] ratio] $vdd $resistance($vdd)]
    set loop_state [loop::settle $loop_model $point]

    # mismatch of every device through the loop model
    set coefficients {}
    foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set coefficients $model [mismatch::coefficient [dict get $acm mismatch] $model]
    }
    set spread [mismatch $conditions $point $sizes $loop_model $loop_state $coefficients]
    set sigma_vref [dict get $spread sigma_vref]
    set sigma_lniref [dict get $spread sigma_lniref]

    set room [headroom $spec $conditions [solve $conditions $counts $spec \
        [expr {1.0 + $gmirror * ($low - $op_vdd)}] [expr {1.0 + $gmirror * ($low - $op_vdd)}] \
        [expr {1.0 + $g8 * ($low - $op_vdd)}]] $sizes $low $resistance($low)]

    set segment_ratio [dict get [segment $spec] ratio]
    set unit_ratio [dict get [unit $spec] ratio]
    set isegment [expr {[dict get $conditions stack isq] * $segment_ratio}]
    set iunit [expr {[dict get $pair isq] * $unit_ratio}]
    dict with counts {}
    set specific [dict create M1 [expr {$isegment / $k1}] M2 [expr {$isegment / $k2}] M3 [expr {$isegment / $k3}] \
        M8 [expr {$iunit * $a}] M9 [expr {$iunit * $b}]]

    # node voltages at the op supply, for the simulator's first guess
    set op_room [headroom $spec $conditions $point $sizes $op_vdd $resistance($vdd)]
    set load [dict get $sizing load]
    set mirror_drain [expr {$op_vdd - [dict get $sizing mirror_drop]}]
    set nodes [dict create vref [dict get $point vref] n1 [dict get $point vn1] n2 [dict get $point vn2] \
        ng [gate_voltage $pair $ut [dict get $point i9] [ratio [dict get $sizes M9]] [dict get $point vn2]] \
        pg [dict get $op_room pg] d8 [dict get $op_room d8] pc [expr {[dict get $op_room pg] - [dict get $sizing cascode_offset]}] \
        x6 $mirror_drain x7 $mirror_drain x4 $mirror_drain x11 $mirror_drain sx $op_vdd \
        s6 [expr {$op_vdd - [dict get $op_room drop]}] s7 [expr {$op_vdd - [dict get $op_room drop]}] \
        s4 [expr {$op_vdd - [dict get $op_room drop]}] s11 [expr {$op_vdd - [dict get $op_room drop]}] \
        sb [expr {$op_vdd - [dict get $op_room drop]}] \
        iout [gate_voltage $pair $ut [expr {[dict get $point iref] / $ratio}] [expr {double([dict get $load w]) / [dict get $load l]}] 0.0]]

    # slow time constant of the loop at the corner's supply, and t99 as ln 100 of them
    set levels [dict create M1 [dict get $point if1] M2 [dict get $point if2] M3 [dict get $point if3] \
        M8 [dict get $point if8] M9 [dict get $point if9]]
    foreach {name current} [list M8C [dict get $point i8] MBN $ibias MBP $ibias \
            M6 [dict get $point i8] M7 [dict get $point i9] M4 [dict get $point iref] M11 [expr {[dict get $point i8] / $ratio}] \
            M6C [dict get $point i8] M7C [dict get $point i9] M4C [dict get $point iref] M11C [expr {[dict get $point i8] / $ratio}] \
            MSP [expr {[dict get $point i8] * [ratio [dict get $sizes MSP]] / [ratio [dict get $sizes M6]]}]] {
        set kind [expr {[string match pfet* [dict get $sizes $name model]] ? "mirror" : "pair"}]
        dict set levels $name [expr {$current / ([dict get $conditions $kind isq] * [ratio [dict get $sizes $name]])}]
    }
    # the units' gates sit on VREF whatever the code, at the level of the device they bridge
    if {[dict exists $trim device]} {
        set level [dict get $levels [dict get $trim device]]
        foreach name [dict keys $sizes] {
            if {[string match MT* $name]} {
                dict set levels $name $level
            }
        }
    }
    set capacitance [list size::gate_capacitance [dict get $acm mismatch] $sizes $levels $process $temp]
    set loop [loop::time_constant $conditions $loop_model $loop_state $sizes \
        [dict get $sizing load_capacitance] $capacitance $ibias]

    set vds2 [expr {[dict get $point vn1] - [dict get $point vn2]}]
    return [dict create process $process vdd $vdd temp $temp \
        tau_us [expr {1e6 * [dict get $loop tau]}] t99_us [expr {log(100.0) * 1e6 * [dict get $loop tau]}] \
        tau_loop_us [expr {1e6 * [dict get $loop tau_loop]}] tau_pc_us [expr {1e6 * [dict get $loop tau_pc]}] \
        cpg [dict get $loop cpg] cng [dict get $loop cng] cvref [dict get $loop cvref] \
        iref [expr {[dict get $point iref] / $ratio}] icore [dict get $point iref] vref [dict get $point vref] vn1 [dict get $point vn1] vn2 [dict get $point vn2] \
        if1 [dict get $point if1] if2 [dict get $point if2] if3 [dict get $point if3] \
        if8 [dict get $point if8] if9 [dict get $point if9] is $specific \
        supply $supply vref_ls $vref_ls iref_ls $iref_ls \
        vref_tc $tc(vref) iref_tc $tc(iref) vref_slope $slope(vref) iref_slope $slope(iref) \
        sigma_vref [expr {100.0 * $sigma_vref / [dict get $point vref]}] sigma_lniref $sigma_lniref \
        sigma_groups [dict get $spread groups] \
        gain [dict get $point gain] g1 [dict get $point g1] g2 [dict get $point g2] \
        q [expr {$vds2 / ([dict get $point vref] - [dict get $point vn2])}] \
        headroom [dict get $room headroom] vds8 [dict get $room vds8] nodes $nodes \
        low_nodes [dict create pg [dict get $room pg] d8 [dict get $room d8] drop [dict get $room drop]]]
}

# A mirror device of size carrying current, degenerated by resistance (ohm) at supply vdd: its
# gm / I_D (1/V) at its own level, g_ms R, and d ln I / dV_T of the device and of its degeneration.
# gm / I_D comes from the primary fit, which the currents use, at its own level; it lands within
# 5 % of ngspice's in review/mirror_draw.tcl. The source's g_ms is n g_m with n from the gm/ID
# fit, the weak-inversion slope, because the primary fit's n of about 2.2 overstates it.
proc size::degenerated_mirror {conditions size current resistance vdd} {
    set ut [dict get $conditions ut]
    set level [expr {$current / ([dict get $conditions mirror isq] * [ratio $size])}]
    set gm [gm_over_id [dict get $conditions mirror n] $ut $level]
    set gmr [expr {[dict get $conditions mirror_gmid n] * $gm * $current * $resistance}]
    set overdrive [expr {$vdd - [dict get $conditions mirror_gmid vt0]}]
    if {$gmr > 0.0 && $overdrive <= 0} {
        error "the degeneration segments are not on at $vdd V"
    }
    dict create gm_over_id $gm gmr $gmr level $level own [expr {$gm / (1.0 + $gmr)}] \
        stack [expr {$gmr > 0.0 ? $gmr / (1.0 + $gmr) / $overdrive : 0.0}]
}

# Predicted sigma of ln(I7 / I6) of two equal degenerated mirror devices from their own and
# their stacks' V_T sigma
proc size::mirror_pair_sigma {conditions coefficient size stack current resistance vdd} {
    set mirror [degenerated_mirror $conditions $size $current $resistance $vdd]
    set own [expr {[dict get $mirror own] * [vt_sigma $coefficient $size]}]
    set degeneration 0.0
    if {[dict get $mirror gmr] > 0.0} {
        set degeneration [expr {[dict get $mirror stack] * [vt_sigma $coefficient $stack]}]
    }
    dict merge $mirror [dict create sigma [expr {sqrt(2.0 * ($own * $own + $degeneration * $degeneration))}]]
}

# What a V_T rise of one volt in each device does in the loop model: a V_T shift of a stack or
# pair device, or d ln r per volt of the mirror ratios r4 = I4 / I6, r7 = I7 / I6 and
# r11 = I11 / I6, because a higher |V_T| lowers a mirror's current by gm / I_D per volt
proc size::mismatch_effects {conditions point sizes} {
    # Source degeneration divides a mirror device's error by 1 + gms R, and a degeneration
    # segment's V_T error moves its resistance by dV_T / V_ov
    set resistance [expr {[dict exists $conditions degeneration] && [dict exists $sizes RD6] ? [dict get $conditions degeneration] : 0.0}]
    set vdd [expr {[dict exists $conditions vdd] ? [dict get $conditions vdd] : 0.0}]
    set mirror [degenerated_mirror $conditions [dict get $sizes M6] [dict get $point i8] $resistance $vdd]
    set gmr [dict get $mirror gmr]
    set own [dict get $mirror own]
    set effects [dict create \
        M1 {t1 1} M2 {t2 1} M3 {t3 1} M8 {t8 1} M9 {t9 1} \
        M6 [list r4 $own r7 $own r11 $own] M7 [list r7 [expr {-$own}]] M4 [list r4 [expr {-$own}]] \
        M11 [list r11 [expr {-$own}]]]
    if {$gmr > 0.0} {
        set stack [dict get $mirror stack]
        dict set effects RD6 [list r4 $stack r7 $stack r11 $stack]
        dict set effects RD7 [list r7 [expr {-$stack}]]
        dict set effects RD4 [list r4 [expr {-$stack}]]
        dict set effects RD11 [list r11 [expr {-$stack}]]
    }
    return $effects
}

# Sigma of VREF (V) and of ln IREF at IOUT from every device's own V_T sigma, each device's
# sensitivity taken from the settled loop model (base) settled again with its V_T one millivolt
# up. Returns
# the two sigmas and, per device group, its share of each.
proc size::mismatch {conditions point sizes model base coefficients} {
    set step 1e-3
    set groups {pair {M8 M9} mirror {M4 M6 M7 RD4 RD6 RD7} output {M11 RD11} stack {M1 M2 M3}}
    lassign [loop::outputs $model $base] vref iout
    lassign $base x guess
    set jacobian [loop::jacobian $model $x $guess]
    set total_v 0.0
    set total_i 0.0
    set shares {}
    dict for {device effect} [mismatch_effects $conditions $point $sizes] {
        set size [dict get $sizes $device]
        set model_name [dict get $size model]
        if {![dict exists $coefficients $model_name]} {
            error "no mismatch coefficient of $model_name"
        }
        set sigma [vt_sigma [dict get $coefficients $model_name] $size]
        set shifted $model
        dict for {key value} $effect {
            if {[string match t* $key]} {
                dict set shifted $key [expr {$value * $step}]
            } else {
                dict set shifted $key [expr {[dict get $model $key] * exp($value * $step)}]
            }
        }
        # one Newton step from the settled state, which is the linear response the sigma needs
        lassign [loop::charge $shifted $x $guess] residual moved
        set delta [acm::solve $jacobian [lmap value $residual {expr {-$value}}]]
        set moved_x [lmap value $x change $delta {expr {$value + $change}}]
        set state [list $moved_x [loop::inner $shifted {*}$moved_x $moved]]
        lassign [loop::outputs $shifted $state] vref_shifted iout_shifted
        set v [expr {pow(($vref_shifted - $vref) / $step * $sigma, 2)}]
        set i [expr {pow(log($iout_shifted / $iout) / $step * $sigma, 2)}]
        set total_v [expr {$total_v + $v}]
        set total_i [expr {$total_i + $i}]
        dict for {group members} $groups {
            if {$device in $members} {
                foreach figure {vref lniref} value [list $v $i] {
                    set previous [expr {[dict exists $shares "$group $figure"] ? [dict get $shares "$group $figure"] : 0.0}]
                    dict set shares "$group $figure" [expr {$previous + $value}]
                }
            }
        }
    }
    set result {}
    dict for {key value} $shares {
        lassign $key group figure
        dict set result $group $figure [expr {sqrt($value)}]
    }
    return [dict create sigma_vref [expr {sqrt($total_v)}] sigma_lniref [expr {sqrt($total_i)}] groups $result]
}

# Relative margins of the predicted rows; stretch rows and rows without a prediction are left out
proc size::margins {limits predictions area} {
    variable figures
    set margins {}
    dict for {name row} [dict get $limits specs] {
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            continue
        }
        set figure [dict get $row figure]
        if {$figure eq "olive_ref.area_um2"} {
            set values [list all $area]
        } elseif {[dict exists $figures $figure]} {
            lassign [dict get $figures $figure] key scale
            set values {}
            set missing {}
            dict for {corner prediction} $predictions {
                if {[dict exists $prediction $key]} {
                    lappend values $corner [expr {abs([dict get $prediction $key]) * $scale}]
                } else {
                    lappend missing $corner
                }
            }
            if {[llength $missing] > 0 && [llength $values] > 0} {
                error "$key is missing at [join $missing {, }]"
            }
        } else {
            continue
        }
        foreach {corner value} $values {
            set margin Inf
            if {[dict exists $row max]} {
                set margin [expr {min($margin, ([dict get $row max] - $value) / abs(double([dict get $row max])))}]
            }
            if {[dict exists $row min]} {
                set margin [expr {min($margin, ($value - [dict get $row min]) / abs(double([dict get $row min])))}]
            }
            dict set margins "$name $corner" $margin
        }
    }
    return $margins
}

# worst entry of a margins dict: {key margin}
proc size::worst {margins} {
    set worst {}
    dict for {key margin} $margins {
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $key $margin]
        }
    }
    if {$worst eq ""} {
        error "no margins to compare"
    }
    return $worst
}

# One point of the sweep: counts, sizes, predictions at every corner, margins and the reasons
# that make it infeasible
proc size::candidate {acm spec limits k {counts ""} {options {}}} {
    set sizing [dict get $spec sizing]
    set result [dict create k $k reasons {} design {}]
    if {$counts eq ""} {
        set ratio [expr {[dict exists $options r] ? [dict get $options r] : 1}]
        if {[catch {counts $acm $spec $k $ratio} found]} {
            dict lappend result reasons $found
            return $result
        }
        lassign $found counts reason
        if {$counts eq ""} {
            dict lappend result reasons $reason
            return $result
        }
        # the pair scaled as a whole keeps K; the mirrors take their series count
        if {[dict exists $options scale]} {
            dict set counts a [expr {[dict get $counts a] * [dict get $options scale]}]
            dict set counts b [expr {[dict get $counts b] * [dict get $options scale]}]
        }
        foreach key {m w d r c bias} {
            if {[dict exists $options $key]} {
                dict set counts $key [dict get $options $key]
            }
        }
    }
    dict set result counts $counts
    dict set result k_real [expr {double([dict get $counts a]) / [dict get $counts b]}]
    set sizes [sizes $spec $counts]
    dict set result sizes $sizes
    dict set result area [expr {[dict get $sizing area_factor] * [gate_area $sizes]}]

    set predictions {}
    foreach corner [dict get $sizing corners] {
        if {[catch {predict $acm $spec $limits $counts $corner} prediction]} {
            dict lappend result reasons "$corner: $prediction"
            return $result
        }
        dict set predictions $corner $prediction
    }
    dict set result predictions $predictions
    if {[catch {startup_capacitor $spec $sizes [dict get $predictions tt icore]} parts]} {
        dict lappend result reasons "start-up: $parts"
        return $result
    }
    set sizes [dict merge $sizes $parts]
    dict set result sizes $sizes
    dict set result area [expr {[dict get $sizing area_factor] * [gate_area $sizes]}]

    set max [dict get $sizing max_segments]
    dict for {name count} [dict remove $counts c w bias] {
        if {$count < 1 || ($name in {k1 k2 k3} && $count > $max)} {
            dict lappend result reasons "$name = $count is outside 1 to $max"
        }
    }
    lassign [dict get $sizing stack_levels] low high
    lassign [dict get $sizing pair_levels] pair_low pair_high
    dict for {corner prediction} $predictions {
        if {[dict get $prediction g2] <= [dict get $prediction g1]} {
            dict lappend result reasons "$corner: G2 is not above G1"
        }
        foreach level {if1 if2 if3} {
            set value [dict get $prediction $level]
            if {$value < $low || $value > $high} {
                dict lappend result reasons [format "%s: %s = %.3g is outside the model's range of %g to %g" $corner $level $value $low $high]
            }
        }
        foreach level {if8 if9} {
            set value [dict get $prediction $level]
            if {$value <= $pair_low || $value > $pair_high} {
                dict lappend result reasons [format "%s: %s = %.3g is above the model's range for the pair (at most %g)" $corner $level $value $pair_high]
            }
        }
    }
    set margins [margins $limits $predictions [dict get $result area]]
    dict set result margins $margins
    lassign [worst $margins] key margin
    dict set result worst $key
    dict set result margin $margin
    dict for {key value} $margins {
        if {$value < 0} {
            dict lappend result reasons "row $key missed by [format %.1f [expr {-100 * $value}]] %"
        }
    }
    dict set result design [design_misses $sizing $predictions]

    set q [dict get $predictions tt q]
    lassign [dict get $sizing q_range] q_low q_high
    dict set result q $q
    dict set result dissertation [expr {$q >= $q_low && $q <= $q_high}]
    return $result
}

# t99 of the slowest of the mismatch samples: the slow mode scales as 1 / IREF, and the lowest of
# 40 samples sits about 2.25 sigma of ln IREF below the mean
proc size::t99_mismatch {budgets prediction} {
    expr {[dict get $prediction t99_us] * exp([dict get $budgets samples_z] * [dict get $prediction sigma_lniref])}
}

# Our own design budgets that a point misses: sigma of VREF at every corner, sigma of ln IREF
# and the start-up of the slowest sample at the start-up corner
proc size::design_misses {sizing predictions} {
    set budgets [dict get $sizing budgets]
    set misses {}
    dict for {corner prediction} $predictions {
        if {[dict get $prediction sigma_vref] > [dict get $budgets sigma_vref]} {
            lappend misses [format "%s: sigma VREF %.2f %% above %g %%" $corner [dict get $prediction sigma_vref] [dict get $budgets sigma_vref]]
        }
    }
    set corner [dict get $budgets startup_corner]
    if {![dict exists $predictions $corner]} {
        error "no prediction at the start-up corner $corner"
    }
    set prediction [dict get $predictions $corner]
    if {[dict get $prediction sigma_lniref] > [dict get $budgets sigma_lniref]} {
        lappend misses [format "%s: sigma ln IREF %.3f above %g" $corner [dict get $prediction sigma_lniref] [dict get $budgets sigma_lniref]]
    }
    set t99 [t99_mismatch $budgets $prediction]
    if {$t99 > [dict get $budgets t99_us]} {
        lappend misses [format "%s: t99 of the slowest sample %.0f us above %g us" $corner $t99 [dict get $budgets t99_us]]
    }
    return $misses
}

# end-point slope of VREF at tt from -40 C to 85 C in ppm/C, as the temp bench reads it
proc size::vref_slope {acm spec counts} {
    set sizing [dict get $spec sizing]
    set values {}
    foreach temp {-40 27 85} {
        lappend values [dict get [solve [core::conditions $acm $sizing tt $temp] $counts $spec] vref]
    }
    lassign $values cold middle hot
    expr {1e6 * ($hot - $cold) / ($middle * 125.0)}
}

# The k3 whose predicted slope at tt differs from zero by the bias that the simulation showed,
# bias being predicted minus simulated; the candidate's own k3 when none is nearer
proc size::corrected_k3 {acm spec counts bias} {
    set best [dict get $counts k3]
    set distance [expr {abs([vref_slope $acm $spec $counts] - $bias)}]
    for {set k3 1} {$k3 <= [dict get $spec sizing max_segments]} {incr k3} {
        set trial [dict replace $counts k3 $k3]
        if {[catch {vref_slope $acm $spec $trial} slope]} {
            continue
        }
        if {abs($slope - $bias) < $distance - 1e-9} {
            set best $k3
            set distance [expr {abs($slope - $bias)}]
        }
    }
    return $best
}

