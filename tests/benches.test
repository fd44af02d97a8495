# The bench decks' measurements on a stand-in block whose response is known (tests/cases/standin.spice)

set root [file dirname [file dirname [file normalize [info script]]]]

# figures a bench prints, in order: {name value ...}, with a name as often as it is printed
proc bench_printed {deck netlist args} {
    global root
    set output [exec sh -c "cd $root && benches/run.sh $netlist $deck tt 1.2 27 $args 2>&1"]
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^tt 27: (\w+) += +(\S+)} $line -> name value] || ![string is double -strict $value]} {
            error "cannot read \"$line\""
        }
        lappend figures $name $value
    }
    return $figures
}

# figures a bench prints: name -> value, the first one of a name printed more than once
proc bench {deck netlist args} {
    set figures {}
    foreach {name value} [bench_printed $deck $netlist {*}$args] {
        if {![dict exists $figures $name]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc standin {deck args} {
    bench benches/$deck.sp tests/cases/standin.spice {*}$args
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "near" : "$value, not $expected"}
}

# op
test op-currents {supply current counts the output, IREF is the load current} -body {
    set figures [standin op i0=3n isup=7n v0=0.53]
    list [near [dict get $figures supply_current_na] 10 1e-6] [near [dict get $figures iref_na] 3 1e-6] \
        [near [dict get $figures vref_v] 0.53 1e-9] [near [dict get $figures vn1_mv] 50 1e-6] \
        [near [dict get $figures vn2_mv] 25 1e-6]
} -result {near near near near near}

# op at every trim code: the stand-in draws gtrim per volt on each TRIM input, so with gtrim of
# 8, 4, 2 and 1 nS code c adds 1.2 c nA at 1.2 V
set bench_binary {gtrim3=8n gtrim2=4n gtrim1=2n gtrim0=1n}

# the supply currents printed after the nominal op, one a code
proc bench_codes {figures} {
    set values {}
    foreach {name value} [lrange $figures 12 end] {
        if {$name ne "supply_current_na"} {
            error "$name among the codes' supply currents"
        }
        lappend values $value
    }
    return $values
}

test op-trim-codes {the nominal op at code 11, then codes 0 to 15 in order} -body {
    set figures [bench_printed benches/op.sp tests/cases/standin.spice {*}$bench_binary \
        trim_bit3=1 trim_bit2=0 trim_bit1=1 trim_bit0=1]
    set codes [bench_codes $figures]
    set wrong {}
    for {set code 0} {$code < 16} {incr code} {
        if {[near [lindex $codes $code] [expr {12 + 1.2 * $code}] 1e-6] ne "near"} {
            lappend wrong $code
        }
    }
    list [dict keys [lrange $figures 0 11]] [lindex $figures 11] [near [lindex $figures 1] 25.2 1e-6] \
        [near [lindex $figures 3] 2 1e-6] [llength $codes] $wrong
} -result {{supply_current_na iref_na vref_v vn1_mv vn2_mv trim_code_nominal} 11 near near 16 {}}

test op-trim-nominal-file {without other bits the nominal code is the one in build/schematic/trim_code.spice} -body {
    set channel [open [file join $root build schematic trim_code.spice]]
    set text [read $channel]
    close $channel
    set code 0
    foreach bit {3 2 1 0} {
        if {![regexp "trim_bit$bit=(\[01\])" $text -> level]} {
            error "trim_code.spice sets no trim_bit$bit"
        }
        incr code [expr {$level << $bit}]
    }
    set figures [bench benches/op.sp tests/cases/standin.spice {*}$bench_binary]
    list [expr {[dict get $figures trim_code_nominal] == $code}] \
        [near [dict get $figures supply_current_na] [expr {12 + 1.2 * $code}] 1e-6]
} -result {1 near}

# where the greatest supply current lies among the codes, and its value
proc bench_worst {args} {
    set codes [bench_codes [bench_printed benches/op.sp tests/cases/standin.spice {*}$args \
        trim_bit3=1 trim_bit2=0 trim_bit1=0 trim_bit0=0]]
    set greatest [tcl::mathfunc::max {*}$codes]
    list [lsearch -all -exact -real $codes $greatest] [near $greatest 15 1e-6]
}

test op-trim-worst-low {a code below the nominal one draws the most: code 5 with 3 nA more} -body {
    bench_worst gtrim3=-1n gtrim2=2n gtrim1=-0.2n gtrim0=0.5n
} -result {5 near}

test op-trim-worst-high {a code above the nominal one draws the most: code 10 with 3 nA more} -body {
    bench_worst gtrim3=2n gtrim2=-1n gtrim1=0.5n gtrim0=-0.2n
} -result {10 near}

# Every copy of the block in a deck has TRIM nodes of its own, each driven as its bit of the nominal
# code times that copy's supply, so that a high bit never rises above the block's VDD in a ramp.
proc bench_trim_drivers {path} {
    set channel [open [file join $::root $path]]
    set lines [split [read $channel] \n]
    close $channel
    set copies 0
    set used {}
    foreach line $lines {
        if {![regexp {^x\S+ (\S+) 0 \S+ \S+ (\S+) (\S+) (\S+) (\S+) olive_ref$} $line -> supply t3 t2 t1 t0]} {
            continue
        }
        incr copies
        foreach bit {3 2 1 0} node [list $t3 $t2 $t1 $t0] {
            if {$node in $used} {
                error "$path: $node is shared by two copies"
            }
            lappend used $node
            set drivers [lsearch -all -inline -regexp $lines "^\[ev\]\\S+ $node "]
            if {$drivers ne [list "e$node $node 0 $supply 0 {trim_bit$bit}"]} {
                error "$path: $node is driven by \"[join $drivers {", "}]\""
            }
        }
    }
    return $copies
}

test benches-trim-drivers {the TRIM inputs of every copy follow its supply} -body {
    lmap deck {benches/line.sp benches/temp.sp benches/startup.sp review/ramp.sp review/event.sp review/kick.sp
            review/supply_drop.sp tests/cases/decay.sp} {
        bench_trim_drivers $deck
    }
} -result {1 1 2 1 1 1 1 1}

test benches-trim-drivers-shared {a deck whose two copies share their TRIM nodes fails} -body {
    set channel [open [file join $root benches startup.sp]]
    set text [read $channel]
    close $channel
    file mkdir [file join $root build tests benches]
    set channel [open [file join $root build tests benches shared.sp] w]
    puts -nonewline $channel [string map {{trims3 trims2 trims1 trims0} {trimf3 trimf2 trimf1 trimf0}} $text]
    close $channel
    bench_trim_drivers build/tests/benches/shared.sp
} -returnCodes error -result {build/tests/benches/shared.sp: trimf3 is shared by two copies}

test benches-trim-drivers-fixed {a TRIM input held at a fixed level fails} -body {
    set channel [open [file join $root benches line.sp]]
    set text [read $channel]
    close $channel
    file mkdir [file join $root build tests benches]
    set channel [open [file join $root build tests benches fixed.sp] w]
    puts -nonewline $channel [string map {"etrim2 trim2 0 vdd 0 {trim_bit2}" "vtrim2 trim2 0 1.2"} $text]
    close $channel
    bench_trim_drivers build/tests/benches/fixed.sp
} -returnCodes error -result {build/tests/benches/fixed.sp: trim2 is driven by "vtrim2 trim2 0 1.2"}

# the runner in a copy of the tree, with the given trim code file or none
proc bench_copy {name {trim ""}} {
    global root
    set folder [file join $root build tests benches $name]
    file delete -force $folder
    file mkdir [file join $folder benches]
    file copy [file join $root benches run.sh] [file join $folder benches]
    if {$trim ne ""} {
        file mkdir [file join $folder build schematic]
        set channel [open [file join $folder build schematic trim_code.spice] w]
        puts $channel $trim
        close $channel
    }
    set code [catch {exec sh -c {cd "$1" && sh benches/run.sh "$2" "$3" tt 1.2 27 2>&1} sh $folder \
        [file join $root tests cases standin.spice] [file join $root benches op.sp]} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return -code [expr {$code ? "error" : "ok"}] $output
}

test runner-trim-code {a copy with a trim code in the schematic's form runs, and includes it} -body {
    set output [bench_copy trim_code "* nominal trim code 6\n.param trim_bit0=0 trim_bit1=1 trim_bit2=1 trim_bit3=0"]
    set decks [glob -directory [file join $root build tests benches trim_code build runs] */deck.sp]
    set channel [open [lindex $decks 0]]
    set lines [split [read $channel] \n]
    close $channel
    list [regexp -line {^tt 27: trim_code_nominal = 6$} $output] [lrange $lines 2 3]
} -match glob -result {1 {{.include */tests/cases/standin.spice} {.include */build/tests/benches/trim_code/build/schematic/trim_code.spice}}}

test runner-no-trim-code {a tree without the trim code fails before ngspice} -body {
    bench_copy no_trim_code
} -returnCodes error -match glob -result {benches/run.sh: no trim code */no_trim_code/build/schematic/trim_code.spice}

test runner-trim-code-short {a trim code without bit 0 fails} -body {
    bench_copy short ".param trim_bit3=1 trim_bit2=0 trim_bit1=0"
} -returnCodes error -match glob -result {benches/run.sh: */trim_code.spice sets no trim_bit0 of 0 or 1}

test runner-trim-code-garbled {a bit of 2 fails} -body {
    bench_copy garbled ".param trim_bit3=1 trim_bit2=2 trim_bit1=0 trim_bit0=0"
} -returnCodes error -match glob -result {benches/run.sh: */trim_code.spice sets no trim_bit2 of 0 or 1}

# line: (VREF(1.8) - VREF(1.0)) / (VREF(1.2) 0.8 V) on either side of 1 %/V, and either slope
test line-past-limit {a slope of 5.05 mV/V on 0.5 V reads 1.01 %/V} -body {
    near [dict get [standin line line=0.00505] vref_ls_pct_per_v] 1.01 1e-6
} -result near

test line-under-limit {a slope of 4.95 mV/V on 0.5 V reads 0.99 %/V} -body {
    near [dict get [standin line line=0.00495] vref_ls_pct_per_v] 0.99 1e-6
} -result near

test line-falling {a falling VREF reads the same magnitude} -body {
    near [dict get [standin line line=-0.00505] vref_ls_pct_per_v] 1.01 1e-6
} -result near

test line-current {IREF rising 10 % per volt reads 10 %/V, 10.1 % per volt 10.1 %/V} -body {
    list [near [dict get [standin line iline=0.1] iref_ls_pct_per_v] 10 1e-6] \
        [near [dict get [standin line iline=-0.101] iref_ls_pct_per_v] 10.1 1e-6]
} -result {near near}

# temp: box method over -40 C to 85 C
proc box {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    expr {1e6 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($mean * 125)}
}

proc curve {center} {
    set values {}
    for {set temp -40} {$temp <= 85} {incr temp 5} {
        lappend values [expr {0.5 + 1e-6 * ($temp - $center) ** 2}]
    }
    return $values
}

test temp-linear {a slope of 10 uV/K on 0.5 V reads about 20 ppm/C} -body {
    near [dict get [standin temp tcoef=1e-5] vref_tc_ppm_per_c] 20.0018 1e-3
} -result near

test temp-hot-end {a bowl centred at 20 C, highest at 85 C} -body {
    near [dict get [standin temp curve=1e-6 center=20] vref_tc_ppm_per_c] [box [curve 20]] 1e-3
} -result near

test temp-cold-end {a bowl centred at 30 C, highest at -40 C} -body {
    near [dict get [standin temp curve=1e-6 center=30] vref_tc_ppm_per_c] [box [curve 30]] 1e-3
} -result near

# startup: VDD crosses 0.999 V at 8.325 us on the fast ramp and at 832.5 us on the slow one
test startup-fast-worse {VREF settling at 1.546 ms makes the fast ramp the worst} -body {
    set figures [standin startup tsettle=1.5m tau=10u]
    set settled [expr {1500 + 10 * log(100)}]
    list [near [dict get $figures t99_fast_us] [expr {$settled - 8.325}] 1] \
        [near [dict get $figures t99_slow_us] [expr {$settled - 832.5}] 1] \
        [near [dict get $figures t99_us] [expr {$settled - 8.325}] 1]
} -result {near near near}

test startup-slow-worse {IREF low while VDD is under 1.18 V makes the slow ramp the worst} -body {
    set figures [standin startup iramp=0.5]
    list [near [dict get $figures t99_fast_us] 1.5 0.5] [near [dict get $figures t99_slow_us] 150 1] \
        [near [dict get $figures t99_us] 150 1]
} -result {near near near}

test startup-end-past-limit {a run that ends 1.1 % from the operating point has not settled} -body {
    set figures [standin startup endoff=0.011]
    list [dict get $figures end_error_fast_pct] [dict get $figures t99_us]
} -result {1.1 6000}

test startup-end-under-limit {a run that ends 0.9 % from the operating point has settled} -body {
    set figures [standin startup tsettle=1.5m tau=10u endoff=0.009]
    set settled [expr {1500 + 10 * log(1 / (1 - 0.99 / 0.991))}]
    near [dict get $figures t99_us] [expr {$settled - 8.333}] 1
} -result near

test startup-settled-early {a block inside 1 % before VDD reaches 1.0 V counts zero} -body {
    dict get [standin startup] t99_us
} -result 0

# garbled inputs
test bench-no-netlist {a missing netlist fails} -body {
    bench benches/op.sp tests/cases/nothing.spice
} -returnCodes error -match glob -result {*no netlist*}

test bench-garbled-netlist {a netlist that ngspice cannot read fails} -body {
    bench benches/op.sp tests/cases/garbled.spice
} -returnCodes error -match glob -result {*ngspice*}

test bench-wrong-block {a netlist without a subcircuit named olive_ref fails} -body {
    bench benches/op.sp tests/cases/wrong_name.spice
} -returnCodes error -match glob -result {*ngspice*}

# kick: slow time constant from the decay between 1/e and 1/e^3 of the peak
test kick-rc {100 Mohm on 1 pF decays with 100 us} -body {
    near [dict get [bench review/kick.sp tests/cases/rc_standin.spice] slow_tau_us] 100 2
} -result near

test kick-rc-slower {300 Mohm on 1 pF decays with 300 us} -body {
    near [dict get [bench review/kick.sp tests/cases/rc_standin.spice rhold=300meg] slow_tau_us] 300 6
} -result near

# gm/ID estimate against the plan's hand figures for nfet_01v8_lvt 2/10 at tt, 27 C:
# n = 1.27, V_T0 = 0.46 V, I_SQ = 141 nA
test gmid-nfet-plan {the gm/ID run lands near the plan's estimate} -body {
    set figures [bench review/gmid.sp build/netlist/olive_ref.spice]
    list [near [dict get $figures n_nfet] 1.27 0.07] [near [dict get $figures vt0_nfet] 0.46 0.02] \
        [near [dict get $figures isq_nfet_na] 141 35]
} -result {near near near}

test gmid-pfet-sense {the pfet run reads a negative gate threshold and a positive current} -body {
    set figures [bench review/gmid.sp build/netlist/olive_ref.spice]
    list [expr {[dict get $figures vt0_pfet] < -0.3}] [expr {[dict get $figures isq_pfet_na] > 5}]
} -result {1 1}

# ramp: the startup bench's measurement on one ramp of any length
test ramp-iref-late {a 1 ms ramp with IREF low under 1.18 V settles 150 us after 1.0 V} -body {
    near [dict get [bench review/ramp.sp tests/cases/standin.spice ramp=1m iramp=0.5] t99_us] 150 1
} -result near

test ramp-short {a 100 us ramp with IREF low under 1.18 V settles 15 us after 1.0 V} -body {
    near [dict get [bench review/ramp.sp tests/cases/standin.spice ramp=100u iramp=0.5] t99_us] 15 0.5
} -result near

test ramp-end-past-limit {a run that ends 1.1 % from the operating point has not settled} -body {
    dict get [bench review/ramp.sp tests/cases/standin.spice ramp=100u endoff=0.011] t99_us
} -result 6000

test ramp-no-length {a ramp without a length fails} -body {
    bench review/ramp.sp tests/cases/standin.spice
} -returnCodes error -match glob -result {*ngspice*}
