# olive mismatch: the kit's V_T mismatch coefficients, the gate capacitance per area and the source coefficient

# {coefficient {MODEL {avt kit ratio geometries}} oxide {MODEL {epsrox toxe cox}} devices {DEVICE {model w l fit}}
#  capacitance {DEVICE {CORNER {TEMP {LEVEL cgg}}}} source {CORNER {TEMP s}}}, avt and kit in V um, cox and cgg
#  per gate area in F/um^2, s = -U_T d ln I_D / d V_S at a fixed gate
namespace eval mismatch {
    variable minimum_samples 200
    variable permittivity 8.8541878128e-12
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable loop_gain 1e4
    variable vds_tolerance 1e-3
    variable current_tolerance 0.01

    # source coefficient of the pair, which works near i_f 0.003 to 0.03
    variable source_device pair
    variable source_level 0.01
    variable source_vds 0.25
    variable source_step 0.01
    variable source_range {0.5 1.2}
}

proc mismatch::fail {path number message} {
    error "$path:$number: $message"
}

proc mismatch::positive {what value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
        error "$what must be a positive number, not \"$value\""
    }
    return $value
}

# settings
proc mismatch::settings {spec} {
    variable minimum_samples
    variable source_device
    if {![dict exists $spec extraction mismatch]} {
        error "the spec has no extraction mismatch block"
    }
    set block [dict get $spec extraction mismatch]
    foreach key {seed samples corner temp models capacitance} {
        if {![dict exists $block $key]} {
            error "the mismatch block has no $key"
        }
    }
    set samples [dict get $block samples]
    if {![string is integer -strict $samples] || $samples < $minimum_samples} {
        error "mismatch samples must be a count of at least $minimum_samples, not \"$samples\""
    }
    if {![string is integer -strict [dict get $block seed]]} {
        error "mismatch seed must be an integer, not \"[dict get $block seed]\""
    }
    dict for {model geometries} [dict get $block models] {
        deck::polarity $model
        if {[llength $geometries] < 2} {
            error "$model needs two geometries for the area law, not [llength $geometries]"
        }
        foreach geometry $geometries {
            foreach key {w l current} {
                if {![dict exists $geometry $key]} {
                    error "a $model geometry has no $key: \"$geometry\""
                }
                positive "$model $key" [dict get $geometry $key]
            }
        }
    }

    set capacitance [dict get $block capacitance]
    foreach key {devices corners levels vds} {
        if {![dict exists $capacitance $key]} {
            error "the mismatch capacitance block has no $key"
        }
    }
    positive "capacitance vds" [dict get $capacitance vds]
    foreach level [dict get $capacitance levels] {
        positive "capacitance level" $level
    }
    foreach device [dict get $capacitance devices] {
        if {![dict exists $spec extraction devices $device]} {
            error "capacitance device $device is not an extraction device"
        }
        fit $spec $device
    }
    if {![dict exists $spec extraction devices $source_device]} {
        error "source device $source_device is not an extraction device"
    }
    fit $spec $source_device
    return $block
}

# the fit the sizing uses for a device
proc mismatch::fit {spec device} {
    dict for {role model} [dict get $spec sizing models] {
        if {[dict get $model device] eq $device} {
            return [dict get $model fit]
        }
    }
    error "no sizing model uses device $device"
}

