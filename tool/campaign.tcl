# Mismatch campaigns on the extracted netlist: statistics of every figure and the yield of every row

namespace eval campaign {
    variable config signoff/olive_ref.toml
    variable columns {bench corner at figure samples mean sigma minimum maximum row stretch kind limit value held fraction}
    variable statistics {sigma/mean sigma mean}

    # benches that refuse mismatch samples, and why; a default campaign leaves them out
    variable unsampled {
        leakage {a mismatch sample draws other values once the four start-up devices are removed}
        calibrated {it calibrates the corner's own sample only}
    }
}

# rows

# The rows of the configuration that read a figure of bench at corner, as {NAME ENTRY}
proc campaign::rows {config bench corner} {
    set rows [dict create]
    dict for {name row} [dict get $config specs] {
        if {![dict exists $row figure]} {
            error "row $name has no figure"
        }
        if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> reads figure]} {
            error "row $name reads \"[dict get $row figure]\", not BENCH.FIGURE"
        }
        if {$reads ne $bench} {
            continue
        }
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            continue
        }
        dict set row bench_figure $figure
        dict set rows $name $row
    }
    return $rows
}

# What a row sets apart from the corner: its at table less the entries the corner already has.
# A sweep (a list of values) is not run by a campaign.
proc campaign::condition {name row corner} {
    set at [dict create]
    if {![dict exists $row at]} {
        return $at
    }
    foreach key [lsort [dict keys [dict get $row at]]] {
        set value [dict get $row at $key]
        if {[llength $value] != 1 || ![string is double -strict $value]} {
            error "row $name sets $key to \"$value\", and a campaign runs one value"
        }
        if {[dict exists $corner $key] && [dict get $corner $key] == $value} {
            continue
        }
        dict set at $key $value
    }
    return $at
}

proc campaign::at_text {at} {
    join [lmap {key value} $at {string cat $key = $value}] ,
}

# One run for every bench, corner and condition that a row asks for, in the order given
proc campaign::plan {config benches corners} {
    foreach bench $benches {
        if {![dict exists $config benches $bench]} {
            error "bench $bench is not one of [join [dict keys [dict get $config benches]] {, }]"
        }
    }
    foreach corner $corners {
        if {![dict exists $config corners $corner]} {
            error "corner $corner is not one of [join [dict keys [dict get $config corners]] {, }]"
        }
    }
    if {[llength $benches] == 0 || [llength $corners] == 0} {
        error "a campaign needs a bench and a corner"
    }

    set runs {}
    foreach bench $benches {
        foreach corner $corners {
            set conditions {}
            dict for {name row} [rows $config $bench $corner] {
                set at [condition $name $row [dict get $config corners $corner]]
                if {$at ni $conditions} {
                    lappend conditions $at
                }
            }
            if {[llength $conditions] == 0} {
                lappend conditions {}
            }
            foreach at [lsort $conditions] {
                lappend runs [dict create bench $bench corner $corner at $at]
            }
        }
    }
    return $runs
}

# yield

proc campaign::limit_text {row} {
    set parts {}
    if {[dict exists $row statistic]} {
        lappend parts [dict get $row statistic]
    }
    foreach key {min max} {
        if {[dict exists $row $key]} {
            lappend parts $key [dict get $row $key]
        }
    }
    join $parts " "
}

proc campaign::holds {row value} {
    expr {(![dict exists $row min] || $value >= [dict get $row min])
        && (![dict exists $row max] || $value <= [dict get $row max])}
}

# {kind K value V held H} of one row over the sample values. A sample exactly at a limit holds.
proc campaign::judge {name row values} {
    variable statistics
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "row $name has neither min nor max"
    }
    mc::numbers $values
    if {[llength $values] < 2} {
        error "row $name: a campaign needs two samples or more, not [llength $values]"
    }
    if {[dict exists $row statistic]} {
        set statistic [dict get $row statistic]
        switch -- $statistic {
            sigma/mean {set value [mc::relative $values]}
            sigma {set value [mc::sigma $values]}
            mean {set value [mc::mean $values]}
            default {error "row $name: statistic \"$statistic\" is not one of [join $statistics {, }]"}
        }
        return [dict create kind $statistic value $value held [holds $row $value]]
    }

    set held 0
    foreach value $values {
        incr held [holds $row $value]
    }
    return [dict create kind sample value [worst $row $values] held $held]
}

