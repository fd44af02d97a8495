# The series stack procedure, drawn and extracted by Magic

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# draws one stack with layout/stack.tcl in a scratch folder and returns its extracted devices,
# one {model w l} a device, or the error the procedure raised
proc extract_stack {model w l n} {
    global root magicrc
    set folder [file join $root build tests stack_[pid]_[incr ::stack_runs]]
    file delete -force $folder
    file mkdir $folder
    set script [open [file join $folder draw.tcl] w]
    puts $script [string map [list @STACK@ [file join $root layout stack.tcl] @ARGS@ [list $model $w $l $n]] {
        source @STACK@
        if {[catch {stack::draw probe {*}{@ARGS@}} message]} {
            set out [open result.txt w]
            puts $out "error: $message"
            close $out
            quit -noprompt
        }
        load probe
        extract all
        ext2spice lvs
        ext2spice
        set out [open result.txt w]
        puts $out done
        close $out
        quit -noprompt
    }]
    close $script
    exec sh -c "cd $folder && magic -dnull -noconsole -rcfile $magicrc draw.tcl < /dev/null > magic.log 2>&1"
    set channel [open [file join $folder result.txt]]
    set result [string trim [read $channel]]
    close $channel
    if {$result ne "done"} {
        error [string range $result 7 end]
    }
    set channel [open [file join $folder probe.spice]]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^X\S+ .* sky130_fd_pr__(\w+) .*\mw=(\S+) .*\ml=(\S+)} $line -> found width length]} {
            lappend devices [list $found $width $length]
        }
    }
    close $channel
    return $devices
}

test stack-nmos-three {three NMOS gates extract as three series devices} -body {
    extract_stack nfet_01v8_lvt 0.5 10 3
} -result {{nfet_01v8_lvt 0.5 10} {nfet_01v8_lvt 0.5 10} {nfet_01v8_lvt 0.5 10}}

test stack-pmos-two {two PMOS gates extract as two series devices} -body {
    extract_stack pfet_01v8_lvt 0.5 20 2
} -result {{pfet_01v8_lvt 0.5 20} {pfet_01v8_lvt 0.5 20}}

test stack-m1 {the M1 stack of sizes.tcl extracts with its segment count} -body {
    source [file join $root design olive_ref sizes.tcl]
    set size [dict get $sizes M1]
    expr {[llength [extract_stack [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size series]]]
        == [dict get $size series]}
} -result 1

test stack-zero-gates {a stack of no gates is refused} -body {
    extract_stack nfet_01v8_lvt 0.5 10 0
} -returnCodes error -result {stack: 0 gates of 0.5 by 10}

test stack-garbled-length {a length that is not a number is refused} -body {
    extract_stack nfet_01v8_lvt 0.5 ten 2
} -returnCodes error -result {stack: 2 gates of 0.5 by ten}

test stack-unknown-model {a device the procedure has no layers for is refused} -body {
    extract_stack nfet_03v3_nvt 0.5 0.9 2
} -returnCodes error -result {stack: no layers for nfet_03v3_nvt}

# Degeneration stacks: the folding alone, and the whole layout drawn and extracted by Magic

set folding [interp create]
$folding eval [list source [file join $root layout stack.tcl]]
$folding eval [list source [file join $root layout degeneration.tcl]]
$folding eval {proc size {name key} {dict get $::sizes $name $key}}

# rows of a stack of SERIES segments of 0.42 by L beside SPAN um
proc fold_stack {series span {l 20}} {
    global folding
    $folding eval [list set sizes [dict create RD [dict create model pfet_01v8_lvt w 0.42 l $l series $series parallel 1]]]
    $folding eval fold RD $span
}

# length of a stack of N segments of 20 um
proc span_of {n} {
    global folding
    $folding eval stack::length 20 $n
}

test fold-full-rows {a stack twice as long as its mirror takes two full rows} -body {
    fold_stack 8 [span_of 4]
} -result {4 4}

test fold-remainder {the remainder of a stack goes in its last row} -body {
    fold_stack 7 [span_of 4]
} -result {4 3}

test fold-ratio {beside a mirror r times as long, r times the segments take the same rows} -body {
    list [fold_stack 7 [span_of 4]] [fold_stack 21 [span_of 12]]
} -result {{4 3} {12 9}}

test fold-one-segment {one segment takes one row} -body {
    fold_stack 1 [span_of 4]
} -result 1

test fold-too-short {a segment longer than the room beside it is refused} -body {
    fold_stack 2 10
} -returnCodes error -result {RD: one segment is longer than the 10 um beside it}

