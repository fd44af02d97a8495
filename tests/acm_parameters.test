# The extracted ACM parameters (make acm) against a hand point, against each other and against second simulations

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {acm deck parse run extract} {
    source [file join $root tool $module.tcl]
}
source [file join $root design olive_ref spec.tcl]
set acm {}
foreach corner [dict get $spec corners] {
    source [file join $root build acm $corner.tcl]
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# one sweep of the extraction's own run of a corner
proc sweep {corner temp key} {
    global root spec
    set manifest [lindex [deck::extraction $spec models.lib $corner [dict get $spec temps] \
        [dict keys [dict get $spec extraction devices]]] 1]
    dict get [parse::output [file join $root build acm runs $corner run.log] $corner $manifest] $temp $key
}

# gate voltage at which a sweep carries a current, by linear interpolation of ln I
proc gate_at {curve current} {
    lassign $curve vg id
    set target [expr {log($current)}]
    for {set k 1} {$k < [llength $vg]} {incr k} {
        set low [expr {log([lindex $id $k-1])}]
        set high [expr {log([lindex $id $k])}]
        if {$low <= $target && $target <= $high && $high > $low} {
            return [expr {[lindex $vg $k-1] + ($target - $low) / ($high - $low) * ([lindex $vg $k] - [lindex $vg $k-1])}]
        }
    }
    error "no gate voltage carries $current A"
}

test acm-complete {every device, corner and temperature has both fits} -body {
    set missing {}
    foreach corner [dict get $spec corners] {
        foreach device [dict keys [dict get $spec extraction devices]] {
            foreach temp [dict get $spec temps] {
                foreach key {n isq vt0 vconst beta gmid} {
                    if {![dict exists $acm $corner devices $device $temp $key]} {
                        lappend missing "$device $corner $temp $key"
                    }
                }
            }
        }
    }
    set missing
} -result {}

test acm-csv-rows {params.csv holds one row a device, corner and temperature} -body {
    set channel [open [file join $root build acm params.csv]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    expr {[llength $lines] - 1 == [llength [dict get $spec corners]] * [llength [dict get $spec temps]]
        * [dict size [dict get $spec extraction devices]]}
} -result 1

# the plan's gm/ID estimate for nfet_01v8_lvt 2/10 at tt, 27 C: n = 1.27, V_T0 = 0.46 V, I_SQ = 141 nA
test acm-hand-point-gmid {the gm/ID fit of 2/10 at tt, 27 C lands near the plan's hand point} -body {
    set result [dict get $acm tt devices plan 27 gmid]
    list [near [dict get $result n] 1.27 0.10] [near [dict get $result isq] 141e-9 0.30] \
        [expr {abs([dict get $result vt0] - 0.46) <= 0.03}]
} -result {1 1 1}

test acm-hand-point-primary {the primary fit of 2/10 at tt, 27 C lands near the plan's hand point} -body {
    set result [dict get $acm tt devices plan 27]
    list [near [dict get $result n] 1.27 0.10] [near [dict get $result isq] 141e-9 0.30] \
        [expr {abs([dict get $result vt0] - 0.46) <= 0.03}]
} -result {1 1 1}

# within 5 % on n and 10 % on I_SQ at every temperature
foreach device [dict keys [dict get $spec extraction devices]] {
    foreach corner [dict get $spec corners] {
        test acm-agree-$device-$corner "the two fits of $device agree at $corner" -body {
            set messages {}
            foreach temp [dict get $spec temps] {
                foreach message [extract::disagreements [dict get $acm $corner devices $device $temp]] {
                    lappend messages "$temp C: $message"
                }
            }
            join $messages "; "
        } -result {}
    }
}

# the plan's -0.22 mV/K to -0.25 mV/K for nfet_01v8_lvt, within a factor of 2 and of the same sign
test acm-vt0-temperature-slope {dV_T0/dT of the stack segment at tt against the plan's estimate} -body {
    set slope [extract::vt0_slope $acm tt stack [dict get $spec temps]]
    expr {$slope < -0.235e-3 / 2 && $slope > -0.235e-3 * 2}
} -result 1

# DIBL read a second way: the gate shift at a constant current of I_S between 0.2 V and 1.2 V
test acm-beta-second-reading {Beta of the stack segment at tt, 27 C against the gate shift at constant current} -body {
    set result [dict get $acm tt devices stack 27]
    set size [dict get $spec extraction devices stack]
    set current [expr {[dict get $result isq] * [dict get $size w] / [dict get $size l]}]
    set shift [expr {[gate_at [sweep tt 27 {stack idvg 0.2}] $current] - [gate_at [sweep tt 27 {stack idvg 1.2}] $current]}]
    list [expr {[dict get $result beta] > 0}] [near [dict get $result beta] $shift 0.25]
} -result {1 1}

# output conductance against ngspice's own gds/ID of one M8 unit at V_DS = 0.7 V
test acm-output-second-simulation {the M8 conductance at tt, 27 C against the model's gds} -body {
    set folder [file join $root build tests acm_gds]
    file mkdir $folder
    set output [dict get $spec extraction output M8]
    set size [dict get $spec extraction devices pair]
    set vs [dict get $size vs]
    set device "sky130_fd_pr__nfet_01v8_lvt w=[dict get $size w] l=[dict get $size l]"
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* gds of one M8 unit" ".lib [extract::models] tt" \
        ".option gmin=1e-15 abstol=1e-18" "vs s 0 $vs" "iref 0 g [dict get $output current]" \
        "xref g g s 0 $device" "vd d 0 [expr {$vs + 0.7}]" "xdut d g s 0 $device" \
        .control op "let ratio = 100 * @m.xdut.msky130_fd_pr__nfet_01v8_lvt\[gds\] / @m.xdut.msky130_fd_pr__nfet_01v8_lvt\[id\]" \
        {echo "ratio = $&ratio"} .endc .end] \n]
    close $channel
    run::ngspice [list [list gds $folder]] 1
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line {^ratio = (\S+)$} $log -> ratio] || ![string is double -strict $ratio]} {
        error "no ratio in the ngspice output"
    }
    near [dict get $acm tt output M8 27 plain] $ratio 0.15
} -result 1

test acm-cascode-lowers-conductance {every cascode lowers the relative conductance at least tenfold} -body {
    set weak {}
    foreach corner [dict get $spec corners] {
        dict for {case temps} [dict get $acm $corner output] {
            dict for {temp result} $temps {
                if {[dict exists $result cascode] && [dict get $result cascode] * 10 > [dict get $result plain]} {
                    lappend weak "$case $corner $temp"
                }
            }
        }
    }
    set weak
} -result {}