# The sample farthest past its row's limit, or nearest to it when all hold: the greatest on a max
# row, the least on a min row, and on a two-sided row the one with the least margin to either
proc campaign::worst {row values} {
    set worst ""
    set least ""
    foreach value $values {
        set margins {}
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        if {[dict exists $row min]} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $value
        }
    }
    return $worst
}

proc campaign::describe {values} {
    list mean [mc::mean $values] sigma [mc::sigma $values] \
        minimum [tcl::mathfunc::min {*}$values] maximum [tcl::mathfunc::max {*}$values]
}

# The summary's records of one run: a record per figure and row that reads it, and one with no row
# for a figure that none reads. A row whose figure the samples lack fails.
proc campaign::records {config run samples} {
    set bench [dict get $run bench]
    set corner [dict get $run corner]
    set at [dict get $run at]
    set count [dict size $samples]
    set first [lindex [dict keys $samples] 0]
    set figures [lmap figure [dict keys [dict get $samples $first]] {
        if {$figure in $mc::settings} continue
        set figure
    }]

    set reading [dict create]
    dict for {name row} [rows $config $bench $corner] {
        if {[condition $name $row [dict get $config corners $corner]] ne $at} {
            continue
        }
        set figure [dict get $row bench_figure]
        if {$figure ni $figures} {
            error "row $name reads $bench.$figure, which the samples of $bench at $corner do not print"
        }
        dict lappend reading $figure $name
    }

    set records {}
    foreach figure $figures {
        set values [lmap k [dict keys $samples] {dict get $samples $k $figure}]
        if {[catch {describe $values} described]} {
            error "$bench.$figure at $corner: $described"
        }
        set record [dict merge [dict create bench $bench corner $corner at [at_text $at] figure $figure samples $count] \
            $described [dict create row "" stretch "" kind "" limit "" value "" held "" fraction ""]]
        if {![dict exists $reading $figure]} {
            lappend records $record
            continue
        }
        foreach name [dict get $reading $figure] {
            set row [dict get $config specs $name]
            set judged [judge $name $row $values]
            set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] ? "yes" : "no"}]
            if {[dict get $judged kind] eq "sample"} {
                set held [dict get $judged held]
                set fraction [expr {double($held) / $count}]
            } else {
                set held [expr {[dict get $judged held] ? "yes" : "no"}]
                set fraction ""
            }
            lappend records [dict merge $record [dict create row $name stretch $stretch kind [dict get $judged kind] \
                limit [limit_text $row] value [dict get $judged value] held $held fraction $fraction]]
        }
    }
    return $records
}

# summary.csv

proc campaign::field {key value} {
    if {$value eq "" || $key ni {mean sigma minimum maximum value fraction}} {
        return $value
    }
    if {$key eq "fraction"} {
        return [format %.4f $value]
    }
    format %.6g $value
}

# The csv's text: a line naming the run, then the header and the records
proc campaign::csv {meta records} {
    variable columns
    set lines [list "# generated by tclsh tool/olive.tcl campaign: seed [dict get $meta seed],\
        [dict get $meta samples] samples, commit [dict get $meta commit], [dict get $meta seconds] s"]
    lappend lines [join $columns ,]
    foreach record $records {
        set fields {}
        foreach key $columns {
            set value [field $key [dict get $record $key]]
            if {[string first , $value] >= 0 || [string first \" $value] >= 0} {
                error "field $key \"$value\" holds a comma or a quote"
            }
            lappend fields $value
        }
        lappend lines [join $fields ,]
    }
    return [join $lines \n]\n
}

# Reads a summary.csv back as {meta {seed S samples N commit C seconds T} records {..}}
proc campaign::read_csv {path} {
    variable columns
    if {![file readable $path]} {
        error "no campaign summary $path: run make mc"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![regexp {^# generated by tclsh tool/olive\.tcl campaign: seed (\S+), (\d+) samples, commit (\S+), (\S+) s$} \
            [lindex $lines 0] -> seed samples commit seconds]} {
        error "$path:1: not a campaign's first line: \"[lindex $lines 0]\""
    }
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "$path:2: header \"[lindex $lines 1]\""
    }
    set records {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, not [llength $columns]"
        }
        set record [dict create]
        foreach key $columns value $fields {
            if {$key in {samples mean sigma minimum maximum} && ![string is double -strict $value]} {
                error "$path:$number: $key \"$value\" is not a number"
            }
            dict set record $key $value
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "$path: no records"
    }
    return [dict create meta [dict create seed $seed samples $samples commit $commit seconds $seconds] records $records]
}

# olive campaign

proc campaign::commit {root} {
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        error "cannot read the commit: $commit"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit +changes
    }
    return $commit
}

