# Primary fit of the extracted sweeps over several inversion-level windows, beside the gm/ID fit:
#   tclsh review/acm_window.tcl [CORNER]      (after make acm)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {acm deck parse extract} {
    source [file join $root tool $module.tcl]
}
source [file join $root design olive_ref spec.tcl]
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set devices [dict keys [dict get $spec extraction devices]]
set manifest [lindex [deck::extraction $spec models.lib $corner [dict get $spec temps] $devices] 1]
set data [parse::output [file join $root build acm runs $corner run.log] $corner $manifest]

puts [format "%-7s %5s  %-12s %6s %9s %8s %7s" device temp window n isq_na vt0_v rms]
foreach device $devices {
    set size [dict get $spec extraction devices $device]
    set s [expr {double([dict get $size w]) / [dict get $size l]}]
    set vs [dict get $size vs]
    set vds [dict get $size vds]
    foreach temp [dict get $spec temps] {
        lassign [dict get $data $temp "$device idvg $vds"] vg id
        set ut [extract::thermal_voltage $temp]
        set gmid [acm::fit_gmid $vg $id $s $vs $ut]
        puts [format "%-7s %5d  %-12s %6.3f %9.1f %8.4f" $device $temp gm/ID \
            [dict get $gmid n] [expr {[dict get $gmid isq] * 1e9}] [dict get $gmid vt0]]
        foreach window {{0.001 0.1} {0.01 1} {0.01 20} {0.1 10} {1 10}} {
            if {[catch {acm::fit_primary $vg $id $s $vs [expr {$vs + $vds}] $ut $window [dict filter $gmid key n isq vt0]} fit]} {
                puts [format "%-7s %5d  %-12s %s" $device $temp $window $fit]
                continue
            }
            puts [format "%-7s %5d  %-12s %6.3f %9.1f %8.4f %7.4f" $device $temp $window \
                [dict get $fit n] [expr {[dict get $fit isq] * 1e9}] [dict get $fit vt0] [dict get $fit rms]]
        }
    }
}
