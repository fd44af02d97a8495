# olive calibrate: the trim search as an ngspice control script, and runs of it on one sample

namespace eval calibrate {
    variable ports {TRIM3 TRIM2 TRIM1 TRIM0}

    # ngspice's own lines in a calibration run, none of which carries a result
    variable notes [concat $::parse::run_notes {
        {^Doing analysis at TEMP = \S+ and TNOM = \S+$}
        {^Note: Simulation executed from \.control section $}
        {^Circuit: \*.*$}
        {^\s*$}
    }]
    # the figures of one calibration, in the order the deck prints them
    variable figures {trim_code vref_v vref_error_pct supply_current_na iref_na}
}

# control lines that put the code in vector NAME on the four bit sources
proc calibrate::apply {name} {
    set lines {}
    foreach bit {3 2 1 0} {
        set high [expr {1 << ($bit + 1)}]
        set low [expr {1 << $bit}]
        switch -- $bit {
            3 {set level "floor($name / 8)"}
            0 {set level "$name - 2 * floor($name / 2)"}
            default {set level "floor($name / $low) - 2 * floor($name / $high)"}
        }
        lappend lines "let level = $level" "alter vbit$bit dc = level"
    }
    return $lines
}

# Successive approximation from TRIM3 down: a bit stays set while VREF is still on the side of the
# target that the sense of the trim law gives, then the code is compared with the next one up.
# Leaves the vectors code and vref_code.
proc calibrate::search {sense} {
    switch -- $sense {
        1 {set keep le}
        -1 {set keep ge}
        default {error "the sense of the trim law is 1 or -1, not \"$sense\""}
    }
    set lines [list "let code = 0" "let known = 0" "let vref_code = 0" "let weight = 8" \
        "while weight ge 1" "  let trial = code + weight"]
    lappend lines {*}[lmap line [apply trial] {string cat "  " $line}]
    lappend lines "  op" "  let vref_trial = v(vref)" "  if vref_trial $keep target" "    let code = trial" \
        "    let vref_code = vref_trial" "    let known = 1" "  end" "  let weight = floor(weight / 2)" "end"

    # the search never ran the code it ended on when it kept no bit
    lappend lines "if known eq 0"
    lappend lines {*}[lmap line [apply code] {string cat "  " $line}]
    lappend lines "  op" "  let vref_code = v(vref)" "end"

    # neighbour check
    lappend lines "if code lt 15" "  let trial = code + 1"
    lappend lines {*}[lmap line [apply trial] {string cat "  " $line}]
    lappend lines "  op" "  let vref_next = v(vref)" "  if abs(vref_next - target) lt abs(vref_code - target)" \
        "    let code = trial" "    let vref_code = vref_next" "  end" "end"
    return $lines
}

# The trim bench. With every_code, it also prints VREF at each of the 16 codes on the same sample,
# for the check of the chosen code against all of them.
proc calibrate::deck {sense {every_code 0}} {
    set lines [list "* olive_ref trim: successive approximation of the code against vref_target, with a neighbour check" \
        "* Written by tclsh tool/olive.tcl calibrate --write from the sense in the trim map of sizes.tcl." \
        "* The code is switched with alter on the TRIM sources, so one run keeps its mismatch sample." \
        ".csparam target = {vref_target}" "vsup vdd 0 {vdd}"]
    # each TRIM input follows the block's own supply, so a high bit is VDD at any supply
    foreach bit {3 2 1 0} {
        lappend lines "vbit$bit bit$bit 0 dc 0" "btrim$bit trim$bit 0 v = v(vdd) * v(bit$bit)"
    }
    lappend lines "xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref" "cload vref 0 1p" "vmeas iout load 0" \
        "xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20" "" ".control"
    lappend lines {*}[search $sense]
    lappend lines "let error = 100 * abs(vref_code - target) / target" "echo \"trim_code = \$&code\"" \
        "echo \"vref_v = \$&vref_code\"" "echo \"vref_error_pct = \$&error\""

    # supply current and IREF at the chosen code, at the 1.2 V of the specification's rows
    lappend lines "alter vsup dc = 1.2"
    lappend lines {*}[apply code]
    lappend lines "op" "let current = -i(vsup) * 1e9" "let iref = i(vmeas) * 1e9" \
        "echo \"supply_current_na = \$&current\"" "echo \"iref_na = \$&iref\""

    if {$every_code} {
        lappend lines "alter vsup dc = vdd_corner" "let probe = 0" "while probe le 15"
        lappend lines {*}[lmap line [apply probe] {string cat "  " $line}]
        lappend lines "  op" "  let iref = i(vmeas) * 1e9" "  echo \"vref_at_code_{\$&probe} = \$&v(vref)\"" \
            "  echo \"iref_at_code_{\$&probe} = \$&iref\"" "  let probe = probe + 1" "end"
        set lines [linsert $lines [lsearch -exact $lines ".csparam target = {vref_target}"] ".csparam vdd_corner = {vdd}"]
        # A vector made after an op belongs to that op's plot and is gone after the next one, so
        # the loop's counter is made before the first op.
        set lines [linsert $lines [expr {[lsearch -exact $lines ".control"] + 1}] "let probe = 0"]
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# sense of the trim law from sizes.tcl
proc calibrate::sense {sizes_path} {
    if {![file readable $sizes_path]} {
        error "no sizes $sizes_path"
    }
    set interp [interp create -safe]
    set channel [open $sizes_path]
    set text [::read $channel]
    close $channel
    if {[catch {$interp eval $text; $interp eval {set trim}} trim]} {
        interp delete $interp
        error "$sizes_path has no trim map: $trim"
    }
    interp delete $interp
    if {![dict exists $trim sense]} {
        error "$sizes_path: the trim map has no sense"
    }
    return [dict get $trim sense]
}

# Reads one calibration run: the five figures once each, every other line one of ngspice's own,
# and with every_code the 16 VREF values. Returns a dict of the figures (and codes {CODE VREF}).
proc calibrate::read {path {every_code 0}} {
    variable figures
    variable notes
    set result {}
    set codes {}
    set irefs {}
    set number 0
    foreach line [parse::lines $path "calibration output"] {
        incr number
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[regexp {^(vref|iref)_at_code_(\d+)$} $name -> kind code] && $every_code} {
                set table [expr {$kind eq "vref" ? "codes" : "irefs"}]
                if {[dict exists [set $table] $code] || $code > 15} {
                    parse::fail $path $number "$kind at code $code printed again or out of range"
                }
                dict set $table $code [parse::number $path $number $value]
                continue
            }
            if {$name ni $figures} {
                parse::fail $path $number "unknown figure \"$name\""
            }
            if {[dict exists $result $name]} {
                parse::fail $path $number "$name printed twice"
            }
            dict set result $name [parse::number $path $number $value]
            continue
        }
        if {[regexp -nocase {error|fatal|warning} $line] && ![parse::known $line $notes]} {
            parse::fail $path $number "ngspice: $line"
        }
        if {![parse::known $line $notes]} {
            parse::fail $path $number "unrecognised line \"$line\""
        }
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "$path: no $name"
        }
    }
    set code [dict get $result trim_code]
    if {$code != round($code) || $code < 0 || $code > 15} {
        error "$path: trim code $code is not 0 to 15"
    }
    if {$every_code} {
        if {[dict size $codes] != 16 || [dict size $irefs] != 16} {
            error "$path: VREF at [dict size $codes] codes and IREF at [dict size $irefs], not 16"
        }
        dict set result codes $codes
        dict set result irefs $irefs
    }
    return $result
}