# kit files
proc mismatch::read_file {path} {
    if {![file readable $path]} {
        error "kit file $path is not readable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# sw_mm_vth0 of a model in V um, from models_global.spice
proc mismatch::kit_coefficient {path model} {
    set name sw_mm_vth0_sky130_fd_pr__$model
    set values [regexp -all -inline -line -nocase "^\\+\\s*$name\\s*=\\s*(\\S+)" [read_file $path]]
    if {[llength $values] == 0} {
        error "$path has no parameter $name"
    }
    if {[llength $values] > 2} {
        error "$path sets $name more than once"
    }
    positive "$name in $path" [lindex $values 1]
}

# epsrox and toxe of every model card of a device, which must agree, and Cox in F/um^2
proc mismatch::oxide {path model} {
    variable permittivity
    set lines [split [read_file $path] \n]

    # the model the subcircuit's transistor refers to
    set card ""
    set inside 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+sky130_fd_pr__$model\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^M\S+\s+d\s+g\s+s\s+b\s+(\S+)} $line -> card]} {
            break
        }
    }
    if {$card eq ""} {
        error "$path has no subcircuit sky130_fd_pr__$model with a transistor"
    }

    # its binned cards, each a .model line and its continuation lines
    set bodies {}
    set body ""
    foreach line $lines {
        if {$body ne "" && [string index $line 0] eq "+"} {
            append body " " [string range $line 1 end]
            continue
        }
        if {$body ne "" && [string index $line 0] eq "*"} {
            continue
        }
        if {$body ne ""} {
            lappend bodies $body
            set body ""
        }
        if {[regexp -nocase "^\\.model\\s+[string map {. \\.} $card]\\.\\d+\\s+(.*)$" $line -> rest]} {
            set body " $rest"
        }
    }
    if {$body ne ""} {
        lappend bodies $body
    }
    if {[llength $bodies] == 0} {
        error "$path has no model card $card"
    }

    set result {}
    foreach key {epsrox toxe} {
        set values {}
        foreach body $bodies {
            if {![regexp -nocase "\\s$key\\s*=\\s*(\\S+)" $body -> value]} {
                error "a model card $card of $path has no $key"
            }
            lappend values [positive "$key of $card" $value]
        }
        set distinct [lsort -unique -real $values]
        if {[llength $distinct] != 1} {
            error "the model cards $card of $path differ in $key: $distinct"
        }
        dict set result $key [lindex $distinct 0]
    }
    dict set result cox [number [expr {[dict get $result epsrox] * $permittivity / [dict get $result toxe] * 1e-12}]]
    return $result
}

# decks
proc mismatch::number {value} {
    return [format %.6g $value]
}

# Copies of a diode-connected device, one set a geometry, each copy drawing its own V_T shift.
# The lib section sets MC_MM_SWITCH to 0, so we set it to 1 after the .lib line and not before.
proc mismatch::samples_deck {spec models model} {
    set block [dict get $spec extraction mismatch]
    set sign [deck::polarity $model]
    set samples [dict get $block samples]
    set corner [dict get $block corner]
    set elements {}
    set control [list "option temp = [dict get $block temp]" "echo \"olive mismatch $model $corner\"" op]
    set index 0
    foreach geometry [dict get $block models $model] {
        incr index
        dict with geometry {
            lappend elements "* geometry $index, W $w um, L $l um"
            lappend control "echo \"olive geometry $index $w $l $samples\""
            for {set copy 1} {$copy <= $samples} {incr copy} {
                set node m${index}_$copy
                lappend elements \
                    "i$node [expr {$sign > 0 ? "0 $node" : "$node 0"}] $current" \
                    "x$node $node $node 0 0 sky130_fd_pr__$model w=$w l=$l"
                lappend control "let olive_a = $sign * v($node)" "echo \"olive sample \$&olive_a\""
            }
            lappend control "echo \"olive end\""
        }
    }
    lappend control "echo \"olive done\""

    set extraction [dict get $spec extraction]
    set text [join [list \
        "* olive mismatch of $model at corner $corner, written by tclsh tool/olive.tcl" \
        ".lib $models $corner" \
        ".param mc_mm_switch=1" \
        ".option seed=[dict get $block seed]" \
        ".option gmin=[dict get $extraction gmin] abstol=[dict get $extraction abstol]" \
        {*}$elements .control {*}$control .endc .end] \n]
    return "$text\n"
}

