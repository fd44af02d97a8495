# Reader of the specification table: the corners and rows of a NAME.limits.toml

namespace eval limits {}

proc limits::fail {path number message} {
    error "$path:$number: $message"
}

proc limits::value {path number text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] ne ""} {
                lappend items [value $path $number $item]
            }
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach item [split $inner ,] {
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(.+?)\s*$} $item -> key inner_value]} {
                fail $path $number "cannot read \"$item\" of an inline table"
            }
            dict set table $key [value $path $number $inner_value]
        }
        return $table
    }
    fail $path $number "cannot read the value \"$text\""
}

# The sign-off configuration with its included files: {corners {NAME ..} specs {NAME ..} benches {NAME ..}}.
# Included paths are taken from root, as signoff takes them from the project's root. Tables other
# than corners, rows and benches, and [name] sections, are passed over.
proc limits::config {path root} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set result [dict create corners {} specs {} benches {}]
    set includes {}
    set section top
    set entry {}
    set start 0
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table] || [regexp {^\[(\w+)\]$} $line -> table]} {
            if {$section in {corner spec bench}} {
                if {![dict exists $entry name]} {
                    fail $path $start "a \[\[$section\]\] has no name"
                }
                set name [dict get $entry name]
                set kind [dict get {corner corners spec specs bench benches} $section]
                if {[dict exists $result $kind $name]} {
                    fail $path $start "$section $name is given twice"
                }
                dict set result $kind $name $entry
            }
            set section $table
            set entry {}
            set start $number
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key text]} {
            fail $path $number "cannot read \"$line\""
        }
        set text [regsub {\s+#[^"\]\}]*$} $text {}]
        set parsed [value $path $number $text]
        if {$section eq "top" && $key eq "include"} {
            lappend includes $parsed
        } elseif {$section in {corner spec bench}} {
            dict set entry $key $parsed
        }
    }

    foreach include $includes {
        set included [read [file join $root $include]]
        foreach kind {corners specs} {
            dict for {name entry} [dict get $included $kind] {
                if {[dict exists $result $kind $name]} {
                    error "$path: [string trimright $kind s] $name is given in $include too"
                }
                dict set result $kind $name $entry
            }
        }
    }
    if {[dict size [dict get $result corners]] == 0 || [dict size [dict get $result benches]] == 0} {
        error "$path: no corners or no benches"
    }
    return $result
}

# Returns {top {KEY VALUE} corners {NAME {KEY VALUE}} specs {NAME {KEY VALUE}}}
proc limits::read {path} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set result [dict create top {} corners {} specs {}]
    set section top
    set entry {}
    set start 0
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$section in {corner spec}} {
                if {![dict exists $entry name]} {
                    fail $path $start "a \[\[$section\]\] has no name"
                }
                set name [dict get $entry name]
                if {[dict exists $result ${section}s $name]} {
                    fail $path $start "$section $name is given twice"
                }
                dict set result ${section}s $name $entry
            }
            if {$table ni {corner spec end}} {
                fail $path $number "unknown table \[\[$table\]\]"
            }
            set section $table
            set entry {}
            set start $number
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key text]} {
            fail $path $number "cannot read \"$line\""
        }
        set text [regsub {\s+#[^"\]\}]*$} $text {}]
        set parsed [value $path $number $text]
        if {$section eq "top"} {
            dict set result top $key $parsed
        } else {
            dict set entry $key $parsed
        }
    }
    if {[dict size [dict get $result corners]] == 0 || [dict size [dict get $result specs]] == 0} {
        error "$path: no corners or no rows"
    }
    return $result
}
