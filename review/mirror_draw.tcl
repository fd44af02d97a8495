# Seeded mismatch draw of two equal degenerated mirror devices against the sizing tool's sigma and g_m/I:
#   tclsh review/mirror_draw.tcl [--segments N] [--samples N] [--seed N] [--jobs N] [--out FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {acm deck parse run extract core size mismatch degeneration} {
    source [file join $root tool $module.tcl]
}

namespace eval mirror_draw {
    variable root $::root
    variable corner ss_cold
    variable process ss
    variable temp -40
    variable vdd 1.0
    variable per_deck 20
    variable step 1e-3
    variable loop_gain 1000
    variable bounds {sigma 0.25 gm 0.10}

    # ngspice's own lines in a run of our decks, none of which carries a result
    variable notes {
        {^$}
        {^Note: No compatibility mode selected!$}
        {^Circuit: \* mirror_draw .*$}
        {^Doing analysis at TEMP = -40\.000000 and TNOM = 27\.000000$}
        {^Using (SPARSE 1\.3|KLU) as Direct Linear Solver$}
        {^ Reference value :\s+\S+$}
        {^No\. of Data Rows : 1$}
        {^Checking parameters for BSIM 4\.5 model \S+$}
        {^Warning: Pdibl2 = \S+ is negative\.$}
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Note: Starting true gmin stepping$}
        {^Note: True gmin stepping completed$}
        {^Note: Simulation executed from \.control section\s*$}
    }

    # the nominal run's figures: the first device's current, and the device alone and the
    # degenerated device each with its gate a step below and above the operating point
    variable figures {i1 own_low own_high whole_low whole_high}
}

# deck text

# instance lines of one stack of equal segments from drain to source
proc mirror_draw::stack {name drain gate source bulk size} {
    dict with size {}
    if {$parallel != 1 || $series < 1} {
        error "$name: a stack of $series segments and $parallel units in parallel"
    }
    deck::stack $name $model $w $l $series $drain $gate $source $bulk
}

# a mirror device from its drain to its source node s$name, and its degeneration from there to
# VDD with every gate on VSS; without degeneration segments the source is VDD itself
proc mirror_draw::device {name drain gate mirror degeneration} {
    if {[dict get $degeneration series] == 0} {
        return [stack m$name $drain $gate vdd vdd $mirror]
    }
    concat [stack m$name $drain $gate s$name vdd $mirror] [stack r$name s$name 0 vdd vdd $degeneration]
}

# A current source draws the given current from the first device's drain, and a high-gain source
# moves the common gate until that drain sits at the drain voltage. The second drain is held there.
proc mirror_draw::pair {tag current mirror degeneration} {
    variable loop_gain
    set lines [list "* pair $tag" \
        "i1_$tag d1_$tag 0 $current" \
        "eg_$tag g_$tag 0 d1_$tag vd $loop_gain" \
        "vi1_$tag x1_$tag d1_$tag 0" \
        "vi2_$tag x2_$tag vd 0"]
    concat $lines [device 1_$tag x1_$tag g_$tag $mirror $degeneration] \
        [device 2_$tag x2_$tag g_$tag $mirror $degeneration]
}

proc mirror_draw::header {models title drain} {
    variable process
    variable temp
    variable vdd
    list "* mirror_draw $title" ".lib $models $process" \
        ".option gmin=1e-15 abstol=1e-18" ".temp $temp" \
        "vsup vdd 0 $vdd" "vdrain vd 0 $drain"
}

# One deck of the draw: samples first to first + count - 1, each its own pair. The lib section sets
# MC_MM_SWITCH to 0, so it is set to 1 after the .lib line.
proc mirror_draw::draw_deck {models setup first count seed} {
    dict with setup {}
    set lines [header $models "draw, samples $first to [expr {$first + $count - 1}], seed $seed" $drain]
    lappend lines ".param mc_mm_switch=1" ".option seed=$seed"
    set control {}
    for {set sample $first} {$sample < $first + $count} {incr sample} {
        lappend lines {*}[pair $sample $current $mirror $degeneration]
        lappend control "echo \"mirror sample $sample \$&i(vi1_$sample) \$&i(vi2_$sample)\""
    }
    join [concat $lines .control op $control {"echo \"mirror done\"" .endc .end}] \n
}

