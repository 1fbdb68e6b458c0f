# [[spec]] and [[corner]] tables of a signoff configuration or limits file, read for the datasheet
# and the project's own checks

namespace eval limits {}

proc limits::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the row NAME of a file, as a dict
proc limits::row {root path name} {
    foreach spec [lindex [tables $root $path] 0] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "$path has no row $name"
}

# [[spec]] and [[corner]] tables of a file and the files it includes, as lists of dicts
proc limits::tables {root path} {
    set specs {}
    set corners {}
    set current ""
    set record {}
    set lines [split [limits::slurp $path] "\n"]
    lappend lines {[[end]]}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
            if {$current eq "spec"} {
                lappend specs $record
            } elseif {$current eq "corner"} {
                lappend corners $record
            }
            set current $table
            set record {}
            continue
        }
        if {![regexp {^([a-z_0-9]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        if {$current eq "" && $key eq "include"} {
            lassign [tables $root [file join $root [string trim $value {"}]]] more_specs more_corners
            set specs [concat $specs $more_specs]
            set corners [concat $corners $more_corners]
            continue
        }
        if {$current ni {spec corner}} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] {"}}]
        } elseif {[regexp {^\{.*\}$} $value]} {
        } elseif {![string is double -strict $value] && $value ni {true false}} {
            error "$path: cannot read the value of '$line'"
        }
        dict set record $key $value
    }
    return [list $specs $corners]
}

