# olive: the sizing tool of olive-bias, run as tclsh tool/olive.tcl COMMAND

set tool [file dirname [file normalize [info script]]]
set root [file dirname $tool]
foreach module {acm deck parse run report extract} {
    source [file join $tool $module.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh tool/olive.tcl extract|timing \[--jobs N\] \[--spec FILE\] \[--build DIR\]"
    exit 2
}

proc cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot read the number of cores from nproc"
    }
    return $count
}

set arguments [lassign $argv command]
set options [dict create --jobs "" --spec [file join $root design olive_ref spec.tcl] --build [file join $root build]]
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
    switch -- $command {
        extract {extract::run $spec [dict get $options --build] $jobs}
        timing {extract::timing $spec [dict get $options --build] $jobs}
        default usage
    }
} message]} {
    puts stderr "olive $command: $message"
    exit 1
}