# Without mismatch: the pair's first device at its operating point, a copy of the device alone
# whose source follows the first device's, and a copy of the whole degenerated device, each copy
# with its gate one step below and one above.
proc mirror_draw::gm_deck {models setup} {
    variable step
    dict with setup {}
    set lines [header $models "g_m/I without mismatch" $drain]
    lappend lines {*}[pair 0 $current $mirror $degeneration]
    set source [expr {[dict get $degeneration series] == 0 ? "vdd" : "s1_0"}]
    lappend lines "es_own own 0 $source 0 1"
    foreach side {low high} offset [list -$step $step] {
        lappend lines "vg_$side g_$side g_0 $offset" \
            "vown_$side y_$side vd 0" {*}[stack own_$side y_$side g_$side own vdd $mirror] \
            "vwhole_$side z_$side vd 0" {*}[device whole_$side z_$side g_$side $mirror $degeneration]
    }
    set control [list op "echo \"mirror i1 \$&i(vi1_0)\""]
    foreach side {low high} {
        lappend control "echo \"mirror own_$side \$&i(vown_$side)\"" "echo \"mirror whole_$side \$&i(vwhole_$side)\""
    }
    join [concat $lines .control $control {"echo \"mirror done\"" .endc .end}] \n
}

# reading a run

proc mirror_draw::fail {path number message} {
    error "$path:$number: $message"
}

# Reads one run's log. A draw gives {samples {{i1 i2} ...}} of exactly the samples first to
# first + count - 1 in order; the nominal run (count 0) gives its figures. An ngspice error, an
# unknown line, a garbled or non-positive current, a missing figure and an unfinished run all fail.
proc mirror_draw::read {path {first 1} {count 0}} {
    variable figures
    set samples {}
    set values {}
    set done 0
    set number 0
    foreach line [parse::lines $path "mirror_draw run"] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            fail $path $number "ngspice: $line"
        }
        if {[known $line]} {
            continue
        }
        if {$done} {
            fail $path $number "\"$line\" after the end of the run"
        }
        if {$line eq "mirror done"} {
            set done 1
        } elseif {[regexp {^mirror sample (\S+) (\S+) (\S+)$} $line -> sample i1 i2]} {
            if {$count == 0} {
                fail $path $number "a sample in the nominal run"
            }
            set expected [expr {$first + [llength $samples]}]
            if {$sample ne $expected} {
                fail $path $number "sample \"$sample\" where $expected was due"
            }
            lappend samples [list [current $path $number $i1] [current $path $number $i2]]
        } elseif {[regexp {^mirror (\S+) (\S+)$} $line -> name value]} {
            if {$count > 0 || $name ni $figures} {
                fail $path $number "unknown figure \"$name\""
            }
            if {[dict exists $values $name]} {
                fail $path $number "$name printed twice"
            }
            dict set values $name [current $path $number $value]
        } else {
            fail $path $number "unrecognised line \"$line\""
        }
    }
    if {!$done} {
        error "$path: the run did not finish"
    }
    if {$count > 0} {
        if {[llength $samples] != $count} {
            error "$path: [llength $samples] samples, not $count"
        }
        return [dict create samples $samples]
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

proc mirror_draw::known {line} {
    variable notes
    foreach pattern $notes {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

proc mirror_draw::current {path number text} {
    set value [parse::number $path $number $text]
    if {!($value > 0)} {
        fail $path $number "current $value is not positive"
    }
    return $value
}

# figures

# sample standard deviation of ln(I2 / I1), with N - 1
proc mirror_draw::sigma {samples} {
    if {[llength $samples] < 2} {
        error "sigma needs two samples or more, not [llength $samples]"
    }
    set logs [lmap sample $samples {
        lassign $sample i1 i2
        expr {log(double($i2) / $i1)}
    }]
    set mean [expr {[tcl::mathop::+ {*}$logs] / [llength $logs]}]
    set sum 0.0
    foreach value $logs {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $logs] - 1))}
}

