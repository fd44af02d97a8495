# Leakage of the olive_ref start-up, a signoff command bench that also runs on its own:
#   tclsh benches/leakage.tcl [--nets "VREF NG"] [NETLIST PROCESS VDD TEMP]

namespace eval leakage {
    variable model sky130_fd_pr__pfet_01v8_lvt
    variable width 0.42
    variable length 8
    variable targets {VREF NG PG IOUT}
    variable ports {VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0}
    variable minutes 10
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # An op that only ngspice's transient fallback reached may sit anywhere, so it fails the run too.
    variable bad {(?i)^\s*(error|fatal)\M|error:|aborted|timestep too small|no such command|is not a valid|undefined parameter|unable to open|too (few|many) parameters|transient op|could not find|not available|singular matrix}

    # The leakages compared here are tens of pA, and ngspice puts gmin across every junction, which at
    # its default of 1e-12 S adds about 1 pA per reverse-biased drain and moves IREF by 1 % at ff, 85 C.
    # The shift is a difference of two IREFs, so their tolerances are tightened too. The op held off
    # keeps the default tolerances, because with fA in its stacks at -40 C it converges only with those.
    variable options ".option gmin=1e-15 abstol=1e-15 reltol=1e-5"
    variable held_options ".option gmin=1e-15"
}

proc leakage::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> mantissa suffix]} {
        error "\"$text\" is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scales [string tolower $suffix]]}
}

