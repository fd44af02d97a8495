# The leakage bench and its review variant without the compensators (tests/cases/leakage)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches leakage.tcl]

set leakage_cases [file join $root tests cases leakage]
set leakage_scratch [file join $root build leakage tests]
file delete -force $leakage_scratch
file mkdir $leakage_scratch

proc leakage_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc leakage_block {name} {
    leakage::block [leakage_text [file join $::leakage_cases $name.spice]]
}

# {name net} of each start-up pfet that the bench finds
proc leakage_found {name {nets {VREF NG PG IOUT}}} {
    lmap device [leakage::devices [leakage_block $name] $nets] {lrange $device 0 1}
}

# figures that the bench prints outside signoff: name -> value
proc leakage_bench {args} {
    set output [exec tclsh [file join $::root benches leakage.tcl] {*}$args]
    leakage_figures $output
}

proc leakage_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "cannot read \"$line\""
        }
        dict set figures $name $value
    }
    if {[dict keys $figures] ne {iref_na iref_shift_pct supply_na supply_leak_na supply_leak_pct}} {
        error "figures [dict keys $figures]"
    }
    return $figures
}

# the stand-in with other parameters, written to the scratch folder
proc leakage_standin {name params} {
    set text [leakage_text [file join $::leakage_cases standin.spice]]
    set line [lsearch -inline -regexp [split $text \n] {^\.param }]
    dict for {key value} $params {
        if {![regsub "(\\m$key)=\\S+" $line "\\1=$value" line]} {
            error "the stand-in has no parameter $key"
        }
    }
    set path [file join $::leakage_scratch $name.spice]
    leakage::write $path [regsub -line {^\.param .*$} $text $line]
}

# a nominal trim code in the form that the schematic writes
proc leakage_trim {folder} {
    file mkdir $folder
    leakage::write [file join $folder trim_code.spice] "* nominal trim code 8\n.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=1\n"
}

proc leakage_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "near" : "$value, not $expected"}
}

# identification
test leakage-identify-schematic {the four pfets of the schematic style, past a regular-V_T one and W=0.42 L=20 ones} -body {
    leakage_found good
} -result {{XMSI1 VREF} {XMSI2 NG} {XMSC1 PG} {XMSC2 IOUT}}

test leakage-identify-extracted {lower-case inner nets, VDD on either diffusion and a continued line} -body {
    leakage_found extracted
} -result {{X2 VREF} {X1 ng} {X4 pg} {X6 IOUT}}

test leakage-identify-swapped {source and drain swapped on two devices} -body {
    leakage_found swapped
} -result {{XMSI1 VREF} {XMSI2 NG} {XMSC1 PG} {XMSC2 IOUT}}

test leakage-identify-uncompensated {the uncompensated variant, asked for its two nets} -body {
    leakage_found uncompensated {VREF NG}
} -result {{XMSI1 VREF} {XMSI2 NG}}

test leakage-identify-two-of-four {asked for two nets, the full block fails on the compensators} -body {
    leakage_found good {VREF NG}
} -returnCodes error -match glob -result {*(XMSC1): on net PG, which is none of VREF NG}

test leakage-three {a netlist without MSC2 fails} -body {
    leakage_found three
} -returnCodes error -match glob -result {3 pfet_01v8_lvt W=0.42 L=8 (or a multiple) of the 4 on VREF NG PG IOUT; none on IOUT}

test leakage-five {a fifth pfet on NG fails} -body {
    leakage_found five
} -returnCodes error -match glob -result {*(XMSC3): a second device on NG, after XMSI2}

test leakage-wrong-net {MSC1 on SX fails} -body {
    leakage_found wrong_net
} -returnCodes error -match glob -result {*(XMSC1): on net SX, which is none of VREF NG PG IOUT}

test leakage-wide {MSC1 at W=0.425 is not one of them, so PG has none} -body {
    leakage_found wide
} -returnCodes error -match glob -result {*none on PG}

