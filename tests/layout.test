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
