# Yield of every row in the committed campaign (doc/mismatch_yield.csv, written by make mc and make
# yield-doc). A row's test is yield-ROW-CORNER, with -vdd1.2 where the row sets its own supply.
# Rows that signoff/pending lists as rows of the specification are judged there, and get no test.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {parse report mc limits campaign} {
    source [file join $root tool $module.tcl]
}

set yield_pending {}
set channel [open [file join $root signoff pending]]
foreach line [split [read $channel] \n] {
    if {[regexp {^olive_ref:spec:(\w+)\*?\s} $line -> name]} {
        lappend yield_pending $name
    }
}
close $channel

proc yield_case {record} {
    set samples [dict get $record samples]
    set held [dict get $record held]
    if {![string is integer -strict $held] || $held < 0 || $held > $samples} {
        error "held \"$held\" of $samples samples"
    }
    if {abs([dict get $record fraction] - double($held) / $samples) > 1e-4} {
        error "fraction [dict get $record fraction] disagrees with $held of $samples"
    }
    expr {$held == $samples ? "all hold" : "$held of $samples hold, worst [dict get $record value]"}
}

set yield_summary [campaign::read_csv [file join $root doc mismatch_yield.csv]]
foreach record [dict get $yield_summary records] {
    if {[dict get $record row] eq "" || [dict get $record kind] ne "sample" || [dict get $record row] in $yield_pending} {
        continue
    }
    set name yield-[dict get $record row]-[dict get $record corner]
    if {[dict get $record at] ne ""} {
        append name -[string map {= ""} [dict get $record at]]
    }
    test $name "[dict get $record row] on [dict get $record samples] mismatch samples at [dict get $record corner]" \
        -body [list yield_case $record] -result {all hold}
}