# Draws olive_ref from SIZES and the committed trim map through OLIVE_SIZES in a scratch folder,
# extracts it flat and returns its devices, one {drain gate source bulk model w l} a device
proc extract_layout {label sizes} {
    global root magicrc
    set folder [file join $root build tests layout_[pid]_$label]
    file delete -force $folder
    file mkdir $folder
    set committed [interp create]
    $committed eval [list source [file join $root design olive_ref sizes.tcl]]
    set out [open [file join $folder sizes.tcl] w]
    puts $out [list set sizes $sizes]
    puts $out [list set trim [$committed eval set trim]]
    close $out
    interp delete $committed

    set script [open [file join $folder extract.tcl] w]
    puts $script {
        gds read olive_ref.gds
        load olive_ref
        select top cell
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -o extracted.spice
        quit -noprompt
    }
    close $script
    set draw [list magic -dnull -noconsole -rcfile $magicrc [file join $root layout olive_ref.tcl]]
    exec sh -c "cd $folder && OLIVE_SIZES=[file join $folder sizes.tcl] $draw < /dev/null > draw.log 2>&1"
    if {![file exists [file join $folder olive_ref.gds]]} {
        error "no layout drawn, see [file join $folder draw.log]"
    }
    exec sh -c "cd $folder && magic -dnull -noconsole -rcfile $magicrc extract.tcl < /dev/null > extract.log 2>&1"

    set channel [open [file join $folder extracted.spice]]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) .*\mw=(\S+) .*\ml=(\S+)} $line -> \
                drain gate source bulk model width length]} {
            lappend devices [list $drain $gate $source $bulk $model $width $length]
        }
    }
    return $devices
}

# Follows the devices gated by VSS from NET to VDD and returns their sizes, one {model w l bulk}
# a segment; fails where the chain branches or ends elsewhere
proc degeneration_chain {devices net} {
    set chain {}
    set used {}
    while {$net ne "VDD"} {
        set next {}
        set index 0
        foreach device $devices {
            lassign $device drain gate source bulk model width length
            if {$gate eq "VSS" && [string match pfet* $model] && $index ni $used && $net in [list $drain $source]} {
                lappend next $index
            }
            incr index
        }
        if {[llength $next] != 1} {
            error "[llength $next] VSS-gated pfets on $net after [llength $chain] segments"
        }
        lappend used [lindex $next 0]
        lassign [lindex $devices [lindex $next 0]] drain gate source bulk model width length
        lappend chain [list $model $width $length $bulk]
        set net [expr {$drain eq $net ? $source : $drain}]
    }
    return $chain
}

# every degeneration stack as a chain from its net to VDD, and the mirror source on that net, as
# {RD segments mirror_on_net}, against what SIZES asks for
proc degeneration_found {devices} {
    set found {}
    foreach {name net gate} {RD6 S6 PG RD7 S7 PG RD4 S4 PG RD11 S11 PG RDB SB PC} {
        set chain [degeneration_chain $devices $net]
        set mirrors 0
        foreach device $devices {
            lassign $device drain device_gate source
            if {$device_gate eq $gate && $net in [list $drain $source]} {
                incr mirrors
            }
        }
        lappend found [list $name [lsort -unique $chain] [llength $chain] $mirrors]
    }
    return $found
}

proc degeneration_wanted {sizes} {
    lmap name {RD6 RD7 RD4 RD11 RDB} {
        set size [dict get $sizes $name]
        list $name [list [list [dict get $size model] [dict get $size w] [dict get $size l] VDD]] \
            [dict get $size series] 1
    }
}

test layout-degeneration-committed {every degeneration segment of the committed sizes is drawn, in series from its net to VDD} -body {
    source [file join $root design olive_ref sizes.tcl]
    set devices [extract_layout committed $sizes]
    expr {[degeneration_found $devices] eq [degeneration_wanted $sizes] ? "match" : [degeneration_found $devices]}
} -result match

test layout-degeneration-folded {stacks with a short last row and an output ratio of 3 are drawn whole} -body {
    source [file join $root design olive_ref sizes.tcl]
    foreach name {RD6 RD7 RD4 RDB} {
        dict set sizes $name series 7
    }
    dict set sizes RD11 series 21
    dict set sizes M11 series [expr {3 * [dict get $sizes M6 series]}]
    set devices [extract_layout folded $sizes]
    expr {[degeneration_found $devices] eq [degeneration_wanted $sizes] ? "match" : [degeneration_found $devices]}
} -result match