# The samples' folder prefix that signoff sim gives a corner under --at, such as ss_cold_vdd_1.2
proc campaign::prefix {corner at} {
    set prefix $corner
    foreach {key value} $at {
        append prefix _${key}_$value
    }
    return $prefix
}

# The benches asked for, or every bench of the configuration that runs under mismatch
proc campaign::choose_benches {configuration benches} {
    variable unsampled
    foreach bench $benches {
        if {[dict exists $unsampled $bench]} {
            error "bench $bench runs without mismatch samples: [dict get $unsampled $bench]"
        }
    }
    if {[llength $benches] > 0} {
        return $benches
    }
    foreach bench [dict keys [dict get $configuration benches]] {
        if {[dict exists $unsampled $bench]} {
            puts "campaign: $bench is left out, because [dict get $unsampled $bench]"
        } else {
            lappend benches $bench
        }
    }
    return $benches
}

proc campaign::run_name {run} {
    join [list [dict get $run bench] [dict get $run corner] {*}[lmap {key value} [dict get $run at] {string cat $key $value}]] -
}

# The records of one run's samples in FOLDER/campaign/NAME
proc campaign::collect {configuration run folder count seed} {
    set corner [dict get $run corner]
    set at [dict get $run at]
    set entry [dict merge [dict get $configuration corners $corner] $at]
    # signoff sim numbers the samples of seed S from 10000 S + 1
    set reader [expr {[dict exists $configuration benches [dict get $run bench] command] ? "command_log" : "log"}]
    set samples [mc::samples [file join $folder campaign [run_name $run]] [dict get $run bench] $corner $entry $count \
        [prefix $corner $at] [expr {10000 * $seed + 1}] $reader]
    records $configuration $run $samples
}

proc campaign::write {path meta records} {
    set channel [open $path.part w]
    puts -nonewline $channel [csv $meta $records]
    close $channel
    file rename -force $path.part $path
}

# The summary of runs already in FOLDER/campaign. Any run that cannot be read fails, and no summary
# is left.
proc campaign::summarize {configuration runs folder count seed meta} {
    set summary [file join $folder summary.csv]
    file delete $summary
    set records {}
    foreach run $runs {
        lappend records {*}[collect $configuration $run $folder $count $seed]
    }
    write $summary $meta $records
    return $summary
}

proc campaign::check_counts {count seed jobs} {
    if {![string is integer -strict $count] || $count < 2} {
        error "a campaign needs SAMPLES of two or more, not \"$count\""
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "SEED is a whole number, not \"$seed\""
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a positive count, not \"$jobs\""
    }
}

proc campaign::run {root build benches corners count seed jobs} {
    variable config
    check_counts $count $seed $jobs
    set configuration [limits::config [file join $root $config] $root]
    set benches [choose_benches $configuration $benches]
    if {[llength $corners] == 0} {
        set corners [dict keys [dict get $configuration corners]]
    }
    set runs [plan $configuration $benches $corners]

    set folder [file normalize [file join $build mc]]
    set summary [file join $folder summary.csv]
    file delete $summary
    # signoff sim extracts the layout that the configuration names
    set layout [file join $root build layout olive_ref.gds]
    if {![file exists $layout]} {
        error "no layout $layout: run make layout first"
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not installed"
    }
    set commit [commit $root]

    # each run is read as soon as it ends, so that a bad log stops the campaign early
    set started [clock milliseconds]
    set records {}
    set done 0
    foreach run $runs {
        set at [dict get $run at]
        set out [file join $folder campaign [run_name $run]]
        set command [list signoff sim $config [dict get $run bench] --corner [dict get $run corner] \
            --samples $count --seed $seed -j $jobs --out $out]
        foreach {key value} $at {
            lappend command --at $key=$value
        }
        lassign [mc::simulate $command $out {Extracted netlists} extracted] output seconds
        lappend records {*}[collect $configuration $run $folder $count $seed]
        incr done
        puts [format "campaign: %s at %s%s, %d samples in %.0f s; %d of %d runs done, %.0f s elapsed" \
            [dict get $run bench] [dict get $run corner] [expr {$at eq "" ? "" : " ([at_text $at])"}] $count $seconds \
            $done [llength $runs] [expr {([clock milliseconds] - $started) / 1000.0}]]
        flush stdout
    }

    set meta [dict create seed $seed samples $count commit $commit \
        seconds [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]]]
    write $summary $meta $records
    puts "campaign: $summary"
}

