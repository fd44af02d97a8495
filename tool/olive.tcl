# olive: the sizing tool of olive-bias, run as tclsh tool/olive.tcl COMMAND

set tool [file dirname [file normalize [info script]]]
set root [file dirname $tool]
foreach module {acm deck parse run report extract limits core size trim calibrate sweep agree mc campaign loop mismatch degeneration headroom} {
    source [file join $tool $module.tcl]
}
source [file join $root design olive_ref schematic.tcl]

proc usage {} {
    puts stderr "usage: tclsh tool/olive.tcl extract|timing|size|sweep|sweep-timing|agree|mismatch|degeneration|yield-doc \[--jobs N\] \[--spec FILE\] \[--build DIR\] \[--limits FILE\] \[--k K\]"
    puts stderr "       tclsh tool/olive.tcl mc --bench B --corner C --samples N \[--netlist schematic|extracted\] \[--jobs N\] \[--build DIR\] \[--limits FILE\]"
    puts stderr "       tclsh tool/olive.tcl campaign \[--benches \"B ...\"\] \[--corners \"C ...\"\] \[--samples N\] \[--seed S\] \[--jobs N\] \[--build DIR\]"
    puts stderr "       tclsh tool/olive.tcl calibrate --corner C \[--seed N\] \[--netlist schematic|extracted\] | calibrate --write FILE"
    exit 2
}

# the extraction's results of every corner
proc load_acm {spec build} {
    set acm {}
    foreach corner [dict get $spec corners] {
        set path [file join $build acm $corner.tcl]
        if {![file readable $path]} {
            error "no ACM parameters $path: run tclsh tool/olive.tcl extract first"
        }
        source $path
    }
    set path [file join $build acm mismatch.tcl]
    if {![file readable $path]} {
        error "no mismatch coefficients $path: run tclsh tool/olive.tcl mismatch first"
    }
    source $path
    dict set acm mismatch $mismatch
    set path [file join $build acm degeneration.tcl]
    if {![file readable $path]} {
        error "no degeneration resistances $path: run tclsh tool/olive.tcl degeneration first"
    }
    source $path
    dict set acm degeneration $degeneration
    return $acm
}

# olive size: one point, printed
proc size_command {spec limits acm k} {
    if {![string is double -strict $k]} {
        error "size needs --k K"
    }
    set result [size::candidate $acm $spec $limits $k]
    if {[dict exists $result counts]} {
        puts "counts: [dict get $result counts]"
    }
    if {[dict exists $result predictions]} {
        dict for {corner prediction} [dict get $result predictions] {
            puts [format "%-8s IREF %.3f nA, VREF %.4f V, if1 %.2f, if2 %.2f, if3 %.2f, if8 %.3f, if9 %.3f" $corner \
                [expr {[dict get $prediction iref] * 1e9}] [dict get $prediction vref] [dict get $prediction if1] \
                [dict get $prediction if2] [dict get $prediction if3] [dict get $prediction if8] [dict get $prediction if9]]
        }
        puts [format "worst predicted margin %.1f %% on %s" [expr {100 * [dict get $result margin]}] [dict get $result worst]]
    }
    foreach reason [dict get $result reasons] {
        puts "infeasible: $reason"
    }
    if {[llength [dict get $result reasons]] > 0} {
        error "K = $k is infeasible"
    }
}

proc cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot read the number of cores from nproc"
    }
    return $count
}

set arguments [lassign $argv command]
set options [dict create --jobs "" --spec [file join $root design olive_ref spec.tcl] --build [file join $root build] \
    --limits [file join $root signoff olive_ref.limits.toml] --k "" \
    --bench "" --corner "" --samples "" --netlist schematic --seed "" --write "" --benches "" --corners ""]
if {[llength $arguments] % 2} {
    usage
}
foreach {option value} $arguments {
    if {![dict exists $options $option]} {
        usage
    }
    dict set options $option $value
}

if {[catch {
    source [dict get $options --spec]
    set jobs [dict get $options --jobs]
    if {$jobs eq ""} {
        set jobs [expr {min([cores], [llength [dict get $spec corners]])}]
    }
    set build [dict get $options --build]
    switch -- $command {
        extract {extract::run $spec $build $jobs}
        timing {extract::timing $spec $build $jobs}
        size {size_command $spec [limits::read [dict get $options --limits]] [load_acm $spec $build] [dict get $options --k]}
        sweep {sweep::run $spec [limits::read [dict get $options --limits]] [load_acm $spec $build] $build $jobs}
        sweep-timing {sweep::timing $spec [limits::read [dict get $options --limits]] [load_acm $spec $build] $build $jobs}
        agree {agree::run $spec $build $jobs}
        mismatch {mismatch::run $spec $build $jobs}
        degeneration {degeneration::run $spec $build $jobs}
        mc {mc::run [limits::read [dict get $options --limits]] $build $jobs [dict get $options --bench] \
            [dict get $options --corner] [dict get $options --samples] [dict get $options --netlist]}
        campaign {
            if {[dict get $options --jobs] eq ""} {
                set jobs [cores]
            }
            foreach {option default} {--samples 200 --seed 1} {
                if {[dict get $options $option] eq ""} {
                    dict set options $option $default
                }
            }
            campaign::run $root $build [dict get $options --benches] [dict get $options --corners] \
                [dict get $options --samples] [dict get $options --seed] $jobs
        }
        yield-doc {
            campaign::yield_doc [file join $build mc summary.csv] [file join $root doc mismatch_yield.rst] \
                [file join $root doc mismatch_yield.csv]
        }
        calibrate {
            if {[dict get $options --write] ne ""} {
                set channel [open [dict get $options --write] w]
                puts -nonewline $channel [calibrate::deck [calibrate::sense [file join $root design olive_ref sizes.tcl]]]
                close $channel
            } else {
                calibrate::run [limits::read [dict get $options --limits]] $build [dict get $options --netlist] \
                    [dict get $options --corner] [dict get $options --seed]
            }
        }
        default usage
    }
} message]} {
    puts stderr "olive $command: $message"
    exit 1
}