test leakage-long {MSI1 at L=8.005 is not one of them, so VREF has none} -body {
    leakage_found long
} -returnCodes error -match glob -result {*none on VREF}

test leakage-ratio-two {MSC2 at L=16, for an output ratio of 2, is one of them} -body {
    leakage_found ratio_two
} -result {{XMSI1 VREF} {XMSI2 NG} {XMSC1 PG} {XMSC2 IOUT}}

test leakage-ratio-half {MSC2 at L=12, not a whole multiple of 8, is not one of them} -body {
    leakage_found ratio_half
} -returnCodes error -match glob -result {*none on IOUT}

test leakage-wrong-bulk {MSC2 with its bulk on VSS fails} -body {
    leakage_found wrong_bulk
} -returnCodes error -match glob -result {*(XMSC2): bulk on VSS, not VDD}

test leakage-multiplied {MSI2 with m=2 fails} -body {
    leakage_found multiplied
} -returnCodes error -match glob -result {*(XMSI2): m=2, not a single device}

test leakage-garbled {a device line cut short fails} -body {
    leakage_found garbled
} -returnCodes error -match glob -result {line 9: "W=" in *is no parameter}

test leakage-no-block {a netlist without olive_ref fails} -body {
    leakage::block [leakage_text [file join $root tests cases wrong_name.spice]]
} -returnCodes error -result {no subcircuit olive_ref}

test leakage-old-ports {a block with the ports before the trim fails} -body {
    leakage::block [regsub -line {^(\.subckt olive_ref VDD VSS VREF IOUT) .*$} [leakage_text [file join $leakage_cases good.spice]] {\1}]
} -returnCodes error -result {line 2: olive_ref has the ports "VDD VSS VREF IOUT", not "VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0"}

test leakage-reversed-ports {a block with its TRIM ports least significant first fails} -body {
    leakage::block [string map {{TRIM3 TRIM2 TRIM1 TRIM0} {TRIM0 TRIM1 TRIM2 TRIM3}} [leakage_text [file join $leakage_cases good.spice]]]
} -returnCodes error -result {line 2: olive_ref has the ports "VDD VSS VREF IOUT TRIM0 TRIM1 TRIM2 TRIM3", not "VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0"}

test leakage-trim-not-inner {the TRIM ports are no inner nets of the block} -body {
    lsearch -all -inline -nocase [leakage::inner [leakage_block good]] trim*
} -result {}

test leakage-deck-trim {the deck drives every TRIM input from vdd at the nominal code} -body {
    set lines [split [leakage::deck title header.spice block.spice {} 1.2 {} {}] \n]
    list [lsearch -inline -regexp $lines {^xdut }] [lsearch -inline -all -regexp $lines {^etrim}]
} -result {{xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref} {{etrim3 trim3 0 vdd 0 {trim_bit3}} {etrim2 trim2 0 vdd 0 {trim_bit2}} {etrim1 trim1 0 vdd 0 {trim_bit1}} {etrim0 trim0 0 vdd 0 {trim_bit0}}}}

test leakage-number {numbers with and without SPICE suffixes; a stray letter fails} -body {
    list [leakage::number 0.42] [leakage::number 420n] [leakage::number 1meg] [catch {leakage::number 8x}]
} -result {0.42 4.2e-7 1000000.0 1}

# copies
test leakage-without {the copy loses exactly the four device lines, with a continuation} -body {
    set block [leakage_block extracted]
    set lines [split [leakage::without $block [leakage::devices $block {VREF NG PG IOUT}]] \n]
    set gone {}
    foreach line [dict get $block lines] {
        if {$line ni $lines} {
            lappend gone [lindex $line 0]
        }
    }
    list [expr {[llength [dict get $block lines]] - [llength $lines]}] $gone
} -result {5 {X1 X2 + X4 X6}}