# code nearest the target among {CODE VREF}; a tie goes to the lower code
proc calibrate::nearest {codes target} {
    set best ""
    foreach code [lsort -integer [dict keys $codes]] {
        set distance [expr {abs([dict get $codes $code] - $target)}]
        if {$best eq "" || $distance < [lindex $best 1]} {
            set best [list $code $distance]
        }
    }
    if {$best eq ""} {
        error "no codes"
    }
    return [lindex $best 0]
}

# Deck of one run outside signoff: the corner's models, a mismatch sample when seed is given, the
# netlist and the nominal code's parameters, then the bench
proc calibrate::run_deck {models process vdd temp target seed netlist bench} {
    set lines [list "* olive_ref calibration at $process, $vdd V, $temp C, seed $seed" ".lib $models $process"]
    # The lib section sets MC_MM_SWITCH to 0, so it is set to 1 after the .lib line.
    if {$seed ne ""} {
        lappend lines ".param mc_mm_switch=1" ".option seed=$seed"
    }
    lappend lines ".include $netlist" ".param vdd=$vdd" ".param vref_target=$target" ".temp $temp"
    set body [split $bench \n]
    return "[join [concat $lines [lrange $body 1 end]] \n]"
}

# A run folder with the deck and the .spiceinit that signoff gives its runs, so that a run here
# reads the netlist and prints its numbers as the sign-off's do
proc calibrate::prepare {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    spiceinit $folder
}

proc calibrate::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# tclsh tool/olive.tcl calibrate: runs the bench on one sample and prints its figures
proc calibrate::run {limits build netlist corner seed} {
    if {![dict exists $limits corners $corner]} {
        error "no corner \"$corner\""
    }
    if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} {
        error "the seed is a positive integer, not \"$seed\""
    }
    set entry [dict get $limits corners $corner]
    set path [file join $build [expr {$netlist eq "extracted" ? "extracted" : "netlist"}] olive_ref.spice]
    if {$netlist ni {schematic extracted}} {
        error "the netlist is schematic or extracted, not \"$netlist\""
    }
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set sizes [file join [file dirname $build] design olive_ref sizes.tcl]
    set bench [deck [sense $sizes]]
    set folder [file join $build calibrate $netlist-$corner-[expr {$seed eq "" ? "nominal" : $seed}]]
    file delete -force $folder
    prepare $folder [run_deck [extract::models] [dict get $entry process] [dict get $entry vdd] [dict get $entry temp] \
        [dict get $entry params vref_target] $seed [file normalize $path] $bench]
    run::ngspice [list [list calibrate $folder]] 1
    set result [read [file join $folder run.log]]
    puts [format "%s %s, seed %s: code %d, VREF %.5f V, error %.3f %%, supply %.2f nA and IREF %.3f nA at 1.2 V" \
        $corner $netlist [expr {$seed eq "" ? "none" : $seed}] [expr {int([dict get $result trim_code])}] \
        [dict get $result vref_v] [dict get $result vref_error_pct] [dict get $result supply_current_na] \
        [dict get $result iref_na]]
    return $result
}
