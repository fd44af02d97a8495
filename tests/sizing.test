# The sizes, the schematic and the netlist against the table of doc/sizing.rst

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design olive_ref schematic.tcl]

# rows of the first table with the header "Device": name -> {model w l segments units}
proc sizing_table {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines {^Device\s+Model\s+W \(um\)\s+L \(um\)\s+Segments\s+Units}]
    if {$start < 1 || ![regexp {^=+( +=+)+$} [lindex $lines [expr {$start - 1}]]]} {
        error "$path: no sizing table"
    }
    set rows {}
    for {set index [expr {$start + 2}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^=+( +=+)+$} $line]} {
            return $rows
        }
        if {[llength $line] != 7 || ![string is double -strict [lindex $line 2]]
                || ![string is double -strict [lindex $line 3]]
                || ![string is integer -strict [lindex $line 4]]
                || ![string is integer -strict [lindex $line 5]]} {
            error "$path:[expr {$index + 1}]: cannot read \"$line\""
        }
        lassign $line name model w l segments units
        dict set rows $name [list $model $w $l $segments $units]
    }
    error "$path: the sizing table is not closed"
}

# kit devices of a netlist or schematic grouped by device name: name -> {model w l count}
proc device_groups {devices} {
    set groups {}
    foreach {instance model w l} $devices {
        regsub {_[0-9]+$} $instance {} name
        if {[dict exists $groups $name]} {
            lassign [dict get $groups $name] model0 w0 l0 count
            if {$model ne $model0 || $w != $w0 || $l != $l0} {
                error "$instance differs from the rest of $name"
            }
            dict set groups $name [list $model $w $l [incr count]]
        } else {
            dict set groups $name [list $model $w $l 1]
        }
    }
    return $groups
}

proc table_groups {table} {
    set groups {}
    dict for {name row} $table {
        lassign $row model w l segments units
        dict set groups $name [list $model $w $l [expr {$segments * $units}]]
    }
    return $groups
}

proc schematic_devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    foreach {match model attributes} [regexp -all -inline {C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{([^\}]*)\}} $text] {
        if {![regexp {name=(\S+)} $attributes -> name] || ![regexp {\mW=(\S+)} $attributes -> w]
                || ![regexp {\mL=(\S+)} $attributes -> l]} {
            error "$path: cannot read \"$attributes\""
        }
        lappend devices $name $model $w $l
    }
    return $devices
}

proc netlist_devices {path} {
    set channel [open $path]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp -nocase {^X(\S+) .* sky130_fd_pr__(\w+) .*\mW=(\S+)} $line -> name model w]
                || ![regexp -nocase {\mL=(\S+)} $line -> l]} {
            close $channel
            error "$path: cannot read \"$line\""
        }
        lappend devices $name $model $w $l
    }
    close $channel
    return $devices
}

proc expanded_devices {sizes nets} {
    set devices {}
    foreach device [expand $sizes $nets] {
        lassign $device name size
        lappend devices $name [dict get $size model] [dict get $size w] [dict get $size l]
    }
    return $devices
}

proc same_groups {left right} {
    if {[lsort [dict keys $left]] ne [lsort [dict keys $right]]} {
        return "devices [lsort [dict keys $left]] against [lsort [dict keys $right]]"
    }
    dict for {name group} $left {
        lassign $group model w l count
        lassign [dict get $right $name] model1 w1 l1 count1
        if {$model ne $model1 || $w != $w1 || $l != $l1 || $count != $count1} {
            return "$name: $group against [dict get $right $name]"
        }
    }
    return same
}

set doc [file join $root doc sizing.rst]

test sizing-table-read {the sizing table has every device of sizes.tcl} -body {
    lsort [dict keys [sizing_table $doc]]
} -result [lsort [dict keys $sizes]]

test sizing-expand {series stacks and units of sizes.tcl agree with the table} -body {
    same_groups [device_groups [expanded_devices $sizes $nets]] [table_groups [sizing_table $doc]]
} -result same

test sizing-stack-nodes {a stack of three runs from drain to source through two inner nodes} -body {
    set devices [expand {M3 {model nfet_01v8_lvt w 0.5 l 10 series 3 parallel 1}} {M3 {N2 VREF VSS VSS}}]
    lmap device $devices {lindex $device 2}
} -result {{N2 VREF M3_1 VSS} {M3_1 VREF M3_2 VSS} {M3_2 VREF VSS VSS}}