test leakage-held-off {the holds go before .ends, on the nets as written} -body {
    set lines [split [leakage::held_off [leakage_block extracted]] \n]
    lrange $lines end-5 end-1
} -result {{vleakage_hold_vref VREF VSS 0} {vleakage_hold_ng ng VSS 0} {vleakage_hold_pg pg VDD 0} {vleakage_hold_pc pc VDD 0} {.ends olive_ref}}

test leakage-held-off-no-pc {a block without PC cannot be held off} -body {
    leakage::held_off [leakage_block no_pc]
} -returnCodes error -result {olive_ref has no net PC}

# ngspice output
proc leakage_log {name {temp 27}} {
    leakage::read_log [file join $::leakage_cases logs $name.log] {leakage_iref leakage_supply} $temp
}

test leakage-log-good {a clean run gives both vectors} -body {
    leakage_log good
} -result {leakage_iref 1.1213252549e-24 leakage_supply 7.4000000000e-09}

test leakage-log-missing {a vector that was not printed fails} -body {
    leakage_log missing
} -returnCodes error -match glob -result {*: no leakage_supply}

test leakage-log-nan {nan fails} -body {
    leakage_log nan
} -returnCodes error -match glob -result {*:17: leakage_supply = "nan" is not a finite number}

test leakage-log-garbled {a garbled number fails} -body {
    leakage_log garbled
} -returnCodes error -match glob -result {*:17: leakage_supply = "7.40000x0000e-09" is not a finite number}

test leakage-log-twice {a vector printed twice fails} -body {
    leakage_log twice
} -returnCodes error -match glob -result {*:18: leakage_supply printed twice}