# Each device and level is a loop: the current source forces I = i_f I_S into the drain, and a
# high-gain source drives the gate until the drain sits at V_DS.
#
# For the source coefficient a loop of the same kind sets the gate at V_S = 0 and V_DS = 0.25 V. Two
# copies share that gate, with their sources at 0 and at 10 mV and their drains held V_DS above, so
# one op gives both currents at the same gate voltage.
proc mismatch::capacitance_deck {spec models acm corner} {
    variable loop_gain
    variable source_device
    variable source_level
    variable source_vds
    variable source_step
    set block [dict get $spec extraction mismatch capacitance]
    set vds [dict get $block vds]
    set temps [dict get $spec temps]
    set elements {}
    set points {}
    foreach device [dict get $block devices] {
        set size [dict get $spec extraction devices $device]
        set model [dict get $size model]
        set sign [deck::polarity $model]
        set index 0
        foreach level [dict get $block levels] {
            incr index
            set node c_${device}_$index
            lappend elements "* $device at i_f $level" \
                "i$node [expr {$sign > 0 ? "0 ${node}_d" : "${node}_d 0"}] 0" \
                "e$node ${node}_g 0 ${node}_d ${node}_r $loop_gain" \
                "v$node ${node}_r 0 [number [expr {$sign * $vds}]]" \
                "x$node ${node}_d ${node}_g 0 0 sky130_fd_pr__$model w=[dict get $size w] l=[dict get $size l]"
            lappend points [list $device $level $node $model $sign]
        }
    }

    # source coefficient
    set source_size [dict get $spec extraction devices $source_device]
    set source_model [dict get $source_size model]
    set source_sign [deck::polarity $source_model]
    set source_node s_$source_device
    set geometry "w=[dict get $source_size w] l=[dict get $source_size l]"
    set drain [number [expr {$source_sign * $source_vds}]]
    lappend elements "* $source_device source coefficient at i_f $source_level" \
        "i$source_node [expr {$source_sign > 0 ? "0 ${source_node}_d" : "${source_node}_d 0"}] 0" \
        "e$source_node ${source_node}_g 0 ${source_node}_d ${source_node}_r $loop_gain" \
        "v$source_node ${source_node}_r 0 $drain" \
        "x$source_node ${source_node}_d ${source_node}_g 0 0 sky130_fd_pr__$source_model $geometry" \
        "v${source_node}_zd ${source_node}_zd 0 $drain" \
        "x${source_node}_z ${source_node}_zd ${source_node}_g 0 0 sky130_fd_pr__$source_model $geometry" \
        "v${source_node}_ss ${source_node}_ss 0 [number [expr {$source_sign * $source_step}]]" \
        "v${source_node}_sd ${source_node}_sd ${source_node}_ss $drain" \
        "x${source_node}_s ${source_node}_sd ${source_node}_g ${source_node}_ss 0 sky130_fd_pr__$source_model $geometry"

    set control [list "echo \"olive capacitance $corner\""]
    foreach temp $temps {
        foreach point $points {
            lassign $point device level node
            set size [dict get $spec extraction devices $device]
            set parameters [core::device $acm $corner $device [fit $spec $device] $temp]
            set current [expr {$level * [dict get $parameters isq] * [dict get $size w] / [dict get $size l]}]
            lappend control "alter i$node dc = [number $current]"
        }
        set parameters [core::device $acm $corner $source_device [fit $spec $source_device] $temp]
        set current [expr {$source_level * [dict get $parameters isq] * [dict get $source_size w] / [dict get $source_size l]}]
        lappend control "alter i$source_node dc = [number $current]"
        lappend control "option temp = $temp" "echo \"olive temp $temp\"" op
        foreach point $points {
            lassign $point device level node model sign
            set instance "@m.x$node.msky130_fd_pr__$model"
            lappend control \
                "let olive_a = @i$node\[dc\]" \
                "let olive_b = $sign * v(${node}_d)" \
                "let olive_c = abs($instance\[id\])" \
                "let olive_d = $instance\[cgg\]" \
                "echo \"olive point $device $level \$&olive_a \$&olive_b \$&olive_c \$&olive_d\""
        }
        set card msky130_fd_pr__$source_model\[id\]
        lappend control \
            "let olive_a = @i$source_node\[dc\]" \
            "let olive_b = $source_sign * v(${source_node}_d)" \
            "let olive_c = abs(@m.x$source_node.$card)" \
            "let olive_d = abs(@m.x${source_node}_z.$card)" \
            "let olive_e = abs(@m.x${source_node}_s.$card)" \
            "echo \"olive source $source_device $source_level \$&olive_a \$&olive_b \$&olive_c \$&olive_d \$&olive_e\""
        lappend control "echo \"olive end\""
    }
    lappend control "echo \"olive done\""

    set extraction [dict get $spec extraction]
    set text [join [list \
        "* olive gate capacitance at corner $corner, written by tclsh tool/olive.tcl" \
        ".lib $models $corner" \
        ".option gmin=[dict get $extraction gmin] abstol=[dict get $extraction abstol]" \
        {*}$elements .control {*}$control .endc .end] \n]
    return "$text\n"
}

