# Line sensitivity and start-up of olive_ref at the code that calibration picks for the corner's own
# sample, a signoff command bench that also runs on its own:
#   tclsh benches/calibrated.tcl [NETLIST PROCESS VDD TEMP]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {parse run extract limits calibrate} {
    source [file join $root tool $module.tcl]
}

namespace eval calibrated {
    variable minutes 20
    # figures each bench prints, which this bench passes on
    variable benches {line {vref_ls_pct_per_v iref_ls_pct_per_v} startup {t99_us}}
}

proc calibrated::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc calibrated::text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# header, netlist and the bench without its title line, under the bench's own title; settings are
# lines that follow the header's own (a .temp there overrides the header's)
proc calibrated::deck {title header netlist vdd target bench {settings {}}} {
    set body [lrange [split $bench \n] 1 end]
    join [concat [list "* $title" ".include \"$header\"" ".include \"$netlist\"" ".param vdd=$vdd" \
        ".param vref_target=$target"] $settings $body] \n
}

# one ngspice run in the folder; its output goes to NAME.log
proc calibrated::simulate {folder name deck} {
    variable minutes
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set channel [open [file join $folder $name.sp] w]
    puts $channel $deck
    close $channel
    calibrate::spiceinit $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 timeout [expr {$minutes * 60}] ngspice -b $name.sp > $name.log 2>@1} message status]
    cd $here
    if {$failed} {
        if {[lindex [dict get $status -errorcode] end] eq "124"} {
            error "$name: ngspice timed out after $minutes minutes"
        }
        error "$name: ngspice failed ($message), see [file join $folder $name.log]"
    }
    return [file join $folder $name.log]
}

# the figures a bench printed, each exactly once; any line of ngspice's that says error fails
proc calibrated::figures {log names} {
    set found {}
    set number 0
    foreach line [parse::lines $log "bench output"] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)\M|error:|aborted|timestep too small} $line]} {
            parse::fail $log $number "ngspice: $line"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                parse::fail $log $number "$name printed twice"
            }
            dict set found $name [parse::number $log $number $value]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$log: no $name"
        }
    }
    return $found
}

# a bench's TRIM levels set to the code, where it reads the nominal code's parameters
proc calibrated::at_code {bench code} {
    set map {}
    foreach bit {3 2 1 0} {
        lappend map "{trim_bit$bit}" [expr {($code >> $bit) & 1}]
    }
    set changed [string map $map $bench]
    if {[regexp {trim_bit\d} $changed]} {
        error "a trim parameter is left in the bench after the code was set"
    }
    if {$changed eq $bench} {
        error "the bench has no TRIM levels to set"
    }
    return $changed
}

# the trim bench on the header's sample, run as calibrate.log in the folder; returns its figures
proc calibrated::calibration {netlist header folder vdd target {settings {}}} {
    global root
    set trim [text [file join $root benches trim.sp]]
    set log [simulate $folder calibrate [deck "calibration of the corner's sample" $header $netlist $vdd $target $trim $settings]]
    return [calibrate::read $log]
}

proc calibrated::figures_at {netlist header folder vdd target} {
    global root
    variable benches
    set code [expr {int([dict get [calibration $netlist $header $folder $vdd $target] trim_code])}]
    set result [list trim_code $code]
    dict for {name names} $benches {
        set bench [at_code [text [file join $root benches $name.sp]] $code]
        set log [simulate $folder $name [deck "$name at code $code" $header $netlist $vdd $target $bench]]
        dict for {figure value} [figures $log $names] {
            lappend result $figure $value
        }
    }
    return $result
}

# outside signoff the target is the one that every corner of the specification gives
proc calibrated::standalone_target {path} {
    set targets [lsort -unique -real [lmap {corner entry} [dict get [limits::read $path] corners] {
        if {![dict exists $entry params vref_target]} {
            error "corner $corner has no vref_target"
        }
        dict get $entry params vref_target
    }]]
    if {[llength $targets] != 1} {
        error "the corners give more than one vref_target: $targets"
    }
    return [lindex $targets 0]
}

# A new run folder with the header of a run outside signoff: the corner's models, and with a seed
# one mismatch sample drawn as signoff draws it (the library's _mm section and ngspice's seed)
proc calibrated::standalone_header {folder process vdd temp {seed ""}} {
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    if {$seed eq ""} {
        puts $channel "* $process, $vdd V, $temp C\n.lib [extract::models] $process\n.temp $temp"
    } else {
        puts $channel "* $process, $vdd V, $temp C, sample $seed\n.lib [extract::models] ${process}_mm\n.option seed=$seed\n.temp $temp"
    }
    close $channel
    return $header
}

proc calibrated::main {arguments} {
    global root
    if {[llength $arguments] == 0} {
        if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
            error "this bench runs on the corner's own sample only"
        }
        set netlist [environment SIGNOFF_NETLIST]
        set header [environment SIGNOFF_HEADER]
        set folder [environment SIGNOFF_DIR]
        set vdd [environment SIGNOFF_VDD]
        set target [environment SIGNOFF_VREF_TARGET]
    } elseif {[llength $arguments] == 4} {
        lassign $arguments netlist process vdd temp
        set folder [file join $root build calibrated [file rootname [file tail $netlist]].$process.$vdd.$temp.[pid]]
        set header [standalone_header $folder $process $vdd $temp]
        set target [standalone_target [file join $root signoff olive_ref.limits.toml]]
        set netlist [file normalize $netlist]
    } else {
        error "usage: tclsh benches/calibrated.tcl \[NETLIST PROCESS VDD TEMP\]"
    }
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    foreach {name value} [figures_at $netlist $header $folder $vdd $target] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {calibrated::main $argv} message]} {
        puts stderr "calibrated: $message"
        exit 1
    }
}