proc leakage::same {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# a whole number of lengths, one or more: the compensator on IOUT is r times as long as the others
proc leakage::multiple {value unit} {
    set count [expr {round($value / $unit)}]
    expr {$count >= 1 && [same $value [expr {$count * $unit}]]}
}

# Reads the subcircuit olive_ref of a SPICE text. Returns a dict: lines (the physical lines), ports,
# ends (index of the .ends line) and elements, each {name kind first last nodes model params}, where
# first and last are the physical lines of the element with its continuations.
proc leakage::block {text} {
    variable ports
    set lines [split $text \n]

    # logical lines
    set logical {}
    set index 0
    foreach line $lines {
        if {[string match +* $line] && [llength $logical] > 0} {
            lassign [lindex $logical end] first last joined
            lset logical end [list $first $index "$joined [string range $line 1 end]"]
        } else {
            lappend logical [list $index $index $line]
        }
        incr index
    }

    set start ""
    set ends ""
    set elements {}
    foreach entry $logical {
        lassign $entry first last line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        set where "line [expr {$first + 1}]"
        if {$start eq ""} {
            if {$head eq ".subckt" && [string equal -nocase [lindex $words 1] olive_ref]} {
                set start $first
                set found [lrange $words 2 end]
                if {[string toupper $found] ne $ports} {
                    error "$where: olive_ref has the ports \"$found\", not \"$ports\""
                }
            }
            continue
        }
        if {$head eq ""} {
            continue
        }
        if {[string match {[*]*} $head]} {
            continue
        }
        if {$head eq ".ends"} {
            set ends $first
            break
        }
        if {[string match .* $head]} {
            error "$where: \"$line\" is not read inside olive_ref"
        }
        lappend elements [element $words $first $last $where]
    }
    if {$start eq ""} {
        error "no subcircuit olive_ref"
    }
    if {$ends eq ""} {
        error "olive_ref has no .ends"
    }
    foreach entry $logical {
        lassign $entry first last line
        if {$first > $ends && [regexp -nocase {^\s*\.subckt\s+olive_ref\s} $line]} {
            error "line [expr {$first + 1}]: a second subcircuit olive_ref"
        }
    }
    dict create lines $lines ports $found ends $ends elements $elements
}

# one element line of the block, split into its nodes, model and parameters
proc leakage::element {words first last where} {
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    set params {}
    switch -- $kind {
        x {
            set split [lsearch -glob $words *=*]
            if {$split < 0} {
                set split [llength $words]
            }
            set nodes [lrange $words 1 $split-2]
            set model [lindex $words $split-1]
            if {[llength $nodes] < 1 || ![string match -nocase sky130_fd_pr__* $model]} {
                error "$where: \"[join $words]\" is no device of the kit"
            }
            foreach word [lrange $words $split end] {
                if {![regexp {^([A-Za-z]\w*)=(\S+)$} $word -> key value]} {
                    error "$where: \"$word\" in \"[join $words]\" is no parameter"
                }
                dict set params [string tolower $key] $value
            }
            if {[regexp -nocase {_[np]fet_} $model] && [llength $nodes] != 4} {
                error "$where: \"[join $words]\" has [llength $nodes] terminals, not 4"
            }
        }
        c - r - l - v - i - b - d {
            if {[llength $words] < 4} {
                error "$where: \"[join $words]\" is cut short"
            }
            set nodes [lrange $words 1 2]
            set model ""
        }
        e - g {
            if {[llength $words] < 6} {
                error "$where: \"[join $words]\" is cut short"
            }
            set nodes [lrange $words 1 4]
            set model ""
        }
        default {
            error "$where: \"[join $words]\" is not read inside olive_ref"
        }
    }
    dict create name $name kind $kind first $first last $last nodes $nodes model $model params $params
}

# the nets of the block's elements other than its supply ports and ground, as the netlist writes them
proc leakage::inner {block} {
    set nets {}
    set ports [string toupper [dict get $block ports]]
    foreach element [dict get $block elements] {
        foreach node [dict get $element nodes] {
            if {[string toupper $node] ni [list {*}$ports 0] && [string toupper $node] ni [string toupper $nets]} {
                lappend nets $node
            }
        }
    }
    return $nets
}

proc leakage::net {block wanted} {
    foreach node [list {*}[dict get $block ports] {*}[inner $block]] {
        if {[string equal -nocase $node $wanted]} {
            return $node
        }
    }
    error "olive_ref has no net $wanted"
}

# The start-up pfets: model, W exactly and L a whole multiple, source and bulk on VDD, the drain on one
# target net each.
# Returns {name net first last} in the order of targets.
proc leakage::devices {block targets} {
    variable model
    variable width
    variable length
    set found {}
    foreach element [dict get $block elements] {
        if {![string equal -nocase [dict get $element model] $model]} {
            continue
        }
        set where "line [expr {[dict get $element first] + 1}] ([dict get $element name])"
        set params [dict get $element params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$where: no $key"
            }
            if {[catch {number [dict get $params $key]} value]} {
                error "$where: $key: $value"
            }
            set size($key) $value
        }
        if {![same $size(w) $width] || ![multiple $size(l) $length]} {
            continue
        }
        foreach key {m mult nf} {
            if {![dict exists $params $key]} {
                continue
            }
            if {[catch {number [dict get $params $key]} count] || $count != 1} {
                error "$where: $key=[dict get $params $key], not a single device"
            }
        }
        lassign [dict get $element nodes] drain gate source bulk
        if {![string equal -nocase $bulk VDD]} {
            error "$where: bulk on $bulk, not VDD"
        }
        if {[string equal -nocase $source VDD] && ![string equal -nocase $drain VDD]} {
            set other $drain
        } elseif {[string equal -nocase $drain VDD] && ![string equal -nocase $source VDD]} {
            set other $source
        } else {
            error "$where: diffusions on $drain and $source, not one on VDD"
        }
        set net [lsearch -inline -nocase $targets $other]
        if {$net eq ""} {
            error "$where: on net $other, which is none of $targets"
        }
        if {[dict exists $found $net]} {
            error "$where: a second device on $net, after [lindex [dict get $found $net] 0]"
        }
        dict set found $net [list [dict get $element name] $other [dict get $element first] [dict get $element last]]
    }
    set missing {}
    foreach net $targets {
        if {![dict exists $found $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing] > 0} {
        error "[dict size $found] pfet_01v8_lvt W=$width L=$length (or a multiple) of the [llength $targets] on $targets; none on [join $missing {, }]"
    }
    lmap net $targets {dict get $found $net}
}

# the SPICE text with the physical lines of the given devices removed
proc leakage::without {block devices} {
    set drop {}
    foreach device $devices {
        lassign $device name net first last
        for {set index $first} {$index <= $last} {incr index} {
            lappend drop $index
        }
    }
    set kept {}
    set index 0
    foreach line [dict get $block lines] {
        if {$index ni $drop} {
            lappend kept $line
        }
        incr index
    }
    join $kept \n
}

# The core held at its off rails by 0 V sources inside olive_ref: VREF and NG low, PG and PC high.
# Without the injectors there is no zero-current op to find, because the core starts from its own
# leakage (within 100 ms at tt, 27 C) and an op from a nodeset at the off rails lands on the running
# state. The sources' currents stay inside the block, so the supply still reads all that it draws.
proc leakage::held_off {block} {
    set vdd [net $block VDD]
    set vss [net $block VSS]
    set holds [list \
        "vleakage_hold_vref [net $block VREF] $vss 0" \
        "vleakage_hold_ng [net $block NG] $vss 0" \
        "vleakage_hold_pg [net $block PG] $vdd 0" \
        "vleakage_hold_pc [net $block PC] $vdd 0"]
    set lines [dict get $block lines]
    join [linsert $lines [dict get $block ends] {*}$holds] \n
}

# The operating point with the standard loads at the nominal trim code, which the header sets; prints
# IREF, the supply current and the probed nodes.
# probes: {vector node}, a node of olive_ref as xdut.NET
proc leakage::deck {title header netlist options vdd probes nodeset} {
    set text "* $title\n.include \"$header\"\n.include \"$netlist\"\n$options\n"
    append text "vsup vdd 0 $vdd\nxdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref\ncload vref 0 1p\n"
    append text "vmeas iout load 0\nxload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20\n"
    foreach bit {3 2 1 0} {
        append text "etrim$bit trim$bit 0 vdd 0 {trim_bit$bit}\n"
    }
    dict for {node value} $nodeset {
        append text ".nodeset v($node)=$value\n"
    }
    append text ".control\nset numdgt=10\nop\n"
    append text "let leakage_iref = i(vmeas)\nprint leakage_iref\n"
    append text "let leakage_supply = -i(vsup)\nprint leakage_supply\n"
    foreach {vector node} $probes {
        append text "let $vector = v(\"$node\")\nprint $vector\n"
    }
    append text ".endc\n.end\n"
}

# probe vectors for the nets of a block: the ports that the deck names, then the inner nets
proc leakage::probes {block} {
    set probes {}
    set index 0
    foreach node [list vref iout load {*}[lmap net [inner $block] {string cat xdut. [string tolower $net]}]] {
        lappend probes leakage_node_[incr index] $node
    }
    return $probes
}

# the first line of an ngspice output that makes its run worthless, or nothing
proc leakage::complaint {path} {
    variable bad
    if {![file readable $path]} {
        return "$path: no ngspice output"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        if {[regexp $bad $line]} {
            return "$path:$number: ngspice: [string trim $line]"
        }
    }
    return ""
}

# Reads the ngspice output of one run: every expected vector printed once as a finite number, no
# error, and one analysis at the corner's temperature. Returns {vector value}.
proc leakage::read_log {path vectors temp} {
    variable bad
    if {![file readable $path]} {
        error "$path: no ngspice output"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set values {}
    set temps {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp $bad $line]} {
            error "$path:$number: ngspice: [string trim $line]"
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> used]} {
            lappend temps $used
        }
        if {![regexp {^(leakage_\w+) = (.*)$} $line -> vector value]} {
            continue
        }
        if {$vector ni $vectors} {
            error "$path:$number: unexpected vector $vector"
        }
        if {[dict exists $values $vector]} {
            error "$path:$number: $vector printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path:$number: $vector = \"$value\" is not a finite number"
        }
        dict set values $vector $value
    }
    foreach vector $vectors {
        if {![dict exists $values $vector]} {
            error "$path: no $vector"
        }
    }
    if {[llength $temps] != 1} {
        error "$path: [llength $temps] analyses, not one"
    }
    if {abs([lindex $temps 0] - $temp) > 0.01} {
        error "$path: analysis at [lindex $temps 0] C, not $temp C"
    }
    return $values
}