# what each run must print: {w l samples} a geometry, and {temp {{device level} ...} {device level}}
# a corner, the last pair for the source coefficient
proc mismatch::samples_manifest {spec model} {
    set block [dict get $spec extraction mismatch]
    lmap geometry [dict get $block models $model] {
        list [dict get $geometry w] [dict get $geometry l] [dict get $block samples]
    }
}

proc mismatch::capacitance_manifest {spec} {
    variable source_device
    variable source_level
    set block [dict get $spec extraction mismatch capacitance]
    set points {}
    foreach device [dict get $block devices] {
        foreach level [dict get $block levels] {
            lappend points [list $device $level]
        }
    }
    lmap temp [dict get $spec temps] {list $temp $points [list $source_device $source_level]}
}

# readers of ngspice output

# Returns the analysis temperature of ngspice's own lines of an op, "" for the others. The gmin
# stepping notes come through stderr, so they may stand anywhere in the log.
proc mismatch::ngspice_line {path number line} {
    switch -regexp -matchvar match -- $line {
        {^$} -
        {^Note: No compatibility mode selected!$} -
        {^Using SPARSE 1\.3 as Direct Linear Solver$} -
        {^ Reference value :\s+\S+$} -
        {^Note: Starting dynamic gmin stepping$} -
        {^Note: Dynamic gmin stepping completed$} -
        {^No\. of Data Rows : 1$} -
        {^Note: Simulation executed from \.control section $} {return ""}
        {^Doing analysis at TEMP = (\S+) and TNOM = \S+$} {
            return [parse::number $path $number [lindex $match 1]]
        }
    }
    fail $path $number "unrecognised line \"$line\""
}

# Returns one list of V_GS magnitudes a geometry, in the manifest's order ({w l samples} each)
proc mismatch::read_samples {path model corner temp manifest} {
    set result {}
    set state start
    set analysis ""
    set number 0
    foreach line [parse::lines $path output] {
        incr number
        set line [parse::progress $path $number $line]
        if {$state eq "samples"} {
            if {[regexp {^olive sample (\S+)$} $line -> value]} {
                lappend values [parse::number $path $number $value]
                continue
            }
            if {$line ne "olive end"} {
                fail $path $number "unrecognised line \"$line\" in geometry $index"
            }
            if {[llength $values] < $samples} {
                fail $path $number "geometry $index has [llength $values] samples, fewer than the $samples required"
            }
            if {[llength $values] > $samples} {
                fail $path $number "geometry $index has [llength $values] samples, not $samples"
            }
            if {[llength [lsort -unique -real $values]] < 2} {
                fail $path $number "the samples of geometry $index are all equal, so no mismatch was drawn"
            }
            lappend result $values
            set state model
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^Circuit: \* olive mismatch of (\S+) at corner (\S+), written by tclsh tool/olive\.tcl$} {
                if {[lindex $match 1] ne $model || [lindex $match 2] ne $corner} {
                    fail $path $number "a deck of [lindex $match 1] at [lindex $match 2], not $model at $corner"
                }
            }
            {^olive mismatch (\S+) (\S+)$} {
                if {$state ne "start" || [lindex $match 1] ne $model || [lindex $match 2] ne $corner} {
                    fail $path $number "unexpected section \"$line\""
                }
                set state model
            }
            {^olive geometry (\d+) (\S+) (\S+) (\d+)$} {
                lassign $match -> index w l samples
                set expected [lindex $manifest [llength $result]]
                if {$state ne "model" || $index != [llength $result] + 1 || [llength $expected] != 3
                        || abs($w - [lindex $expected 0]) > 1e-9 || abs($l - [lindex $expected 1]) > 1e-9} {
                    fail $path $number "unexpected section \"$line\""
                }
                if {$samples < [lindex $expected 2]} {
                    fail $path $number "geometry $index was run with $samples samples, fewer than the [lindex $expected 2] required"
                }
                if {$analysis eq "" || abs($analysis - $temp) > 1e-6} {
                    fail $path $number "geometry $index was simulated at \"$analysis\" C, not $temp C"
                }
                set samples [lindex $expected 2]
                set values {}
                set state samples
            }
            {^olive done$} {
                if {$state ne "model" || [llength $result] != [llength $manifest]} {
                    fail $path $number "$model has no section for geometry [expr {[llength $result] + 1}]"
                }
                set state done
            }
            default {
                set temperature [ngspice_line $path $number $line]
                if {$temperature ne ""} {
                    set analysis $temperature
                }
            }
        }
    }
    if {$state eq "start"} {
        error "$path: no section for $model"
    }
    if {$state ne "done"} {
        error "$path: the output ends before geometry [expr {[llength $result] + 1}] of $model is complete"
    }
    return $result
}

