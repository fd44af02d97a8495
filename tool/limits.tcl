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

# The tables of a TOML file in order, as {KIND LINE ENTRY}: KIND is top for the keys before the first
# table, the name of an array table ([[spec]]) or the name of a table in brackets ([spice])
proc limits::tables {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set tables {}
    set kind top
    set entry {}
    set start 0
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table] || [regexp {^\[(\w+)\]$} $line -> single]} {
            lappend tables [list $kind $start $entry]
            set kind [expr {[info exists table] ? $table : "\[$single\]"}]
            unset -nocomplain table single
            set entry {}
            set start $number
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key text]} {
            fail $path $number "cannot read \"$line\""
        }
        set text [regsub {\s+#[^"\]\}]*$} $text {}]
        dict set entry $key [value $path $number $text]
    }
    return $tables
}

# Adds a named [[corner]], [[spec]] or [[bench]] entry to result under corners, specs or benches
proc limits::add {path result kind start entry} {
    if {![dict exists $entry name]} {
        fail $path $start "a \[\[$kind\]\] has no name"
    }
    set name [dict get $entry name]
    set key [dict get {corner corners spec specs bench benches} $kind]
    if {[dict exists $result $key $name]} {
        fail $path $start "$kind $name is given twice"
    }
    dict set result $key $name $entry
}

# The sign-off configuration with its included files: {corners {NAME ..} specs {NAME ..} benches {NAME ..}}.
# Included paths are taken from root, as signoff takes them from the project's root. Tables other
# than corners, rows and benches are passed over.
proc limits::config {path root} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set result [dict create corners {} specs {} benches {}]
    set includes {}
    foreach table [tables $path] {
        lassign $table kind start entry
        if {$kind eq "top" && [dict exists $entry include]} {
            lappend includes [dict get $entry include]
        } elseif {$kind in {corner spec bench}} {
            set result [add $path $result $kind $start $entry]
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
    set result [dict create top {} corners {} specs {}]
    foreach table [tables $path] {
        lassign $table kind start entry
        if {$kind eq "top"} {
            dict set result top $entry
        } elseif {$kind in {corner spec}} {
            set result [add $path $result $kind $start $entry]
        } else {
            fail $path $start "unknown table [expr {[string index $kind 0] eq "\[" ? $kind : "\[\[$kind\]\]"}]"
        }
    }
    if {[dict size [dict get $result corners]] == 0 || [dict size [dict get $result specs]] == 0} {
        error "$path: no corners or no rows"
    }
    return $result
}