test leakage-log-error {an ngspice error fails} -body {
    leakage_log error
} -returnCodes error -match glob -result {*:15: ngspice: Error: no such vector vsup#branch}

test leakage-log-transient {an op reached through the transient fallback fails} -body {
    leakage_log transient
} -returnCodes error -match glob -result {*:11: ngspice: Note: Transient op started}

test leakage-log-temperature {an analysis at another temperature fails} -body {
    leakage_log hot
} -returnCodes error -match glob -result {*: analysis at 85.000000 C, not 27 C}

test leakage-log-no-file {no output fails} -body {
    leakage::read_log [file join $leakage_scratch nothing.log] leakage_iref 27
} -returnCodes error -match glob -result {*nothing.log: no ngspice output}

# Stand-in at tt, 27 C, 1.2 V: IREF is i0 = 10 nA without the pfets and 10.7 nA with them, plus the
# off current of the one on IOUT. Held off, the supply draws isup and 1.2 V on rpull at PG and PC.
test leakage-standin {a stand-in with a 7 % shift} -body {
    set figures [leakage_bench [file join $leakage_cases standin.spice] tt 1.2 27]
    list [leakage_near [dict get $figures iref_na] 10.7 0.001] \
        [leakage_near [dict get $figures iref_shift_pct] 7.0 0.01] \
        [leakage_near [dict get $figures supply_na] [expr {10.7 + 3 * 1.2 + 5}] 0.01] \
        [leakage_near [dict get $figures supply_leak_na] [expr {5 + 2 * 1.2}] 1e-4] \
        [leakage_near [dict get $figures supply_leak_pct] [expr {100 * [dict get $figures supply_leak_na] / [dict get $figures supply_na]}] 1e-3]
} -result {near near near near near}

test leakage-running-under-limit {IREF 24 % above its value without the pfets is still the running state} -body {
    set figures [leakage_bench [leakage_standin under {a 0.24 b 0 c 0}] tt 1.2 27]
    leakage_near [dict get $figures iref_shift_pct] 24 0.01
} -result near

test leakage-running-past-limit {26 % above, the second op counts as left the running state} -body {
    leakage_bench [leakage_standin past {a 0.26 b 0 c 0}] tt 1.2 27
} -returnCodes error -match glob -result {*so the op left the running state}

test leakage-held-under-limit {IREF held off at 0.99 % of the running value passes} -body {
    set figures [leakage_bench [leakage_standin held_under {held 0.0099}] tt 1.2 27]
    leakage_near [dict get $figures supply_leak_na] [expr {5 + 2 * 1.2 + 10 * 0.0099}] 1e-4
} -result near

test leakage-held-past-limit {IREF held off at 1.01 % of the running value fails} -body {
    leakage_bench [leakage_standin held_past {held 0.0101}] tt 1.2 27
} -returnCodes error -match glob -result {*held off, IREF is 0.101 nA, not below 1 % of 10 nA}

test leakage-signoff-environment {run as signoff runs it, from the SIGNOFF variables} -body {
    set folder [file join $leakage_scratch signoff]
    file mkdir $folder
    set header [leakage::write [file join $folder header.spice] \
        "* tt\n.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include \"[leakage_trim $folder]\"\n.option seed=1\n.temp 27\n.param vdd=1.2\n"]
    set output [exec env SIGNOFF_NETLIST=[file join $leakage_cases standin.spice] SIGNOFF_HEADER=$header \
        SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
        tclsh [file join $root benches leakage.tcl]]
    leakage_near [dict get [leakage_figures $output] iref_shift_pct] 7.0 0.01
} -result near

test leakage-signoff-no-trim-code {a signoff header without the nominal trim code fails} -body {
    set folder [file join $leakage_scratch signoff_no_trim]
    file mkdir $folder
    set header [leakage::write [file join $folder header.spice] \
        "* tt\n.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"]
    exec env SIGNOFF_NETLIST=[file join $leakage_cases standin.spice] SIGNOFF_HEADER=$header \
        SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
        tclsh [file join $root benches leakage.tcl]
} -returnCodes error -match glob -result {*ngspice: Undefined parameter \[trim_bit*\]*}

test leakage-no-trim-code {outside signoff, a tree without the nominal trim code fails before any run} -body {
    set folder [file join $leakage_scratch no_trim_code]
    file mkdir [file join $folder benches]
    file copy -force [file join $root benches leakage.tcl] [file join $folder benches]
    exec tclsh [file join $folder benches leakage.tcl] [file join $leakage_cases standin.spice] tt 1.2 27
} -returnCodes error -match glob -result {leakage: no trim code *no_trim_code/build/schematic/trim_code.spice}

test leakage-no-environment {without SIGNOFF_NETLIST the bench fails} -body {
    exec env -u SIGNOFF_NETLIST tclsh [file join $root benches leakage.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_NETLIST is not set}

test leakage-seed {a mismatch sample fails} -body {
    exec env SIGNOFF_SEED=3 tclsh [file join $root benches leakage.tcl]
} -returnCodes error -match glob -result {*runs without samples}

test leakage-nokit {a process that the kit does not have fails} -body {
    leakage_bench [file join $leakage_cases standin.spice] nokit 1.2 27
} -returnCodes error -match glob -result {*ngspice: ERROR, library file *section definition nokit not found}

test leakage-ngspice-error {a stand-in that ngspice cannot evaluate fails} -body {
    leakage_bench [leakage_standin no_i0 {i0 undefined_current}] tt 1.2 27
} -returnCodes error -match glob -result {*ngspice: Undefined parameter \[undefined_current\]}

test leakage-missing-netlist {a missing netlist fails} -body {
    leakage_bench [file join $leakage_cases nothing.spice] tt 1.2 27
} -returnCodes error -match glob -result {*no netlist *nothing.spice}

test leakage-time-out {an ngspice run past its time fails} -setup {
    set minutes $leakage::minutes
    set leakage::minutes 0.005
} -body {
    set folder [file join $leakage_scratch time_out]
    file mkdir $folder
    set header [leakage::write [file join $folder header.spice] \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include \"[leakage_trim $folder]\"\n.temp 27\n"]
    set deck [leakage::deck "time-out" $header [file join $leakage_cases standin.spice] {} 1.2 {} {}]
    leakage::simulate $folder built $deck {leakage_iref leakage_supply} 27
} -cleanup {
    set leakage::minutes $minutes
} -returnCodes error -match glob -result {built: ngspice timed out*}

# A second estimate of the shift, written apart from the bench: the named devices stay in the netlist
# at m=1e-3, where they leak 0.1 % of their full current, and neither op has a nodeset. It runs on
# the schematic netlist at its nominal trim code, which make netlist and the schematic write, with the
# bench's gmin and tolerances, because the default gmin alone moves IREF by 1 % at ff, 85 C.
proc leakage_scaled_shift {name netlist devices process vdd temp} {
    set folder [file join $::leakage_scratch $name]
    file mkdir $folder
    leakage::write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set text [leakage_text $netlist]
    foreach device $devices {
        if {[regsub -line -nocase "^($device .*) m=1\$" $text {\1 m=1e-3} text] != 1} {
            error "$netlist: no line of $device ending in m=1"
        }
    }
    set scaled [leakage::write [file join $folder scaled.spice] $text]
    set currents {}
    foreach copy [list $netlist $scaled] {
        set deck [file join $folder [file rootname [file tail $copy]].sp]
        leakage::write $deck [join [list "* IREF of [file tail $copy]" \
            ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
            ".include $copy" ".include [file join $::root build schematic trim_code.spice]" ".temp $temp" \
            ".option gmin=1e-15 abstol=1e-15 reltol=1e-5" "vdd supply 0 $vdd" \
            "xblock supply 0 reference output code3 code2 code1 code0 olive_ref" "cref reference 0 1p" \
            {*}[lmap bit {3 2 1 0} {string cat "ecode$bit code$bit 0 supply 0 \{trim_bit$bit\}"}] \
            "vload output diode 0" "xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20" \
            ".control" "set numdgt=10" "op" "print i(vload)" ".endc" ".end"] \n]
        set output [exec env SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
        if {[regexp -line {^(Error|ERROR).*$} $output line]} {
            error "$deck: $line"
        }
        if {![regexp -line {^i\(vload\) = (\S+)$} $output -> current] || ![string is double -strict $current]} {
            error "$deck: no IREF"
        }
        lappend currents $current
    }
    lassign $currents built scaled
    expr {100 * ($built - $scaled) / $scaled}
}

proc leakage_within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected) ? "within" : "$value, not $expected"}
}