test sizing-units {parallel units share their terminals} -body {
    set devices [expand {M9 {model nfet_01v8_lvt w 1 l 8 series 1 parallel 2}} {M9 {NG NG N2 VSS}}]
    lmap device $devices {list [lindex $device 0] [lindex $device 2]}
} -result {{M9_0 {NG NG N2 VSS}} {M9_1 {NG NG N2 VSS}}}

test sizing-schematic {the generated schematic has the devices of the table} -body {
    same_groups [device_groups [schematic_devices [file join $root build schematic olive_ref.sch]]] \
        [table_groups [sizing_table $doc]]
} -result same

test sizing-netlist {the netlist has the devices of the table} -body {
    same_groups [device_groups [netlist_devices [file join $root build netlist olive_ref.spice]]] \
        [table_groups [sizing_table $doc]]
} -result same

test sizing-committed {the committed schematic is the one the generator writes} -body {
    set channel [open [file join $root design olive_ref olive_ref.sch]]
    set committed [read $channel]
    close $channel
    expr {$committed eq "[schematic [expand $sizes $nets] $ports]"}
} -result 1

# garbled inputs
test sizing-zero-series {a stack of no segments is refused} -body {
    expand {M1 {model nfet_01v8_lvt w 0.5 l 10 series 0 parallel 1}} {M1 {VREF VREF N1 VSS}}
} -returnCodes error -result {M1: series 0 and parallel 1}

test sizing-series-and-units {a device both stacked and in units is refused} -body {
    expand {M1 {model nfet_01v8_lvt w 0.5 l 10 series 2 parallel 2}} {M1 {VREF VREF N1 VSS}}
} -returnCodes error -result {M1: series 2 and parallel 2}

test sizing-missing-key {a device without a series count is refused} -body {
    expand {M1 {model nfet_01v8_lvt w 0.5 l 10 parallel 1}} {M1 {VREF VREF N1 VSS}}
} -returnCodes error -match glob -result {key "series" not known*}

test sizing-unconnected {a device missing from the connection table is refused} -body {
    expand {MX {model nfet_01v8_lvt w 0.5 l 10 series 1 parallel 1}} {M1 {VREF VREF N1 VSS}}
} -returnCodes error -match glob -result {key "MX" not known*}

test sizing-missing-size {a device of the netlist without its size is refused, by name} -body {
    check_sizes [dict remove $sizes RD11] $nets
} -returnCodes error -result {sizes.tcl has no RD11, which the netlist connects}

test sizing-writer-missing-size {the schematic writer exits non-zero on sizes.tcl without RDB} -body {
    set folder [file join $root build tests schematic_missing]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root design olive_ref schematic.tcl] $folder
    set channel [open [file join $root design olive_ref sizes.tcl]]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s+RDB\s}]
    close $channel
    set channel [open [file join $folder sizes.tcl] w]
    puts $channel [join $lines \n]
    close $channel
    list [catch {exec tclsh [file join $folder schematic.tcl] [file join $folder olive_ref.sch]} message] \
        [string match "*sizes.tcl has no RDB*" $message] [file exists [file join $folder olive_ref.sch]]
} -result {1 1 0}

test sizing-garbled-table {a table row with a word for a width is refused} -body {
    sizing_table [file join $root tests cases first_sizing_garbled.rst]
} -returnCodes error -match glob -result {*:8: cannot read "M2      nfet_01v8_lvt  half*}

test sizing-missing-table {a document without the table is refused} -body {
    sizing_table [file join $root tests cases first_sizing_missing.rst]
} -returnCodes error -match glob -result {*: no sizing table}

test sizing-unequal-groups {a changed segment count is found in either direction} -body {
    set table {M1 {nfet_01v8_lvt 0.5 10 8}}
    set fewer [dict replace $table M1 {nfet_01v8_lvt 0.5 10 7}]
    list [same_groups $fewer $table] [same_groups $table $fewer]
} -result {{M1: nfet_01v8_lvt 0.5 10 7 against nfet_01v8_lvt 0.5 10 8} {M1: nfet_01v8_lvt 0.5 10 8 against nfet_01v8_lvt 0.5 10 7}}

test sizing-doc-generated {the table of doc/sizing.rst is the one the sweep writes} -body {
    set channel [open [file join $root build sweep sizes.rst]]
    set built [string trim [read $channel]]
    close $channel
    set channel [open $doc]
    set text [read $channel]
    close $channel
    expr {[string first $built $text] >= 0}
} -result 1
