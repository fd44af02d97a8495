# ngspice decks of the ACM extraction

namespace eval deck {}

proc deck::points {from to step} {
    set count [expr {round(($to - $from) / $step) + 1}]
    if {$count < 2 || abs($from + ($count - 1) * $step - $to) > 1e-9} {
        error "sweep from $from to $to is not a whole number of $step V steps"
    }
    return $count
}

proc deck::polarity {model} {
    switch -glob -- $model {
        nfet_* {return 1}
        pfet_* {return -1}
    }
    error "no polarity for model $model"
}

proc deck::number {value} {
    return [format %.6g $value]
}

# a stack of segments from drain to source, all gates on one net
proc deck::stack {name model w l series drain gate source bulk} {
    set lines {}
    set top $drain
    for {set segment 1} {$segment <= $series} {incr segment} {
        set bottom [expr {$segment == $series ? $source : "${name}_$segment"}]
        lappend lines "x${name}_$segment $top $gate $bottom $bulk sky130_fd_pr__$model w=$w l=$l"
        set top $bottom
    }
    return $lines
}

# echo the swept vector and the current as "olive point X I", magnitudes referred to the bulk
proc deck::dump {key count x current} {
    return [list \
        "echo \"olive sweep $key $count\"" \
        "let olive_x = $x" \
        "let olive_y = $current" \
        "let olive_k = 0" \
        "while olive_k < length(olive_x)" \
        "  let olive_a = olive_x\[olive_k\]" \
        "  let olive_b = olive_y\[olive_k\]" \
        "  echo \"olive point \$&olive_a \$&olive_b\"" \
        "  let olive_k = olive_k + 1" \
        "end" \
        "echo \"olive end\""]
}

# Returns {deck manifest}; the manifest lists {temp key points} in the order the deck prints them.
proc deck::extraction {spec models corner temps devices} {
    set extraction [dict get $spec extraction]
    set vg_step [dict get $extraction vg_step]
    set vd_step [dict get $extraction vd_step]
    set elements {}
    set sweeps {}

    # ID against VG at each saturated VDS
    foreach device $devices {
        set size [dict get $extraction devices $device]
        dict with size {
            set sign [polarity $model]
            set vsource [number [expr {$sign * $vs}]]
            lappend elements "* $device" \
                "v${device}_d ${device}_d 0 0" \
                "v${device}_g ${device}_g 0 0" \
                "v${device}_s ${device}_s 0 $vsource" \
                "x$device ${device}_d ${device}_g ${device}_s 0 sky130_fd_pr__$model w=$w l=$l"
            lassign $vg from to
            set count [points $from $to $vg_step]
            foreach drain [dict get $extraction vds] {
                lappend sweeps [list "$device idvg $drain" $count [list \
                    "alter v${device}_d dc = [number [expr {$sign * ($vs + $drain)}]]" \
                    "dc v${device}_g [number [expr {$sign * $from}]] [number [expr {$sign * $to}]] [number [expr {$sign * $vg_step}]]"] \
                    "[expr {$sign}] * v(${device}_g)" "[expr {-$sign}] * i(v${device}_d)"]
            }
        }
    }

    # ID against VD at the operating current, set by a diode-connected copy
    dict for {case output} [dict get $extraction output] {
        if {[dict get $output device] ni $devices} {
            continue
        }
        set size [dict get $extraction devices [dict get $output device]]
        set model [dict get $size model]
        set sign [polarity $model]
        set series [dict get $output series]
        set w [dict get $size w]
        set l [dict get $size l]
        set bulk 0
        set node out_$case
        lappend elements "* $case" \
            "v${node}_s ${node}_s 0 [number [expr {$sign * [dict get $size vs]}]]" \
            "i${node} [expr {$sign > 0 ? "0 ${node}_g" : "${node}_g 0"}] [dict get $output current]" \
            {*}[stack ${node}_r $model $w $l $series ${node}_g ${node}_g ${node}_s $bulk] \
            "v${node}_p ${node}_p 0 0" \
            {*}[stack ${node}_p $model $w $l $series ${node}_p ${node}_g ${node}_s $bulk]
        set vs [dict get $size vs]
        lassign [dict get $output vd] from to
        lappend sweeps [list "$case idvd plain" [points $from $to $vd_step] [list \
            "dc v${node}_p [number [expr {$sign * ($vs + $from)}]] [number [expr {$sign * ($vs + $to)}]] [number [expr {$sign * $vd_step}]]"] \
            "[expr {$sign}] * v(${node}_p) - [number $vs]" "[expr {-$sign}] * i(v${node}_p)"]
        if {[dict exists $output cascode]} {
            set cascode [dict get $output cascode]
            if {[polarity [dict get $cascode model]] != $sign} {
                error "$case: the cascode's polarity differs from the device's"
            }
            lappend elements \
                "e${node} ${node}_cg ${node}_o ${node}_g 0 1" \
                "v${node}_o ${node}_o 0 [number [expr {$sign * [dict get $cascode offset]}]]" \
                "v${node}_c ${node}_c 0 0" \
                {*}[stack ${node}_m $model $w $l $series ${node}_m ${node}_g ${node}_s $bulk] \
                "x${node}_c ${node}_c ${node}_cg ${node}_m $bulk sky130_fd_pr__[dict get $cascode model] w=[dict get $cascode w] l=[dict get $cascode l]"
            lassign [dict get $cascode vd] from to
            lappend sweeps [list "$case idvd cascode" [points $from $to $vd_step] [list \
                "dc v${node}_c [number [expr {$sign * ($vs + $from)}]] [number [expr {$sign * ($vs + $to)}]] [number [expr {$sign * $vd_step}]]"] \
                "[expr {$sign}] * v(${node}_c) - [number $vs]" "[expr {-$sign}] * i(v${node}_c)"]
        }
    }

    set control {}
    set manifest {}
    lappend control "echo \"olive corner $corner\""
    foreach temp $temps {
        lappend control "option temp = $temp" "echo \"olive temp $temp\""
        foreach sweep $sweeps {
            lassign $sweep key count commands x current
            lappend control {*}$commands {*}[dump $key $count $x $current]
            lappend manifest [list $temp $key $count]
        }
    }
    lappend control "echo \"olive done\""

    set text [join [list \
        "* ACM extraction at corner $corner, written by tclsh tool/olive.tcl" \
        ".lib $models $corner" \
        ".option gmin=[dict get $extraction gmin] abstol=[dict get $extraction abstol]" \
        {*}$elements \
        .control \
        {*}$control \
        .endc \
        .end] \n]
    return [list "$text\n" $manifest]
}