test leakage-hand-compensated {the shift at ff, 85 C, 1.8 V against the m-scaled devices, within 20 %} -body {
    set netlist [file join $root build netlist olive_ref.spice]
    set bench [dict get [leakage_bench $netlist ff 1.8 85] iref_shift_pct]
    leakage_within $bench [leakage_scaled_shift compensated $netlist {XMSI1 XMSI2 XMSC1 XMSC2} ff 1.8 85] 0.2
} -result within

proc leakage_uncompensated {} {
    set text [leakage_text [file join $::root build netlist olive_ref.spice]]
    if {[regsub -all -line {^XMSC[12] .*\n} $text {} text] != 2} {
        error "the schematic netlist has no MSC1 and MSC2"
    }
    leakage::write [file join $::leakage_scratch uncompensated.spice] $text
}

test leakage-hand-uncompensated {without MSC1 and MSC2 the same at ff, 85 C, 1.8 V, within 20 %} -body {
    set netlist [leakage_uncompensated]
    set bench [dict get [leakage_bench --nets "VREF NG" $netlist ff 1.8 85] iref_shift_pct]
    leakage_within $bench [leakage_scaled_shift uncompensated $netlist {XMSI1 XMSI2} ff 1.8 85] 0.2
} -result within

# review variant
proc leakage_patch {folder args} {
    exec patch -p1 -l -N --batch -d $folder {*}$args < [file join $::root review leakage_uncompensated.patch]
}

