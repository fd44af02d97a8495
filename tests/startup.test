# Start-up of the extracted block after supply events beyond the startup bench's two ramps.
# The cases that fail stand in signoff/pending as miss: rows (design review R13 to R15).

set root [file dirname [file dirname [file normalize [info script]]]]
set extracted build/extracted/olive_ref.spice

proc t99 {deck corner args} {
    global root extracted
    set output [exec sh -c "cd $root && benches/run.sh $extracted $deck $corner $args 2>&1"]
    if {![regexp -line {: t99_us = (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "no t99 in \"$output\""
    }
    return $value
}

test startup-power-cycle-tt {off for 10 us and back in 10 us at tt: started within 2000 us} -body {
    expr {[t99 review/supply_drop.sp {tt 1.2 27} low=0 off=10u ramp=10u] <= 2000}
} -result 1

test startup-power-cycle-ss-cold {off for 10 us and back in 10 us at ss_cold: started within 2000 us} -body {
    expr {[t99 review/supply_drop.sp {ss 1.0 -40} low=0 off=10u ramp=10u] <= 2000}
} -result 1

test startup-power-cycle-fs-cold {off for 100 us and back in 1 ms at fs_cold: started within 2000 us} -body {
    expr {[t99 review/supply_drop.sp {fs 1.0 -40} low=0 off=100u ramp=1m] <= 2000}
} -result 1

test startup-ramp-2ms-ff-hot {a 2 ms ramp to 1.0 V at ff, 85 C: started within 2000 us} -body {
    expr {[t99 review/ramp.sp {ff 1.0 85} ramp=2m] <= 2000}
} -result 1

test startup-dip-ss-cold {a 1 ms dip to 0.5 V at ss_cold: settled within 2000 us of the return} -body {
    expr {[t99 review/supply_drop.sp {ss 1.0 -40} low=0.5 off=1m ramp=1u] <= 2000}
} -result 1
