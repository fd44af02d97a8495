# Mismatch coefficients, gate capacitance per area and the source coefficient: the kit's figures, the readers
# and the strict log parser

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {acm deck parse run report extract core mc mismatch} {
    source [file join $root tool $module.tcl]
}

set mismatch_fixtures [file join $root tests fixtures mismatch]
set mismatch_cases [file join $root tests cases mismatch]
set mismatch_scratch [file join $root build tests mismatch]
file delete -force $mismatch_scratch
file mkdir $mismatch_scratch

# The tt run of the capacitance deck with its source lines. The fixture of the same name was recorded
# before the source coefficient was added.
set nfet_log [file join $mismatch_fixtures nfet_01v8_lvt.log]
set tt_log [file join $mismatch_cases tt.log]

# the design's spec, read as a local
proc mismatch_spec {} {
    source [file join $::root design olive_ref spec.tcl]
    return $spec
}
set mismatch_design [mismatch_spec]

# the built result, through the Makefile's test prerequisites
proc built_mismatch {} {
    source [file join $::root build acm mismatch.tcl]
    return $mismatch
}

proc kit_file {name} {
    global env
    file join $env(PDK_ROOT) sky130A libs.tech combined continuous $name
}

# A copy of a recorded run with its lines edited by a list of {line-pattern replacement} pairs; a
# replacement of "" removes the line.
proc edited_fixture {path name edits} {
    global mismatch_scratch
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach {pattern replacement} $edits {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0} {
            error "no line of $fixture matches $pattern"
        }
        if {$replacement eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $replacement
        }
    }
    set path [file join $mismatch_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

proc read_nfet {path} {
    global mismatch_design
    mismatch::read_samples $path nfet_01v8_lvt tt 27 [mismatch::samples_manifest $mismatch_design nfet_01v8_lvt]
}

proc read_tt {path {corner tt}} {
    global mismatch_design
    mismatch::read_capacitance $path $corner 0.4 [mismatch::capacitance_manifest $mismatch_design]
}

proc olive {args} {
    global root
    set code [catch {exec tclsh [file join $root tool olive.tcl] {*}$args 2>@1} output]
    list $code $output
}

# the kit's figures
test mismatch-kit-coefficients {sw_mm_vth0 of both low-VT devices is read from the kit} -body {
    lmap model {nfet_01v8_lvt pfet_01v8_lvt} {mismatch::kit_coefficient [kit_file models_global.spice] $model}
} -result {5.456e-03 1.089e-02}

test mismatch-kit-oxide {toxe agrees over every binned card, and Cox follows from it} -body {
    set oxide [mismatch::oxide [kit_file models_fet.spice] nfet_01v8_lvt]
    list [dict get $oxide toxe] [format %.4f [expr {[dict get $oxide cox] * 1e15}]]
} -result {4.148E-9 8.3248}

# hand calculation at one point: sigma of the 400 copies of 0.5 x 10 um in the recorded run
test mismatch-nfet-hand {A_VT of the first NMOS geometry is within 10 % of the kit's sw_mm_vth0} -body {
    set channel [open $nfet_log]
    set text [read $channel]
    close $channel
    set section [lindex [regexp -inline {olive geometry 1 0\.5 10 400\n(.*?)olive end} $text] 1]
    set values [regexp -all -inline {[0-9.]+(?=\n)} $section]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set avt [expr {sqrt($squares / ([llength $values] - 1)) * sqrt(0.5 * 10)}]
    set kit [mismatch::kit_coefficient [kit_file models_global.spice] nfet_01v8_lvt]
    set coefficients [mismatch::coefficients {{0.5 10} {2 20}} [read_nfet $nfet_log] $kit]
    set tool [dict get [lindex [dict get $coefficients geometries] 0] avt]
    list [llength $values] [expr {abs($avt / $kit - 1) < 0.10}] [expr {abs($tool / $avt - 1) < 1e-5}]
} -result {400 1 1}

test mismatch-nfet-built {the built NMOS coefficient is within 10 % of the kit's} -body {
    set avt [mismatch::coefficient [built_mismatch] nfet_01v8_lvt]
    expr {abs($avt / [mismatch::kit_coefficient [kit_file models_global.spice] nfet_01v8_lvt] - 1) < 0.10}
} -result 1

test mismatch-area-law {both geometries of each device type give coefficients within 15 % of each other} -body {
    set built [built_mismatch]
    lmap model {nfet_01v8_lvt pfet_01v8_lvt} {
        lassign [lmap geometry [dict get $built coefficient $model geometries] {dict get $geometry avt}] first second
        expr {abs($first / $second - 1) < 0.15}
    }
} -result {1 1}

# gate capacitance against the oxide: the card's cgso and cgdo are 0.24 fF/um, we allow 0.5 fF/um an edge
proc overlap_per_area {built device} {
    expr {2 * 0.5e-15 / [dict get $built devices $device l]}
}

test mismatch-cgg-weak {Cox W L bounds cgg from above in weak inversion, everywhere} -body {
    set built [built_mismatch]
    set failures {}
    dict for {device corners} [dict get $built capacitance] {
        set cox [dict get $built oxide [dict get $built devices $device model] cox]
        dict for {corner temps} $corners {
            dict for {temp levels} $temps {
                foreach level {0.01 0.1} {
                    if {[dict get $levels $level] >= $cox} {
                        lappend failures "$device $corner $temp $level"
                    }
                }
            }
        }
    }
    list [dict size [dict get $built capacitance]] $failures
} -result {3 {}}

# The PMOS model's cgg rises slowly with the level (0.50 Cox at i_f 10, 0.71 at i_f 100 at tt), so
# its lower bound is 0.45 Cox.
test mismatch-cgg-strong {cgg at i_f 10 lies between a half of Cox and 1.1 Cox plus the overlap} -body {
    set built [built_mismatch]
    set failures {}
    dict for {device corners} [dict get $built capacitance] {
        set model [dict get $built devices $device model]
        set cox [dict get $built oxide $model cox]
        set low [expr {[string match pfet* $model] ? 0.45 : 0.5}]
        dict for {corner temps} $corners {
            dict for {temp levels} $temps {
                set ratio [expr {[dict get $levels 10] / $cox}]
                if {$ratio < $low || $ratio > 1.1 + [overlap_per_area $built $device] / $cox} {
                    lappend failures [format "%s %s %s %.3f" $device $corner $temp $ratio]
                }
            }
        }
    }
    set failures
} -result {}

# The capacitance reader. The values double with every decade of i_f, rise 2.3 % from 27 C to 50 C
# and are stored in a shuffled order. At i_f 0.5 the quadratic through 0.1, 1 and 10 weighs the three by
# 0.195825, 0.909381 and -0.105205, which gives 3.187529 rising and 2.496855 falling, times 1.023.
proc capacitance_table {values} {
    set table {}
    foreach temp {85 -40 27} {
        set scale [expr {1 + 0.001 * ($temp - 27)}]
        foreach level {10 0.01 1 0.1} {
            dict set table $temp $level [expr {$scale * [dict get $values $level]}]
        }
    }
    dict create capacitance [dict create stack [dict create tt $table]]
}

test mismatch-reader-rising {the reader interpolates between unequal neighbours, rising with the level} -body {
    set table [capacitance_table {0.01 1 0.1 2 1 4 10 8}]
    lmap level {0.1 0.5} {format %.5f [mismatch::capacitance $table stack tt 50 $level]}
} -result {2.04600 3.26084}

test mismatch-reader-falling {the reader interpolates between unequal neighbours, falling with the level} -body {
    set table [capacitance_table {0.01 8 0.1 4 1 2 10 1}]
    lmap level {0.1 0.5} {format %.5f [mismatch::capacitance $table stack tt 50 $level]}
} -result {4.09200 2.55428}

test mismatch-reader-clamped {levels beyond the ends take the end levels' values} -body {
    set table [capacitance_table {0.01 1 0.1 2 1 4 10 8}]
    lmap level {0.001 0.01 10 1000} {format %.4f [mismatch::capacitance $table stack tt 27 $level]}
} -result {1.0000 1.0000 8.0000 8.0000}

test mismatch-reader-missing {a device or corner without a table fails} -body {
    set table [capacitance_table {0.01 1 0.1 2 1 4 10 8}]
    list [catch {mismatch::capacitance $table pair tt 27 1} message] $message \
        [catch {mismatch::capacitance $table stack ss 27 1} message] $message \
        [catch {mismatch::coefficient $table nfet_01v8_lvt} message] $message
} -result {1 {no gate capacitance of pair at tt} 1 {no gate capacitance of stack at ss} 1 {no mismatch coefficient of nfet_01v8_lvt}}

# the parser of the recorded runs
# ngspice echoes 6 digits, so the samples are read to 1 uV
test mismatch-parse-samples {the recorded NMOS run gives 400 samples of each geometry, spread by millivolts} -body {
    set samples [read_nfet $nfet_log]
    list [llength $samples] [lmap values $samples {llength $values}] \
        [lmap values $samples {expr {[mc::sigma $values] > 0.5e-3}}]
} -result {2 {400 400} {1 1}}

test mismatch-parse-capacitance {the recorded tt run gives every device and level at every temperature} -body {
    set data [read_tt $tt_log]
    set capacitance [dict get $data capacitance]
    list [dict keys $capacitance] [dict keys [dict get $capacitance 85]] [dict keys [dict get $capacitance 85 mirror]] \
        [dict keys [dict get $data source]]
} -result {{-40 27 85} {stack pair mirror} {0.01 0.1 1 10} {-40 27 85}}

test mismatch-parse-missing-log {a run without output fails} -body {
    read_nfet [file join $mismatch_scratch nothing.log]
} -returnCodes error -match glob -result {*nothing.log: no ngspice output}

test mismatch-parse-garbled-number {a garbled sample fails with its line number} -body {
    read_nfet [edited_fixture $nfet_log garbled_number.log {{^olive sample 0\.441969$} {olive sample 0.44l969}}]
} -returnCodes error -result "[file join $mismatch_scratch garbled_number.log]:15: \"0.44l969\" is not a number"

test mismatch-parse-garbled-line {an unknown ngspice line fails with its line number} -body {
    read_nfet [edited_fixture $nfet_log garbled_line.log {{^Doing analysis} {Doing analysys at TEMP = 27.000000 and TNOM = 27.000000}}]
} -returnCodes error -result "[file join $mismatch_scratch garbled_line.log]:8: unrecognised line \"Doing analysys at TEMP = 27.000000 and TNOM = 27.000000\""

test mismatch-parse-nan {a cgg that is not a finite number fails} -body {
    read_tt [edited_fixture $tt_log nan.log {{^olive point pair 1 } {olive point pair 1 7.87833E-09 0.400044 7.87833E-09 nan}}]
} -returnCodes error -match regexp -result {nan\.log:\d+: "nan" is not a number}

test mismatch-parse-short {a geometry with a sample missing fails} -body {
    read_nfet [edited_fixture $nfet_log short.log {{^olive sample } {}}]
} -returnCodes error -result "[file join $mismatch_scratch short.log]:413: geometry 1 has 399 samples, fewer than the 400 required"

test mismatch-parse-fewer-run {a geometry run with fewer samples than the spec's fails} -body {
    read_nfet [edited_fixture $nfet_log fewer.log {{^olive geometry 2 } {olive geometry 2 2 20 150}}]
} -returnCodes error -match glob -result {*fewer.log:415: geometry 2 was run with 150 samples, fewer than the 400 required}

test mismatch-parse-equal {samples that are all equal, as without MC_MM_SWITCH, fail} -body {
    set path [edited_fixture $nfet_log equal.log {}]
    set channel [open $path]
    set text [regsub -all {olive sample \S+} [read $channel] {olive sample 0.439765}]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    read_nfet $path
} -returnCodes error -match glob -result {*equal.log:414: the samples of geometry 1 are all equal, so no mismatch was drawn}

test mismatch-parse-no-geometry {a run without its second geometry fails} -body {
    set path [edited_fixture $nfet_log no_geometry.log {}]
    set channel [open $path]
    set text [regsub {olive geometry 2 .*?olive end\n} [read $channel] {}]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    read_nfet $path
} -returnCodes error -match glob -result {*no_geometry.log:415: nfet_01v8_lvt has no section for geometry 2}

test mismatch-parse-wrong-temperature {samples simulated at another temperature fail} -body {
    read_nfet [edited_fixture $nfet_log hot.log {{^Doing analysis} {Doing analysis at TEMP = 85.000000 and TNOM = 27.000000}}]
} -returnCodes error -match glob -result {*hot.log:13: geometry 1 was simulated at "85.000000" C, not 27 C}

test mismatch-parse-no-device {a temperature without the pair's points fails} -body {
    read_tt [edited_fixture $tt_log no_device.log {{^olive point pair 0\.01 } {} {^olive point pair 0\.1 } {} \
        {^olive point pair 1 } {} {^olive point pair 10 } {}}]
} -returnCodes error -match glob -result {*no_device.log:20: -40 C has no point of pair at i_f 0.01 (found mirror at 0.01)}

test mismatch-parse-no-temperature {a corner without its 85 C section fails} -body {
    set path [edited_fixture $tt_log no_temp.log {}]
    set channel [open $path]
    set text [regsub {olive temp 85\n.*?olive end\n} [read $channel] {}]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    read_tt $path
} -returnCodes error -match glob -result {*no_temp.log:50: corner tt has no section for 85 C}

test mismatch-parse-wrong-corner {the run of one corner is not taken for another} -body {
    read_tt $tt_log ss
} -returnCodes error -match glob -result {*tt.log:7: a deck of corner tt, not ss}

test mismatch-parse-unsaturated {a drain that did not reach V_DS fails} -body {
    read_tt [edited_fixture $tt_log drain.log {{^olive point stack 10 } {olive point stack 10 3.0509E-08 0.35 3.0509E-08 2.30866E-14}}]
} -returnCodes error -match glob -result {*drain.log:*: stack at i_f 10: the drain sits at 0.35 V, not 0.4 V}

# the source coefficient
# U_T is k T / q at 300.15 K, and the recorded 27 C line holds the currents at V_S = 0 and 10 mV
test mismatch-source-hand {s of the pair at tt, 27 C lies within 0.85 to 0.95 and matches the recorded currents} -body {
    set channel [open $tt_log]
    set line [lsearch -inline -regexp [lrange [split [read $channel] \n] 30 end] {^olive source }]
    close $channel
    lassign [lrange $line 7 8] zero shifted
    set hand [expr {-1.380649e-23 * 300.15 / 1.602176634e-19 * log($shifted / $zero) / 0.01}]
    set parsed [dict get [read_tt $tt_log] source 27]
    set built [mismatch::source_slope [built_mismatch] tt 27]
    list [expr {abs($parsed / $hand - 1) < 1e-5}] [expr {$hand > 0.85 && $hand < 0.95}] [expr {$built > 0.85 && $built < 0.95}]
} -result {1 1 1}

test mismatch-source-built {the built result holds s of every capacitance corner at every temperature} -body {
    set built [built_mismatch]
    lmap corner {tt ss ff} {lsort -real [dict keys [dict get $built source $corner]]}
} -result {{-40 27 85} {-40 27 85} {-40 27 85}}

# s is stored in a shuffled order of temperature
proc source_table {values} {
    dict create source [dict create tt [dict create 85 [lindex $values 2] -40 [lindex $values 0] 27 [lindex $values 1]]]
}

test mismatch-source-reader-rising {the source reader takes each temperature's value when s rises with temperature} -body {
    set table [source_table {0.85 0.90 0.95}]
    lmap temp {-40 27 85 50} {format %.6f [mismatch::source_slope $table tt $temp]}
} -result {0.850000 0.900000 0.950000 0.919082}

test mismatch-source-reader-falling {the source reader takes each temperature's value when s falls with temperature} -body {
    set table [source_table {0.95 0.90 0.85}]
    lmap temp {-40 27 85 50} {format %.6f [mismatch::source_slope $table tt $temp]}
} -result {0.950000 0.900000 0.850000 0.880918}

test mismatch-source-reader-missing {a corner without s fails, as does a result without the source section} -body {
    list [catch {mismatch::source_slope [source_table {0.85 0.90 0.95}] ss 27} message] $message \
        [catch {mismatch::source_slope [capacitance_table {0.01 1 0.1 2 1 4 10 8}] tt 27} message] $message
} -result {1 {no source coefficient at ss} 1 {no source coefficient at tt}}

test mismatch-parse-source-missing {a temperature without its source line fails} -body {
    read_tt [edited_fixture $tt_log no_source.log {{^olive source pair 0\.01 1\.70717E-10 } {}}]
} -returnCodes error -match glob -result {*no_source.log:48: 27 C has no source coefficient of pair at i_f 0.01}

test mismatch-parse-source-before {a run recorded before the source coefficient was added fails} -body {
    read_tt [file join $mismatch_fixtures tt.log]
} -returnCodes error -match glob -result {*tt.log:28: -40 C has no source coefficient of pair at i_f 0.01}

test mismatch-parse-source-garbled {a source line with a value missing fails as unrecognised} -body {
    read_tt [edited_fixture $tt_log short_source.log {{^olive source pair 0\.01 1\.70717E-10 } \
        {olive source pair 0.01 1.70717E-10 0.250025 1.70707E-10 1.70706E-10}}]
} -returnCodes error -match glob \
    -result {*short_source.log:48: unrecognised line "olive source pair 0.01 1.70717E-10 0.250025 1.70707E-10 1.70706E-10"}

test mismatch-parse-source-number {a source current that is not a number fails} -body {
    read_tt [edited_fixture $tt_log source_number.log {{^olive source pair 0\.01 1\.70717E-10 } \
        {olive source pair 0.01 1.70717E-10 0.250025 1.70707E-10 1.70706E-10 1.19z48E-10}}]
} -returnCodes error -match glob -result {*source_number.log:48: "1.19z48E-10" is not a number}

test mismatch-parse-source-twice {a second source line in one temperature fails} -body {
    read_tt [edited_fixture $tt_log source_twice.log {{^olive end$} \
        "olive source pair 0.01 7.87834E-11 0.25003 7.87732E-11 7.87723E-11 4.97672E-11\nolive end"}]
} -returnCodes error -match glob -result {*source_twice.log:29: unexpected source line *}

# The shifted currents give s = 0.499, 0.501, 1.199 and 1.201 at 27 C from 1.70706E-10 at V_S = 0.
test mismatch-parse-source-limits {s just inside 0.5 to 1.2 is read, and just outside fails as implausible} -body {
    lmap {name shifted} {low 1.40755e-10 above_low 1.40646e-10 below_high 1.07381e-10 high 1.07298e-10} {
        set path [edited_fixture $tt_log source_$name.log [list {^olive source pair 0\.01 1\.70717E-10 } \
            "olive source pair 0.01 1.70717E-10 0.250025 1.70707E-10 1.70706E-10 $shifted"]]
        if {[catch {dict get [read_tt $path] source 27} result]} {
            regsub {^.*:48: } $result {} result
        } else {
            set result [format %.3f $result]
        }
        set result
    }
} -result {{pair source coefficient 0.498991 at 27 C is implausible, outside 0.5 to 1.2} 0.501 1.199\
{pair source coefficient 1.20099 at 27 C is implausible, outside 0.5 to 1.2}}

# The loop drain may sit within 1 mV of 0.25 V, and the copy at V_S = 0 within 1 % of the loop's current.
test mismatch-parse-source-bias {a loop drain or a copy current just past its tolerance fails} -body {
    lmap {name drain zero} {drain_inside 0.2509 1.70706E-10 drain_outside 0.2511 1.70706E-10
            zero_inside 0.250025 1.6900E-10 zero_outside 0.250025 1.6880E-10} {
        set path [edited_fixture $tt_log source_$name.log [list {^olive source pair 0\.01 1\.70717E-10 } \
            "olive source pair 0.01 1.70717E-10 $drain 1.70707E-10 $zero 1.19248E-10"]]
        if {[catch {read_tt $path} result]} {
            regsub {^.*:48: } $result {} result
        } else {
            set result ok
        }
        set result
    }
} -result {ok {pair source coefficient: the drain sits at 0.2511 V, not 0.25 V} ok\
{pair source coefficient: the copy at V_S = 0 carries 1.6880E-10 A, not the loop's 1.70707E-10 A}}

# the kit file and the spec
test mismatch-kit-missing {a kit file without the model's sw_mm_vth0 fails} -body {
    mismatch::kit_coefficient [file join $mismatch_cases models_global.spice] nfet_01v8_lvt
} -returnCodes error -match glob -result {*models_global.spice has no parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}

test mismatch-spec-samples {a spec asking for fewer than 200 samples is refused} -body {
    set changed $mismatch_design
    mismatch::settings [dict set changed extraction mismatch samples 150]
} -returnCodes error -result {mismatch samples must be a count of at least 200, not "150"}

test mismatch-spec-device {a capacitance device that is not extracted is refused} -body {
    set changed $mismatch_design
    mismatch::settings [dict set changed extraction mismatch capacitance devices {stack load}]
} -returnCodes error -result {capacitance device load is not an extraction device}

test mismatch-spec-source {a source device that is not extracted is refused} -setup {
    set saved $mismatch::source_device
    set mismatch::source_device load
} -body {
    mismatch::settings $mismatch_design
} -cleanup {
    set mismatch::source_device $saved
} -returnCodes error -result {source device load is not an extraction device}

# the command
test mismatch-nokit {a kit that is not on the machine fails before any run} -body {
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) nokit
    set result [olive mismatch --build $mismatch_scratch]
    if {$saved eq ""} {unset env(PDK)} else {set env(PDK) $saved}
    list [lindex $result 0] [regexp {olive mismatch: kit nokit: no combined model library} [lindex $result 1]]
} -result {1 1}

test mismatch-no-acm {a build without the extraction's results fails before any run} -body {
    set result [olive mismatch --build $mismatch_scratch]
    list [lindex $result 0] [regexp {no ACM parameters \S+/acm/tt\.tcl: run tclsh tool/olive\.tcl extract first} [lindex $result 1]]
} -result {1 1}
