# olive headroom: V_DS of M8, M8C, the mirrors and their cascodes from a simulated operating point

namespace eval headroom {
    # device {high node, low node} of its V_DS, PMOS from source to drain
    variable devices {
        M8C  {pg d8}
        M8   {d8 n1}
        M6   {s6 x6}
        M7   {s7 x7}
        M4   {s4 x4}
        M11  {s11 x11}
        M6C  {x6 pg}
        M7C  {x7 ng}
        M4C  {x4 vref}
        M11C {x11 iout}
    }
    # nodes of the block that the op prints, beside VREF and IOUT
    variable nodes {pg pc ng d8 n1 n2 x6 x7 x4 x11 s6 s7 s4 s11 sb}
}

# V_DS of every device and its margin over margin U_T: {device {vds limit}}, and the device with
# the least margin as {device vds limit}
proc headroom::check {voltages vdd temp margin} {
    variable devices
    set limit [expr {$margin * [core::thermal_voltage $temp]}]
    set result {}
    set worst {}
    dict for {device pair} $devices {
        lassign $pair high low
        foreach node $pair {
            if {![dict exists $voltages $node]} {
                error "no voltage of [string toupper $node] for $device"
            }
        }
        set vds [expr {[dict get $voltages $high] - [dict get $voltages $low]}]
        dict set result $device [list $vds $limit]
        if {$worst eq "" || $vds - $limit < [lindex $worst 1] - [lindex $worst 2]} {
            set worst [list $device $vds $limit]
        }
    }
    return [list $result $worst]
}

# drop across each degeneration stack, VDD less its drain node
proc headroom::drops {voltages vdd} {
    set result {}
    foreach device {RD6 RD7 RD4 RD11 RDB} node {s6 s7 s4 s11 sb} {
        if {![dict exists $voltages $node]} {
            error "no voltage of [string toupper $node] for $device"
        }
        dict set result $device [expr {$vdd - [dict get $voltages $node]}]
    }
    return $result
}

# One deck of candidates at one corner and supply: the op only, node voltages of each printed.
# candidates are {index sizes predictions}; returns {text manifest}.
proc headroom::deck {models corner entry vdd candidates} {
    variable nodes
    set lines [list "* headroom of the sweep candidates at $corner, $vdd V, written by tclsh tool/olive.tcl sweep" \
        ".lib $models [dict get $entry process]" ".temp [dict get $entry temp]" "vsup vdd 0 $vdd"]
    set indices {}
    foreach candidate $candidates {
        lassign $candidate index sizes predictions
        # the nearest predicted corner gives the first guess
        set nearest [expr {[dict exists $predictions $corner] ? $corner : [string match *_cold $corner] ? "ss_cold" : "ff_hot"}]
        lappend lines "* candidate $index" {*}[sweep::devices $index $sizes] \
            [sweep::nodeset $index [dict get $predictions $nearest nodes]] \
            "vsupply_$index vdd vdd_$index 0" \
            "cload_$index vref_$index 0 1p" \
            "vmeas_$index iout_$index load_$index 0" \
            "xload_$index load_$index load_$index 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20"
        lappend indices $index
    }
    lappend lines .control op
    foreach index $indices {
        set values [list "v(vref_$index)" "v(iout_$index)"]
        foreach node $nodes {
            lappend values "v(c${index}_$node)"
        }
        set names {}
        foreach value $values name [concat vref iout $nodes] {
            lappend lines "let olive_$name = $value"
            lappend names "\$&olive_$name"
        }
        lappend lines "echo olive headroom $index [join $names]"
    }
    lappend lines "echo olive done" .endc .end
    return [list "[join $lines \n]\n" $indices]
}

# {index {node voltage}} of one run; every candidate once, with every node
proc headroom::read {path indices} {
    variable nodes
    set names [concat vref iout $nodes]
    set result {}
    foreach entry [parse::olive_lines $path "headroom run"] {
        lassign $entry number text
        if {![regexp {^headroom (\S+) (.*)$} $text -> index values]} {
            continue
        }
        if {$index ni $indices || [dict exists $result $index]} {
            parse::fail $path $number "candidate $index is not expected here"
        }
        set values [regexp -all -inline {\S+} $values]
        if {[llength $values] != [llength $names]} {
            parse::fail $path $number "[llength $values] voltages, not [llength $names]"
        }
        foreach name $names value $values {
            dict set result $index $name [parse::number $path $number $value]
        }
    }
    foreach index $indices {
        if {![dict exists $result $index]} {
            error "$path: no voltages of candidate $index"
        }
    }
    return $result
}

# The op of every candidate at every headroom corner, batched; returns {index {corner voltages}}
proc headroom::simulate {spec limits models folder candidates jobs} {
    set block [dict get $spec sizing headroom]
    set batch [dict get $spec sizing batch]
    set runs {}
    set decks {}
    foreach corner [dict get $block corners] {
        set entry [dict get $limits corners $corner]
        for {set first 0} {$first < [llength $candidates]} {incr first $batch} {
            set group [lrange $candidates $first [expr {$first + $batch - 1}]]
            set name "$corner-headroom-[lindex $group 0 0]"
            set run_folder [file join $folder $name]
            file delete -force $run_folder
            file mkdir $run_folder
            lassign [deck $models $corner $entry [dict get $block vdd] $group] text indices
            set channel [open [file join $run_folder deck.sp] w]
            puts -nonewline $channel $text
            close $channel
            lappend runs [list $name $run_folder]
            lappend decks [list $run_folder $corner $indices]
        }
    }
    set seconds [run::ngspice $runs $jobs]
    set result {}
    foreach deck $decks {
        lassign $deck run_folder corner indices
        dict for {index voltages} [read [file join $run_folder run.log] $indices] {
            dict set result $index $corner $voltages
        }
    }
    return [list $result $seconds]
}

# Margins of one candidate at every corner: {corner {devices worst drops}}, and the reasons it fails
proc headroom::judge {spec limits voltages} {
    set block [dict get $spec sizing headroom]
    set vdd [dict get $block vdd]
    set figures {}
    set reasons {}
    dict for {corner values} $voltages {
        set temp [dict get $limits corners $corner temp]
        lassign [check $values $vdd $temp [dict get $block margin]] devices worst
        dict set figures $corner [dict create devices $devices worst $worst drops [drops $values $vdd] voltages $values]
        lassign $worst device vds limit
        if {$vds < $limit} {
            lappend reasons [format "%s at %g V: V_DS of %s is %.0f mV, under %g U_T (%.0f mV)" \
                $corner $vdd $device [expr {1000 * $vds}] [dict get $block margin] [expr {1000 * $limit}]]
        }
    }
    return [list $figures $reasons]
}
