# SPICE netlist reading for the command testbenches: subcircuits, and the input devices of lna_core

namespace eval netlist {}

# {name {ports {...} instances {{name nodes model} ...}}}, names lowercased
proc netlist::load {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # join continuation lines
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckts {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                dict set subckts $current [dict create ports $ports instances {}]
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    continue
                }
                set plain {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend plain $word
                }
                if {[llength $plain] < 2} {
                    error "instance '[lindex $words 0]' in $current has no subcircuit name"
                }
                dict with subckts $current {
                    lappend instances [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end]]
                }
            }
        }
    }
    return $subckts
}

# instance paths below TOP (xin.xq1, or x266 in a flat extraction) of every MODEL instance
# whose first nodes are the ports of TOP named in WANTED
proc netlist::find {subckts top model wanted} {
    if {![dict exists $subckts $top]} {
        error "the netlist has no subcircuit $top"
    }
    set map {}
    foreach port [dict get $subckts $top ports] {
        dict set map $port $port
    }
    foreach port $wanted {
        if {![dict exists $map $port]} {
            error "$top has no port $port"
        }
    }
    set found [walk $subckts $top $map "" $model $wanted 0]
    if {[llength $found] == 0} {
        error "no $model in $top sits on its ports [join $wanted {, }]"
    }
    return $found
}

proc netlist::walk {subckts cell map prefix model wanted depth} {
    if {$depth > 20} {
        error "subcircuits nest deeper than 20 levels below $cell"
    }
    set found {}
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name nodes child
        set outer {}
        foreach node $nodes {
            lappend outer [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        if {$child eq $model} {
            if {[lrange $outer 0 [expr {[llength $wanted] - 1}]] eq $wanted} {
                lappend found $prefix$name
            }
        } elseif {[dict exists $subckts $child]} {
            set inner {}
            foreach port [dict get $subckts $child ports] node $outer {
                if {$port eq "" || $node eq ""} {
                    error "instance $prefix$name of $child has [llength $nodes] nodes for [llength [dict get $subckts $child ports]] ports"
                }
                dict set inner $port $node
            }
            lappend found {*}[walk $subckts $child $inner "$prefix$name." $model $wanted [expr {$depth + 1}]]
        }
    }
    return $found
}