# Writes NAME.sp in the folder, runs it and returns the vectors that it printed
proc leakage::simulate {folder name deck vectors temp} {
    variable minutes
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder $name.log]
    set command [list env OMP_NUM_THREADS=1 timeout [expr {$minutes * 60}] ngspice -b $name.sp]
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command > $name.log 2> $name.err} message status]
    cd $here
    set complaint [complaint [file join $folder $name.err]]
    if {$complaint eq ""} {
        set complaint [complaint $log]
    }
    if {$failed && [lindex [dict get $status -errorcode] end] eq "124"} {
        error "$name: ngspice timed out after $minutes minutes, see $log"
    }
    if {$complaint ne ""} {
        error $complaint
    }
    if {$failed} {
        error "$name: ngspice failed ($message), see $log"
    }
    read_log $log $vectors $temp
}

proc leakage::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The figures at one corner: {name value} in the order they are printed
proc leakage::figures {netlist header folder vdd temp targets} {
    variable options
    variable held_options
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    if {![file readable $header]} {
        error "no header $header"
    }
    if {[catch {number $vdd}] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set block [block $text]
    set devices [devices $block $targets]

    # as built
    set probes [probes $block]
    set deck [deck "olive_ref as built" $header $netlist $options $vdd $probes {}]
    set built [simulate $folder built $deck [list leakage_iref leakage_supply {*}[dict keys $probes]] $temp]
    set iref [dict get $built leakage_iref]
    set supply [dict get $built leakage_supply]
    if {$iref <= 0} {
        error "IREF as built is [format %.4g [expr {$iref * 1e9}]] nA, not a running core"
    }

    # without the four devices, from the running state
    set text [without $block $devices]
    set copy [write [file join $folder without.spice] $text]
    set reduced [block $text]
    set nodeset {}
    foreach {vector node} [probes $reduced] {
        set index [lsearch -exact $probes $node]
        if {$index >= 0} {
            dict set nodeset $node [dict get $built [lindex $probes $index-1]]
        }
    }
    set deck [deck "olive_ref without the start-up pfets" $header $copy $options $vdd {} $nodeset]
    set running [dict get [simulate $folder without $deck {leakage_iref leakage_supply} $temp] leakage_iref]
    if {abs($running - $iref) > 0.2 * $iref} {
        error "without the start-up pfets IREF is [format %.4g [expr {$running * 1e9}]] nA against [format %.4g [expr {$iref * 1e9}]] nA as built, so the op left the running state"
    }

    # core held off, without the four devices
    set held [write [file join $folder held_off.spice] [held_off $reduced]]
    set deck [deck "olive_ref held off" $header $held $held_options $vdd {} {}]
    set off [simulate $folder held_off $deck {leakage_iref leakage_supply} $temp]
    if {abs([dict get $off leakage_iref]) >= 0.01 * $running} {
        error "held off, IREF is [format %.4g [expr {[dict get $off leakage_iref] * 1e9}]] nA, not below 1 % of [format %.4g [expr {$running * 1e9}]] nA"
    }
    set leak [dict get $off leakage_supply]

    list iref_na [expr {$iref * 1e9}] \
        iref_shift_pct [expr {100 * ($iref - $running) / $running}] \
        supply_na [expr {$supply * 1e9}] \
        supply_leak_na [expr {$leak * 1e9}] \
        supply_leak_pct [expr {100 * $leak / $supply}]
}

proc leakage::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Outside signoff the run gets its own folder, a header for the kit's corner with the nominal trim
# code, and the .spiceinit that signoff would give it.
proc leakage::standalone {netlist process vdd temp} {
    variable root
    set pdk [environment PDK_ROOT]
    set netlist [file normalize $netlist]
    set trim [file join $root build schematic trim_code.spice]
    if {![file readable $trim] || [file size $trim] == 0} {
        error "no trim code $trim"
    }
    set folder [file join $root build leakage runs [file rootname [file tail $netlist]].$process.$vdd.$temp.[pid]]
    file delete -force $folder
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    set ::env(SPICE_USERINIT_DIR) $folder
    set header [write [file join $folder header.spice] \
        "* $process, $vdd V, $temp C\n.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process\n.include \"$trim\"\n.option seed=1\n.temp $temp\n.param vdd=$vdd\n"]
    list $netlist $header $folder
}

proc leakage::main {arguments} {
    variable targets
    set nets $targets
    if {[lindex $arguments 0] eq "--nets"} {
        set nets [string toupper [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} {
        if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
            error "a mismatch sample draws other values once four devices are gone, so this bench runs without samples"
        }
        set netlist [environment SIGNOFF_NETLIST]
        set header [environment SIGNOFF_HEADER]
        set folder [environment SIGNOFF_DIR]
        set vdd [environment SIGNOFF_VDD]
        set temp [environment SIGNOFF_TEMP]
    } elseif {[llength $arguments] == 4} {
        lassign $arguments netlist process vdd temp
        lassign [standalone $netlist $process $vdd $temp] netlist header folder
    } else {
        error "usage: tclsh benches/leakage.tcl \[--nets NETS\] \[NETLIST PROCESS VDD TEMP\]"
    }
    foreach {name value} [figures $netlist $header $folder $vdd $temp $nets] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {leakage::main $argv} message]} {
        puts stderr "leakage: $message"
        exit 1
    }
}