# a copy of design/olive_ref as it stands, with the compensators written at other places and in the
# spacing of the sizes file, or left out
proc leakage_design {name {compensators 1}} {
    set folder [file join $::leakage_scratch $name]
    file mkdir [file join $folder design]
    file copy [file join $::root design olive_ref] [file join $folder design]
    set design [file join $folder design olive_ref]
    set lines {
        schematic.tcl {{    MSC1 {PG   VDD  VDD  VDD}} {    MSC2 {IOUT VDD  VDD  VDD}}}
        sizes.tcl {{    MSC1 {model pfet_01v8_lvt w 0.42 l 8   series 1 parallel 1}} {    MSC2 {model pfet_01v8_lvt w 0.42 l 16  series 1 parallel 1}}}
    }
    dict for {file added} $lines {
        set text [leakage_text [file join $design $file]]
        regsub -all -line {^\s+MSC[12]\s+\{.*\n} $text {} text
        if {$compensators} {
            if {![regsub -line {^    MSF\s+\{.*$} $text "&\n[join $added \n]" text]} {
                error "$file has no MSF"
            }
        }
        leakage::write [file join $design $file] $text
    }
    return $folder
}

test leakage-patch-design {the patch applies to design/olive_ref as it stands} -body {
    set folder [file join $leakage_scratch design]
    file mkdir [file join $folder design]
    file copy [file join $root design olive_ref] [file join $folder design]
    leakage_patch $folder --dry-run
} -match glob -result {checking file design/olive_ref/schematic.tcl*checking file design/olive_ref/sizes.tcl*}

test leakage-patch-moved {the patch removes the compensators from other lines, and nothing else} -body {
    set folder [leakage_design moved]
    set bare [leakage_design bare 0]
    leakage_patch $folder
    lmap file {schematic.tcl sizes.tcl} {
        expr {[leakage_text [file join $folder design olive_ref $file]] eq [leakage_text [file join $bare design olive_ref $file]]}
    }
} -result {1 1}

# the review script in a copy of the repository, which its runs also go to, with the nominal trim code
proc leakage_review {folder} {
    foreach path {review/leakage_uncompensated.sh review/leakage_uncompensated.patch benches/leakage.tcl} {
        file mkdir [file join $folder [file dirname $path]]
        file copy -force [file join $::root $path] [file join $folder $path]
    }
    file mkdir [file join $folder build schematic]
    file copy -force [file join $::root build schematic trim_code.spice] [file join $folder build schematic]
    exec sh [file join $folder review leakage_uncompensated.sh]
}

test leakage-review-sed {where the patch does not apply, sed removes the compensators and the runs go on} -body {
    set folder [leakage_design review_sed]
    set sizes [file join $folder design olive_ref sizes.tcl]
    leakage::write $sizes [regsub -all -line {^(    MSC[12] \{model pfet_01v8_lvt w) 0.42} [leakage_text $sizes] {\1 0.5}]
    set output [leakage_review $folder]
    set expected [leakage_scaled_shift review_scaled [leakage_uncompensated] {XMSI1 XMSI2} ff 1.8 85]
    if {![regexp -line {^uncompensated ff 1.8 V 85 C: iref_shift_pct = (\S+)$} $output -> shift]} {
        error "no shift at ff in \"$output\""
    }
    list [regexp -line {removed by sed$} $output] [regexp -line {^uncompensated sf 1.0 V 85 C: iref_shift_pct = \S+$} $output] \
        [leakage_within $shift $expected 0.2]
} -result {1 1 within}

test leakage-review-no-compensators {a design without MSC1 and MSC2 fails before any run} -body {
    leakage_review [leakage_design review_bare 0]
} -returnCodes error -match glob -result {*expected MSC1 and MSC2 once each in schematic.tcl and sizes.tcl, 0 lines went*}

test leakage-review-no-trim-code {a copy without the nominal trim code fails before the design is copied} -body {
    set folder [file join $leakage_scratch review_no_trim]
    file mkdir [file join $folder review]
    file copy -force [file join $root review leakage_uncompensated.sh] [file join $folder review]
    exec sh [file join $folder review leakage_uncompensated.sh]
} -returnCodes error -result {uncompensated: no trim code build/schematic/trim_code.spice, which the leakage bench includes}