# doc/mismatch_yield.rst

proc campaign::number {value} {
    if {$value eq ""} {
        return ""
    }
    format %.4g $value
}

proc campaign::document {summary} {
    set meta [dict get $summary meta]
    set records [dict get $summary records]
    set benches {}
    set corners {}
    foreach record $records {
        foreach {key list} {bench benches corner corners} {
            if {[dict get $record $key] ni [set $list]} {
                lappend $list [dict get $record $key]
            }
        }
    }
    set samples [dict get $meta samples]
    set seconds [dict get $meta seconds]

    set yields {}
    set statistics {}
    set seen {}
    foreach record $records {
        set condition [expr {[dict get $record at] eq "" ? "corner" : [dict get $record at]}]
        set key [list [dict get $record bench] [dict get $record corner] $condition [dict get $record figure]]
        if {$key ni $seen} {
            lappend seen $key
            lappend statistics [list {*}$key {*}[lmap field {mean sigma minimum maximum} {number [dict get $record $field]}]]
        }
        if {[dict get $record row] eq ""} {
            continue
        }
        set row [dict get $record row]
        if {[dict get $record stretch] eq "yes"} {
            append row " (stretch)"
        }
        if {[dict get $record kind] eq "sample"} {
            set held "[dict get $record held] of $samples"
            set yield [format "%.1f %%" [expr {100 * [dict get $record fraction]}]]
        } else {
            set held "[dict get $record kind] [expr {[dict get $record held] eq "yes" ? "holds" : "misses"}]"
            set yield ""
        }
        lappend yields [list $row [dict get $record corner] $condition "[dict get $record bench].[dict get $record figure]" \
            [dict get $record limit] [number [dict get $record value]] $held $yield]
    }

    set text [list \
        ".. generated by tclsh tool/olive.tcl yield-doc from build/mc/summary.csv; edit tool/campaign.tcl, not this file" \
        "" \
        "Mismatch yield" \
        "==============" \
        "" \
        "A campaign runs each bench of the sign-off on the extracted layout for many seeded mismatch samples at" \
        "the nominal trim code, and counts the samples that hold each row of the specification and of our own" \
        "design budget. A row set at another supply than its corner's (the supply and reference current at" \
        "1.2 V) gets a run of its own under that condition. A row judged on a statistic (the sigma of VREF)" \
        "holds or misses as a whole, so it has no count of samples. The sign-off itself judges most rows on" \
        "the nominal sample alone, so a yield below 100 % here can stand beside a met row." \
        "" \
        "The run" \
        "-------" \
        "" \
        "[format {``make mc BENCHES="%s" CORNERS="%s" SAMPLES=%d SEED=%s``} [join $benches] [join $corners] $samples [dict get $meta seed]]" \
        "at commit [dict get $meta commit]: [format {%d samples of every bench at every corner, seed %s, %s s of wall time (%.0f min)} $samples [dict get $meta seed] $seconds [expr {$seconds / 60.0}]]" \
        "with one ngspice thread per run on all the machine's cores." \
        "" \
        "Yield of every row" \
        "------------------" \
        "" \
        "The worst sample is the one past its limit by the most, or nearest to it when all hold. A condition of" \
        "\"corner\" means the corner's own supply and temperature." \
        "" \
        [report::table {Row Corner Condition Figure Limit Worst Held Yield} $yields] \
        "" \
        "Statistics" \
        "----------" \
        "" \
        "Sample mean, sigma (with N - 1), least and greatest value of every figure that the benches print." \
        "" \
        [report::table {Bench Corner Condition Figure Mean Sigma Least Greatest} $statistics] \
        ""]
    join $text \n
}

proc campaign::yield_doc {summary_path rst_path csv_path} {
    set summary [read_csv $summary_path]
    set text [document $summary]
    set channel [open $rst_path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $rst_path.part $rst_path
    file copy -force $summary_path $csv_path
}