# d ln I / dV_G from the two gate steps
proc mirror_draw::gm_over_id {low high} {
    variable step
    expr {log(double($low) / $high) / (2.0 * $step)}
}

# predicted over simulated, and whether it lies within the bound
proc mirror_draw::judge {predicted simulated bound} {
    if {!($predicted > 0) || !($simulated > 0)} {
        error "a ratio needs two positive figures, not $predicted and $simulated"
    }
    set ratio [expr {double($predicted) / $simulated}]
    list $ratio [expr {abs($ratio - 1.0) <= $bound ? "pass" : "miss"}]
}

# inputs

# the ACM parameters, mismatch and degeneration tables that the sizing tool reads
proc mirror_draw::load_acm {spec build} {
    set acm {}
    foreach name [dict get $spec corners] {
        set path [file join $build acm $name.tcl]
        if {![file readable $path]} {
            error "no ACM parameters $path: run make acm"
        }
        source $path
    }
    foreach {name file} {mismatch mismatch.tcl degeneration degeneration.tcl} {
        set path [file join $build acm $file]
        if {![file readable $path]} {
            error "no $path: run make acm"
        }
        source $path
        dict set acm $name [set $name]
    }
    return $acm
}

# M6 and its degeneration with segments in series (RD6's own count when segments is empty), and
# the corner's current: the core branch if the predictions give it, else IREF
proc mirror_draw::setup {segments} {
    variable root
    variable corner
    variable vdd
    source [file join $root design olive_ref spec.tcl]
    source [file join $root design olive_ref sizes.tcl]
    foreach name {M6 RD6} {
        if {![dict exists $sizes $name]} {
            error "sizes.tcl has no $name"
        }
    }
    set degeneration [dict get $sizes RD6]
    if {$segments ne ""} {
        dict set degeneration series $segments
    }
    if {![dict exists $predictions $corner]} {
        error "sizes.tcl has no $corner prediction"
    }
    set prediction [dict get $predictions $corner]
    set key [expr {[dict exists $prediction icore] ? "icore" : "iref"}]
    if {![dict exists $prediction $key]} {
        error "the $corner prediction has no icore or iref"
    }
    dict create spec $spec mirror [dict get $sizes M6] degeneration $degeneration rd6 [dict get $sizes RD6] \
        current [dict get $prediction $key] current_name $key \
        drain [expr {$vdd - [dict get $spec sizing mirror_drop]}]
}

proc mirror_draw::predict {setup} {
    variable root
    variable process
    variable temp
    variable vdd
    dict with setup {}
    set acm [load_acm $spec [file join $root build]]
    set conditions [core::conditions $acm [dict get $spec sizing] $process $temp]
    set resistance [expr {[degeneration::resistance [dict get $acm degeneration] $process $temp $vdd] \
        * [dict get $degeneration series]}]
    set coefficient [mismatch::coefficient [dict get $acm mismatch] [dict get $mirror model]]

    # A stack of no segments has no area, and the tool takes its sigma before it weighs it by
    # g_ms R = 0, so the undegenerated pair passes RD6's own stack.
    set stack [expr {[dict get $degeneration series] == 0 ? $rd6 : $degeneration}]
    size::mirror_pair_sigma $conditions $coefficient $mirror $stack $current $resistance $vdd
}

# running

