# Mismatch campaigns: the configuration reader, the plan, the yield and statistics of each row, the
# summary on stand-in runs (tests/cases/campaign) and one small campaign against signoff sim

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {parse report mc limits campaign} {
    source [file join $root tool $module.tcl]
}

set campaign_cases [file join $root tests cases campaign]
set campaign_scratch [file join $root build tests campaign]
file delete -force $campaign_scratch
file mkdir $campaign_scratch
set campaign_config [limits::config [file join $root signoff olive_ref.toml] $root]
set campaign_meta {seed 1 samples 3 commit 0123456789ab seconds 12}

proc campaign_write {name text} {
    set path [file join $::campaign_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of the good stand-in runs, to be spoilt by a test
proc campaign_copy {name} {
    set folder [file join $::campaign_scratch $name]
    file delete -force $folder
    file copy [file join $::campaign_cases good] $folder
    return $folder
}

proc campaign_edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$path holds no \"$from\""
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc campaign_runs {} {
    campaign::plan $::campaign_config op {tt ss_cold}
}

proc campaign_summarize {folder} {
    campaign::summarize $::campaign_config [campaign_runs] $folder 3 1 $::campaign_meta
}

proc campaign_record {records bench corner at figure row} {
    foreach record $records {
        if {[dict get $record bench] eq $bench && [dict get $record corner] eq $corner && [dict get $record at] eq $at
                && [dict get $record figure] eq $figure && [dict get $record row] eq $row} {
            return $record
        }
    }
    error "no record of $row on $bench.$figure at $corner $at"
}

# configuration
test config-benches {the sign-off configuration gives its benches and, from the included table, the specification's rows} -body {
    list [lrange [dict keys [dict get $campaign_config benches]] 0 3] [dict exists $campaign_config specs supply_current] \
        [dict exists $campaign_config specs design_vref_sigma] [dict get $campaign_config corners ss_cold vdd]
} -result {{op line temp startup} 1 1 1.0}

test config-missing-include {an included file that is not there fails} -body {
    limits::config [campaign_write missing_include.toml "include = \"signoff/nokit.limits.toml\"\n\[\[bench\]\]\nname = \"op\"\n"] $root
} -returnCodes error -match glob -result {no limits file *signoff/nokit.limits.toml}

test config-garbled {a line without a key and value fails with its file and line} -body {
    limits::config [campaign_write garbled.toml "\[\[bench\]\]\nname = \"op\"\ndeck benches/op.sp\n"] $root
} -returnCodes error -match glob -result {*garbled.toml:3: cannot read "deck benches/op.sp"}

test config-missing {a missing configuration fails} -body {
    limits::config [file join $campaign_scratch none.toml] $root
} -returnCodes error -match glob -result {no configuration *none.toml}

# plan
test plan-own-corner {op at tt, whose supply is the rows' 1.2 V, is one run} -body {
    campaign::plan $campaign_config op tt
} -result {{bench op corner tt at {}}}

test plan-other-supply {op at ss_cold runs at its own 1.0 V and again at the rows' 1.2 V} -body {
    lmap run [campaign::plan $campaign_config op ss_cold] {dict get $run at}
} -result {{} {vdd 1.2}}

test plan-no-row {a bench that no row reads at a corner still runs there} -body {
    campaign::plan $campaign_config leakage tt
} -result {{bench leakage corner tt at {}}}

test plan-unknown-bench {a bench that the configuration lacks fails} -body {
    campaign::plan $campaign_config {op noise} tt
} -returnCodes error -match glob -result {bench noise is not one of op, line, *}

test plan-unknown-corner {a corner that the configuration lacks fails} -body {
    campaign::plan $campaign_config op {tt hot}
} -returnCodes error -match glob -result {corner hot is not one of tt, ss_cold, *}

test plan-sweep {a row that sweeps the supply is not run by a campaign} -body {
    campaign::condition swept {at {vdd {1.0 1.2}}} {vdd 1.0}
} -returnCodes error -result {row swept sets vdd to "1.0 1.2", and a campaign runs one value}

# yield of a row
test judge-max-at-limit {a sample exactly at a max holds} -body {
    dict get [campaign::judge r {max 2000} {1999 2000}] held
} -result 2

test judge-max-past {a sample just past a max does not hold} -body {
    dict get [campaign::judge r {max 2000} {1999 2000.001}] held
} -result 1

test judge-min-at-limit {a sample exactly at a min holds} -body {
    dict get [campaign::judge r {min 0.7 max 6} {0.7 0.8}] held
} -result 2

test judge-min-past {a sample just under a min does not hold} -body {
    dict get [campaign::judge r {min 0.7 max 6} {0.6999 0.8}] held
} -result 1

test judge-statistic-holds {sigma/mean of 1 and 3 is sqrt(2)/2, under 0.71} -body {
    set judged [campaign::judge r {statistic sigma/mean max 0.71} {1 3}]
    list [dict get $judged kind] [format %.4f [dict get $judged value]] [dict get $judged held]
} -result {sigma/mean 0.7071 1}

test judge-statistic-misses {the same sigma/mean over 0.70 misses} -body {
    dict get [campaign::judge r {statistic sigma/mean max 0.70} {1 3}] held
} -result 0

test judge-statistic-unknown {a statistic the campaign does not know fails} -body {
    campaign::judge r {statistic 3sigma max 1} {1 3}
} -returnCodes error -result {row r: statistic "3sigma" is not one of sigma/mean, sigma, mean}

test judge-no-limit {a row without min or max fails} -body {
    campaign::judge r {unit nA} {1 3}
} -returnCodes error -result {row r has neither min nor max}

test judge-garbled {a garbled sample value fails} -body {
    campaign::judge r {max 1} {0.5 0.5x}
} -returnCodes error -result {"0.5x" is not a number}

test judge-one {one sample is not a campaign} -body {
    campaign::judge r {max 1} {0.5}
} -returnCodes error -result {row r: a campaign needs two samples or more, not 1}

test worst-max-late {on a max row the greatest sample is the worst, found last} -body {
    campaign::worst {max 10} {5 7 9}
} -result 9

test worst-max-early {and found first} -body {
    campaign::worst {max 10} {9 7 5}
} -result 9

test worst-min-late {on a min row the least sample is the worst, found last} -body {
    campaign::worst {min 0.7} {1.5 1.2 0.9}
} -result 0.9

test worst-min-early {and found first} -body {
    campaign::worst {min 0.7} {0.9 1.2 1.5}
} -result 0.9

test worst-two-sided {on a two-sided row the sample nearest either limit is the worst, in both orders} -body {
    list [campaign::worst {min 0.7 max 6} {0.8 5.5}] [campaign::worst {min 0.7 max 6} {5.5 0.8}]
} -result {0.8 0.8}

test describe-order {least and greatest of unequal values, in both orders} -body {
    set a [campaign::describe {3 1 2}]
    set b [campaign::describe {1 3 2}]
    list [dict get $a minimum] [dict get $a maximum] [dict get $b minimum] [dict get $b maximum]
} -result {1 3 1 3}

test counts-one-sample {a campaign of one sample fails} -body {
    campaign::check_counts 1 1 8
} -returnCodes error -result {a campaign needs SAMPLES of two or more, not "1"}

test counts-seed {a seed that is not a whole number fails} -body {
    campaign::check_counts 200 x 8
} -returnCodes error -result {SEED is a whole number, not "x"}

# summary on the stand-in runs
test summarize-good {three samples of op at tt and ss_cold give the rows at their own supply} -body {
    set folder [campaign_copy good]
    set summary [campaign_summarize $folder]
    set records [dict get [campaign::read_csv $summary] records]
    set reference [campaign_record $records op ss_cold vdd=1.2 iref_na reference_current]
    set sigma [campaign_record $records op tt "" vref_v design_vref_sigma]
    list [llength $records] [dict get $reference held] [dict get $reference fraction] [dict get $reference minimum] \
        [dict get $sigma kind] [dict get $sigma held] [dict get $sigma value]
} -result {15 3 1.0000 0.748805 sigma/mean no 0.0192092}

test summarize-own-supply {the run at ss_cold's own 1.0 V carries no row set at 1.2 V} -body {
    set records [dict get [campaign::read_csv [campaign_summarize [campaign_copy own]]] records]
    campaign_record $records op ss_cold "" iref_na reference_current
} -returnCodes error -result {no record of reference_current on op.iref_na at ss_cold }

test summarize-missing-log {a sample without its run log fails and leaves no summary} -body {
    set folder [campaign_copy missing_log]
    file delete [file join $folder campaign op-tt spec op tt_sample_10002 run.log]
    list [catch {campaign_summarize $folder} message] [string match {*tt_sample_10002/run.log*} $message] \
        [file exists [file join $folder summary.csv]]
} -result {1 1 0}

test summarize-garbled {a garbled figure line fails and leaves no summary} -body {
    set folder [campaign_copy garbled]
    campaign_edit [file join $folder campaign op-ss_cold spec op ss_cold_sample_10003 run.log] "iref_na = " "iref_na = x"
    list [catch {campaign_summarize $folder} message] $message [file exists [file join $folder summary.csv]]
} -match glob -result {1 {*ss_cold_sample_10003/run.log:*: figure iref_na: "x*" is not a number} 0}

test summarize-no-corner {a run without the samples of a corner fails and leaves no summary} -body {
    set folder [campaign_copy no_corner]
    file delete -force [file join $folder campaign op-ss_cold]
    list [catch {campaign_summarize $folder} message] $message [file exists [file join $folder summary.csv]]
} -match glob -result {1 {*op-ss_cold/spec/op: no runs of op} 0}

test summarize-no-title {a log without its corner's deck title fails and leaves no summary} -body {
    set folder [campaign_copy no_title]
    campaign_edit [file join $folder campaign op-tt spec op tt_sample_10001 run.log] "Circuit: * run at tt, 1.2 v, 27 c" ""
    list [catch {campaign_summarize $folder} message] $message [file exists [file join $folder summary.csv]]
} -match glob -result {1 {*tt_sample_10001/run.log: no deck title} 0}

test summarize-stale {a summary left by an earlier campaign is removed when a run fails} -body {
    set folder [campaign_copy stale]
    campaign_summarize $folder
    file delete [file join $folder campaign op-tt spec op tt_sample_10003 run.log]
    catch {campaign_summarize $folder}
    file exists [file join $folder summary.csv]
} -result 0

# summary.csv
test csv-first-line {a summary whose first line is not a campaign's fails} -body {
    campaign::read_csv [campaign_write first.csv "bench,corner\n"]
} -returnCodes error -match glob -result {*first.csv:1: not a campaign's first line: "bench,corner"}

test csv-short-record {a record with a field missing fails} -body {
    set text [campaign::csv $campaign_meta {}]
    append text "op,tt,,vref_v,3\n"
    campaign::read_csv [campaign_write short.csv $text]
} -returnCodes error -match glob -result {*short.csv:3: 5 fields, not 16}

test csv-missing {a missing summary fails} -body {
    campaign::read_csv [file join $campaign_scratch none.csv]
} -returnCodes error -match glob -result {no campaign summary *none.csv: run make mc}

test document-first-line {the yield document says that it is generated, and names the run} -body {
    set text [campaign::document [campaign::read_csv [campaign_summarize [campaign_copy document]]]]
    list [string match {.. generated by tclsh tool/olive.tcl yield-doc*} $text] \
        [regexp {SAMPLES=3 SEED=1``\nat commit 0123456789ab} $text] \
        [regexp -line {^reference_current +ss_cold +vdd=1.2 +op.iref_na +min 0.7 max 6.0 +0.7488 +3 of 3 +100.0 %$} $text]
} -result {1 1 1}

# one small campaign against signoff sim's own print of the same seed and count
test campaign-against-signoff {the campaign's sigma of VREF at tt is the one signoff sim prints} -body {
    set build [file join $campaign_scratch build]
    exec tclsh [file join $root tool olive.tcl] campaign --benches op --corners tt --samples 3 --seed 2 --jobs 2 \
        --build $build
    set records [dict get [campaign::read_csv [file join $build mc summary.csv]] records]
    set ours [dict get [campaign_record $records op tt "" vref_v design_vref_sigma] sigma]
    set output [exec sh -c {cd "$1" && OMP_NUM_THREADS=1 signoff sim signoff/olive_ref.toml op --corner tt --samples 3 --seed 2 -j 2 --out "$2" 2>&1 || true} \
        sh $root [file join $campaign_scratch signoff]]
    if {![regexp -line {^op tt mismatch: .*vref_v=\S+\(sigma (\S+)\)} $output -> theirs]} {
        error "no mismatch line of op at tt in: $output"
    }
    # signoff prints three significant digits
    set step [expr {10 ** (floor(log10(abs($theirs))) - 2)}]
    expr {abs($ours - $theirs) <= 0.5 * $step * (1 + 1e-9) ? "equal" : "$ours against $theirs"}
} -result equal

test benches-default {a default campaign takes every bench but those that refuse samples} -body {
    campaign::choose_benches $campaign_config {}
} -match glob -output {campaign: calibrated is left out, *campaign: leakage is left out, *} \
    -result {op line temp startup trim calibrated_temp psrr}

test benches-unsampled {a bench that refuses samples, asked for by name, fails} -body {
    campaign::choose_benches $campaign_config {op leakage}
} -returnCodes error -match glob -result {bench leakage runs without mismatch samples: *}

# a command bench's sample log
test command-log-good {a command bench's figures, one a line} -body {
    mc::command_log [campaign_write command_good.log "vref_tc_ppm_per_c = 101.477\niref_tc_ppm_per_c = 5778.64\ncode = 13\n"] {}
} -result {vref_tc_ppm_per_c 101.477 iref_tc_ppm_per_c 5778.64 code 13}

test command-log-garbled {a line that is not a figure fails with its line} -body {
    mc::command_log [campaign_write command_garbled.log "vref_tc_ppm_per_c = 101.477\ncalibration failed\n"] {}
} -returnCodes error -match glob -result {*command_garbled.log:2: unrecognised line "calibration failed"}

test command-log-twice {a figure printed twice fails} -body {
    mc::command_log [campaign_write command_twice.log "code = 13\ncode = 14\n"] {}
} -returnCodes error -match glob -result {*command_twice.log:2: figure code comes twice}

test command-log-missing {a sample without its command log fails} -body {
    mc::command_log [file join $campaign_scratch none.log] {}
} -returnCodes error -match glob -result {*none.log: no command log}