# -U_T ln(I(V_S = step) / I(V_S = 0)) / step
proc mismatch::source_coefficient {zero shifted temp} {
    variable boltzmann
    variable charge
    variable source_step
    set thermal [expr {$boltzmann * ($temp + 273.15) / $charge}]
    expr {-$thermal * log($shifted / $zero) / $source_step}
}

# Returns {capacitance {temp {device {level cgg}}} source {temp s}}, with cgg in F
proc mismatch::read_capacitance {path corner vds manifest} {
    variable vds_tolerance
    variable current_tolerance
    variable source_vds
    variable source_range
    set data {}
    set source {}
    set state start
    set analysis ""
    set section -1
    set number 0
    foreach line [parse::lines $path output] {
        incr number
        set line [parse::progress $path $number $line]
        switch -regexp -matchvar match -- $line {
            {^Circuit: \* olive gate capacitance at corner (\S+), written by tclsh tool/olive\.tcl$} {
                if {[lindex $match 1] ne $corner} {
                    fail $path $number "a deck of corner [lindex $match 1], not $corner"
                }
            }
            {^olive capacitance (\S+)$} {
                if {$state ne "start" || [lindex $match 1] ne $corner} {
                    fail $path $number "unexpected section \"$line\""
                }
                set state corner
            }
            {^olive temp (\S+)$} {
                incr section
                lassign [lindex $manifest $section] temp points expected_source
                if {$state ne "corner" || $section >= [llength $manifest]} {
                    fail $path $number "unexpected section \"$line\""
                }
                if {[lindex $match 1] ne $temp} {
                    fail $path $number "corner $corner has no section for $temp C (found \"$line\")"
                }
                set analysis ""
                set next 0
                set state points
            }
            {^olive point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} {
                lassign $match -> device level forced drain current cgg
                if {$state ne "points" || $next >= [llength $points]} {
                    fail $path $number "unexpected point \"$line\""
                }
                lassign [lindex $points $next] expected_device expected_level
                if {$device ne $expected_device || $level ne $expected_level} {
                    fail $path $number "$temp C has no point of $expected_device at i_f $expected_level (found $device at $level)"
                }
                if {$analysis eq "" || abs($analysis - $temp) > 1e-6} {
                    fail $path $number "$device at i_f $level was simulated at \"$analysis\" C, not $temp C"
                }
                foreach name {forced drain current cgg} {
                    set $name [parse::number $path $number [set $name]]
                }
                if {$forced <= 0} {
                    fail $path $number "$device at i_f $level: the forced current $forced A is not positive"
                }
                if {abs($drain - $vds) > $vds_tolerance} {
                    fail $path $number "$device at i_f $level: the drain sits at $drain V, not $vds V"
                }
                if {abs($current - $forced) > $current_tolerance * $forced} {
                    fail $path $number "$device at i_f $level: the device carries $current A, not the forced $forced A"
                }
                if {$cgg <= 0} {
                    fail $path $number "$device at i_f $level: cgg $cgg is not positive"
                }
                dict set data $temp $device $level $cgg
                incr next
            }
            {^olive source (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} {
                lassign $match -> device level forced drain current zero shifted
                if {$state ne "points" || $next != [llength $points]} {
                    fail $path $number "unexpected source line \"$line\""
                }
                lassign $expected_source expected_device expected_level
                if {$device ne $expected_device || $level ne $expected_level} {
                    fail $path $number "$temp C has no source coefficient of $expected_device at i_f $expected_level\
(found $device at $level)"
                }
                if {$analysis eq "" || abs($analysis - $temp) > 1e-6} {
                    fail $path $number "the source coefficient of $device was simulated at \"$analysis\" C, not $temp C"
                }
                foreach name {forced drain current zero shifted} {
                    set $name [parse::number $path $number [set $name]]
                }
                if {$forced <= 0} {
                    fail $path $number "$device source coefficient: the forced current $forced A is not positive"
                }
                if {abs($drain - $source_vds) > $vds_tolerance} {
                    fail $path $number "$device source coefficient: the drain sits at $drain V, not $source_vds V"
                }
                if {abs($current - $forced) > $current_tolerance * $forced} {
                    fail $path $number "$device source coefficient: the loop carries $current A, not the forced $forced A"
                }
                if {abs($zero - $current) > $current_tolerance * $current} {
                    fail $path $number "$device source coefficient: the copy at V_S = 0 carries $zero A, not the loop's $current A"
                }
                if {$shifted <= 0} {
                    fail $path $number "$device source coefficient: the shifted copy carries $shifted A"
                }
                set coefficient [source_coefficient $zero $shifted $temp]
                lassign $source_range low high
                if {$coefficient < $low || $coefficient > $high} {
                    fail $path $number "$device source coefficient [number $coefficient] at $temp C is implausible,\
outside $low to $high"
                }
                dict set source $temp [number $coefficient]
                set state source
            }
            {^olive end$} {
                if {$state eq "points" && $next == [llength $points]} {
                    fail $path $number "$temp C has no source coefficient of [join $expected_source " at i_f "]"
                }
                if {$state ne "source"} {
                    lassign [lindex $points $next] device level
                    fail $path $number "$temp C has no point of $device at i_f $level"
                }
                set state corner
            }
            {^olive done$} {
                if {$state ne "corner" || $section != [llength $manifest] - 1} {
                    fail $path $number "corner $corner has no section for [lindex $manifest [expr {$section + 1}] 0] C"
                }
                set state done
            }
            default {
                set temperature [ngspice_line $path $number $line]
                if {$temperature ne ""} {
                    set analysis $temperature
                }
            }
        }
    }
    if {$state eq "start"} {
        error "$path: no section for corner $corner"
    }
    if {$state ne "done"} {
        error "$path: the output ends before the end of corner $corner"
    }
    dict create capacitance $data source $source
}

# analysis
proc mismatch::coefficients {manifest samples kit} {
    set geometries {}
    set total 0.0
    foreach geometry $manifest values $samples {
        lassign $geometry w l
        set mean [mc::mean $values]
        set sigma [mc::sigma $values]
        set avt [expr {$sigma * sqrt($w * $l)}]
        set total [expr {$total + $avt}]
        lappend geometries [dict create w $w l $l samples [llength $values] mean [number $mean] sigma [number $sigma] \
            avt [number $avt]]
    }
    set avt [expr {$total / [llength $manifest]}]
    dict create avt [number $avt] kit $kit ratio [number [expr {$avt / $kit}]] geometries $geometries
}

# cgg per gate area in F/um^2
proc mismatch::per_area {spec corner data} {
    set result {}
    dict for {temp devices} $data {
        dict for {device levels} $devices {
            set size [dict get $spec extraction devices $device]
            set area [expr {[dict get $size w] * [dict get $size l]}]
            dict for {level cgg} $levels {
                dict set result $device $corner $temp $level [number [expr {$cgg / $area}]]
            }
        }
    }
    return $result
}

# output
proc mismatch::write_tcl {path mismatch} {
    set channel [open $path w]
    puts $channel "# Generated by tclsh tool/olive.tcl mismatch: V_T mismatch coefficients, gate capacitance per area\
and the source coefficient"
    puts $channel "set mismatch {}"
    foreach key {coefficient oxide devices} {
        puts $channel [list dict set mismatch $key [dict get $mismatch $key]]
    }
    dict for {device corners} [dict get $mismatch capacitance] {
        puts $channel [list dict set mismatch capacitance $device $corners]
    }
    puts $channel [list dict set mismatch source [dict get $mismatch source]]
    close $channel
}

proc mismatch::write_rst {path spec mismatch} {
    variable source_device
    variable source_level
    variable source_vds
    variable source_step
    set block [dict get $spec extraction mismatch]
    set corner [dict get $block corner]
    set temp [dict get $block temp]
    set rule "======== ===== ===== ======= ========= ============ ============ ====="
    set lines [list \
        ".. Generated by tclsh tool/olive.tcl mismatch (make acm); edit the generator, not this file." \
        "" \
        "Mismatch and gate capacitance" \
        "=============================" \
        "" \
        "The V_T mismatch of each device type was drawn by the kit on [dict get $block samples] copies of each geometry\
at $corner and $temp C. A_VT is sigma(V_GS) times sqrt(W L), and the kit's value is its sw_mm_vth0." \
        "" \
        $rule \
        [format "%-8s %5s %5s %7s %9s %12s %12s %5s" model W L samples "sigma" A_VT "kit A_VT" ratio] \
        [format "%-8s %5s %5s %7s %9s %12s %12s %5s" "" um um "" mV "mV um" "mV um" ""] \
        $rule]
    dict for {model coefficient} [dict get $mismatch coefficient] {
        foreach geometry [dict get $coefficient geometries] {
            dict with geometry {
                lappend lines [format "%-8s %5s %5s %7d %9.3f %12.3f %12.3f %5.3f" [string map {_01v8_lvt ""} $model] $w $l $samples \
                    [expr {$sigma * 1e3}] [expr {$avt * 1e3}] [expr {[dict get $coefficient kit] * 1e3}] \
                    [expr {$avt / [dict get $coefficient kit]}]]
            }
        }
    }
    lappend lines $rule "" \
        "The gate capacitance cgg per gate area is read at V_DS = [dict get $block capacitance vds] V with the drain current\
forced to i_f I_S. The table holds $corner at $temp C in fF/um^2." \
        ""
    set levels [dict get $block capacitance levels]
    set rule [join [concat {======== ==============} [lrepeat [llength $levels] =========] {=======}] " "]
    lappend lines $rule [format "%-8s %-14s %s %7s" device model [join [lmap level $levels {format %9s "i_f $level"}] " "] Cox] $rule
    dict for {device size} [dict get $mismatch devices] {
        set model [dict get $size model]
        lappend lines [format "%-8s %-14s %s %7.3f" $device $model \
            [join [lmap level $levels {format %9.3f [expr {[dict get $mismatch capacitance $device $corner $temp $level] * 1e15}]}] " "] \
            [expr {[dict get $mismatch oxide $model cox] * 1e15}]]
    }
    lappend lines $rule

    # source coefficient, every corner and temperature
    set size [dict get $spec extraction devices $source_device]
    set temps [lsort -real [dict keys [dict get $mismatch source $corner]]]
    set rule [join [concat ======== [lrepeat [llength $temps] =======]] " "]
    lappend lines "" \
        "The source coefficient s = -U_T d ln I_D / d V_S is 1 for an ideal device in weak inversion. We read it on\
$source_device ([dict get $size model], W/L = [dict get $size w]/[dict get $size l] um) with the gate held where i_f is\
$source_level at V_S = 0, from the currents at V_S = 0 and [number [expr {$source_step * 1e3}]] mV with V_DS =\
$source_vds V." \
        "" \
        $rule [format "%-8s %s" corner [join [lmap temp $temps {format %7s "$temp C"}] " "]] $rule
    dict for {process values} [dict get $mismatch source] {
        lappend lines [format "%-8s %s" $process [join [lmap temp $temps {format %7.3f [dict get $values $temp]}] " "]]
    }
    lappend lines $rule
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# run
proc mismatch::write_deck {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
}

# the extraction's results of the capacitance corners
proc mismatch::load_acm {build corners} {
    set acm {}
    foreach corner $corners {
        set path [file join $build acm $corner.tcl]
        if {![file readable $path]} {
            error "no ACM parameters $path: run tclsh tool/olive.tcl extract first"
        }
        source $path
    }
    return $acm
}

proc mismatch::run {spec build jobs} {
    set block [settings $spec]
    set models [extract::models]
    set acm [load_acm $build [dict get $block capacitance corners]]
    set continuous [file join [file dirname $models] continuous]
    set folder [file join $build acm mismatch]
    file mkdir $folder

    # the kit's own figures, read before any run
    set kit {}
    foreach model [dict keys [dict get $block models]] {
        dict set kit $model [kit_coefficient [file join $continuous models_global.spice] $model]
    }
    set mismatch {}
    set oxide_models [lsort -unique [concat [dict keys [dict get $block models]] \
        [lmap device [dict get $block capacitance devices] {dict get $spec extraction devices $device model}]]]
    foreach model $oxide_models {
        dict set mismatch oxide $model [oxide [file join $continuous models_fet.spice] $model]
    }

    set runs {}
    foreach model [dict keys [dict get $block models]] {
        write_deck [file join $folder $model] [samples_deck $spec $models $model]
        lappend runs [list $model [file join $folder $model]]
    }
    foreach corner [dict get $block capacitance corners] {
        write_deck [file join $folder $corner] [capacitance_deck $spec $models $acm $corner]
        lappend runs [list $corner [file join $folder $corner]]
    }
    set seconds [run::ngspice $runs $jobs [list apply {{line} {puts "mismatch: $line"; flush stdout}}]]
    puts "mismatch: [llength $runs] ngspice runs in [format %.1f $seconds] s"

    foreach model [dict keys [dict get $block models]] {
        set manifest [samples_manifest $spec $model]
        set samples [read_samples [file join $folder $model run.log] $model [dict get $block corner] [dict get $block temp] $manifest]
        dict set mismatch coefficient $model [coefficients $manifest $samples [dict get $kit $model]]
    }
    foreach device [dict get $block capacitance devices] {
        set size [dict get $spec extraction devices $device]
        dict set mismatch devices $device [dict create model [dict get $size model] w [dict get $size w] \
            l [dict get $size l] fit [fit $spec $device]]
    }
    foreach corner [dict get $block capacitance corners] {
        set data [read_capacitance [file join $folder $corner run.log] $corner [dict get $block capacitance vds] \
            [capacitance_manifest $spec]]
        dict for {device corners} [per_area $spec $corner [dict get $data capacitance]] {
            dict set mismatch capacitance $device $corner [dict get $corners $corner]
        }
        dict set mismatch source $corner [dict get $data source]
    }

    write_tcl [file join $build acm mismatch.tcl] $mismatch
    write_rst [file join $build acm mismatch.rst] $spec $mismatch
    return $mismatch
}

# readers for the sizing
proc mismatch::coefficient {mismatch model} {
    if {![dict exists $mismatch coefficient $model avt]} {
        error "no mismatch coefficient of $model"
    }
    return [dict get $mismatch coefficient $model avt]
}

# Quadratic in ln i_f through the three levels centred nearest the level, clamped at the end
# levels, then quadratic in temperature as core::interpolate does.
proc mismatch::capacitance {mismatch device corner temp level} {
    if {![dict exists $mismatch capacitance $device $corner]} {
        error "no gate capacitance of $device at $corner"
    }
    positive "level" $level
    set table [dict get $mismatch capacitance $device $corner]
    set temps [lsort -real [dict keys $table]]
    set values {}
    foreach t $temps {
        set entry [dict get $table $t]
        set levels [lsort -real [dict keys $entry]]
        if {[llength $levels] < 3} {
            error "gate capacitance of $device at $corner, $t C needs three levels, not [llength $levels]"
        }
        set logs [lmap value $levels {expr {log($value)}}]
        set x [expr {min(max(log($level), [lindex $logs 0]), [lindex $logs end])}]
        set middle 1
        while {$middle < [llength $logs] - 2 && $x > ([lindex $logs $middle] + [lindex $logs $middle+1]) / 2.0} {
            incr middle
        }
        set points [lrange $logs $middle-1 $middle+1]
        set cggs [lmap value [lrange $levels $middle-1 $middle+1] {dict get $entry $value}]
        lappend values [core::interpolate $points $cggs $x]
    }
    core::interpolate $temps $values $temp
}

# quadratic in temperature as core::interpolate does
proc mismatch::source_slope {mismatch corner temp} {
    if {![dict exists $mismatch source $corner]} {
        error "no source coefficient at $corner"
    }
    set table [dict get $mismatch source $corner]
    set temps [lsort -real [dict keys $table]]
    core::interpolate $temps [lmap t $temps {dict get $table $t}] $temp
}