proc mirror_draw::options {arguments} {
    variable root
    set options [dict create --segments "" --samples 200 --seed 7001 --jobs 2 \
        --out [file join $root build review mirror_draw]]
    if {[llength $arguments] % 2} {
        error "usage: tclsh review/mirror_draw.tcl \[--segments N\] \[--samples N\] \[--seed N\] \[--jobs N\] \[--out FOLDER\]"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    foreach {option least} {--samples 2 --seed 1 --jobs 1} {
        set value [dict get $options $option]
        if {![string is integer -strict $value] || $value < $least} {
            error "$option needs a whole number of $least or more, not \"$value\""
        }
    }
    set segments [dict get $options --segments]
    if {$segments ne "" && (![string is integer -strict $segments] || $segments < 0)} {
        error "--segments needs a whole number of 0 or more, not \"$segments\""
    }
    return $options
}

# One folder per deck: the nominal run, then the draw in decks of per_deck samples, deck k
# seeded with seed + k. The models copy each segment's binned cards, and ngspice slows down far
# faster than linearly with the instance count, so we keep the decks small.
proc mirror_draw::simulate {setup options} {
    variable per_deck
    set models [extract::models]
    set samples [dict get $options --samples]
    set seed [dict get $options --seed]
    set folder [file join [dict get $options --out] segments_[dict get $setup degeneration series]]
    file delete -force $folder
    set runs {}
    set ranges {}
    set decks {}
    lappend decks nominal [gm_deck $models $setup]
    set first 1
    for {set index 0} {$first <= $samples} {incr index} {
        set count [expr {min($per_deck, $samples - $first + 1)}]
        lappend decks [format draw_%02d $index] [draw_deck $models $setup $first $count [expr {$seed + $index}]]
        dict set ranges [format draw_%02d $index] [list $first $count]
        incr first $count
    }
    foreach {name text} $decks {
        file mkdir [file join $folder $name]
        set channel [open [file join $folder $name deck.sp] w]
        puts $channel $text
        close $channel
        lappend runs [list $name [file join $folder $name]]
    }
    set seconds [run::ngspice $runs [dict get $options --jobs]]

    set nominal [read [file join $folder nominal run.log]]
    set draw {}
    dict for {name range} $ranges {
        lassign $range first count
        lappend draw {*}[dict get [read [file join $folder $name run.log] $first $count] samples]
    }
    dict create nominal $nominal samples $draw seconds $seconds
}

proc mirror_draw::main {arguments} {
    variable bounds
    variable process
    variable temp
    variable vdd
    set options [options $arguments]
    set setup [setup [dict get $options --segments]]
    set prediction [predict $setup]
    set result [simulate $setup $options]

    set nominal [dict get $result nominal]
    set simulated_sigma [sigma [dict get $result samples]]
    set own [gm_over_id [dict get $nominal own_low] [dict get $nominal own_high]]
    set whole [gm_over_id [dict get $nominal whole_low] [dict get $nominal whole_high]]
    lassign [judge [dict get $prediction sigma] $simulated_sigma [dict get $bounds sigma]] sigma_ratio sigma_verdict
    lassign [judge [dict get $prediction gm_over_id] $own [dict get $bounds gm]] gm_ratio gm_verdict

    dict with setup {}
    puts [format "mirror_draw: %s at %s, %g C, %g V, %s = %.4g nA, drains at %g V, M6 %d x %g/%g um, %d segments of %g/%g um" \
        [dict get $mirror model] $process $temp $vdd $current_name [expr {$current * 1e9}] $drain \
        [dict get $mirror series] [dict get $mirror w] [dict get $mirror l] \
        [dict get $degeneration series] [dict get $degeneration w] [dict get $degeneration l]]
    puts [format "samples = %d, first seed %d, %.1f s of ngspice" [llength [dict get $result samples]] \
        [dict get $options --seed] [dict get $result seconds]]
    puts [format "predicted_sigma = %.5f" [dict get $prediction sigma]]
    puts [format "simulated_sigma = %.5f" $simulated_sigma]
    puts [format "ratio = %.4f" $sigma_ratio]
    puts [format "model_gm_over_id = %.3f" [dict get $prediction gm_over_id]]
    puts [format "simulated_gm_over_id = %.3f" $own]
    puts [format "gm_ratio = %.4f" $gm_ratio]
    puts [format "predicted_gmr = %.4f" [dict get $prediction gmr]]
    puts [format "simulated_gmr = %.4f" [expr {$own / $whole - 1.0}]]
    puts [format "sigma_bound = %s (within %g %%)" $sigma_verdict [expr {100 * [dict get $bounds sigma]}]]
    puts [format "gm_bound = %s (within %g %%)" $gm_verdict [expr {100 * [dict get $bounds gm]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mirror_draw::main $argv} message]} {
        puts stderr "mirror_draw: $message"
        exit 1
    }
}
