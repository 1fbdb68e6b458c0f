# SPICE netlist reading for the command testbenches: subcircuits, and the input devices of lna_core

namespace eval netlist {}

# the lines of a netlist with each continuation (+) joined to the statement before it, over any
# comment or blank line between them; comments and blank lines stay in place
proc netlist::logical_lines {text} {
    set lines {}
    set statement -1
    foreach line [split $text "\n"] {
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+" && $statement >= 0} {
            lset lines $statement "[lindex $lines $statement] [string trim [string range $trimmed 1 end]]"
            continue
        }
        if {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
            set statement [llength $lines]
        }
        lappend lines $line
    }
    return $lines
}

# {name {ports {...} instances {{name nodes model} ...}}}, names lowercased
proc netlist::load {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [logical_lines [string tolower $text]] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "*"} {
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
# whose first nodes are the ports of TOP named in WANTED, where * stands for any node
proc netlist::find {subckts top model wanted} {
    if {![dict exists $subckts $top]} {
        error "the netlist has no subcircuit $top"
    }
    set map {}
    foreach port [dict get $subckts $top ports] {
        dict set map $port $port
    }
    foreach port $wanted {
        if {$port ne "*" && ![dict exists $map $port]} {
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
            set match 1
            foreach node [lrange $outer 0 [expr {[llength $wanted] - 1}]] port $wanted {
                if {$port ne "*" && $node ne $port} {
                    set match 0
                }
            }
            if {$match} {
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

# A copy of the netlist at PATH, written to OUT, with a 0 V source named vprobe in series with the
# emitters of DEVICES (paths from netlist::find below TOP). Returns the probe's instance path below TOP
# (vprobe, or xin.vprobe in the schematic).
proc netlist::probe_emitters {path out top devices} {
    set subckts [load $path]

    # the subcircuit that holds the devices, and their shared emitter node
    set holder ""
    set names {}
    foreach device $devices {
        set parts [split $device .]
        set cell $top
        foreach part [lrange $parts 0 end-1] {
            set child ""
            foreach instance [dict get $subckts $cell instances] {
                if {[lindex $instance 0] eq $part} {
                    set child [lindex $instance 2]
                }
            }
            if {$child eq "" || ![dict exists $subckts $child]} {
                error "no instance $part in $cell"
            }
            set cell $child
        }
        if {$holder ne "" && $cell ne $holder} {
            error "the devices sit in $holder and $cell, not in one subcircuit"
        }
        set holder $cell
        lappend names [lindex $parts end]
    }
    set prefix [join [lrange [split [lindex $devices 0] .] 0 end-1] .]
    set emitter ""
    foreach instance [dict get $subckts $holder instances] {
        if {[lsearch -exact $names [lindex $instance 0]] >= 0} {
            set node [lindex $instance 1 2]
            if {$emitter ne "" && $node ne $emitter} {
                error "the devices' emitters sit on $emitter and $node"
            }
            set emitter $node
        }
    }
    if {$emitter eq ""} {
        error "none of $devices found in $holder"
    }

    # rewrite, continuation lines joined
    set handle [open $path r]
    set lines [logical_lines [read $handle]]
    close $handle
    set current ""
    set moved 0
    set written {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
        } elseif {$first eq ".ends" && $current eq $holder} {
            lappend written "vprobe e_probe $emitter dc 0 ac 0"
            set current ""
        } elseif {$current eq $holder && [lsearch -exact $names $first] >= 0} {
            if {[string tolower [lindex $words 3]] ne $emitter} {
                error "cannot read the emitter of $first in '$line'"
            }
            set words [lreplace $words 3 3 e_probe]
            set line [join $words " "]
            incr moved
        }
        lappend written $line
    }
    if {$moved != [llength $names]} {
        error "moved $moved of [llength $names] emitters"
    }
    set handle [open $out w]
    puts $handle [join $written "\n"]
    close $handle
    return [expr {$prefix eq "" ? "vprobe" : "$prefix.vprobe"}]
}

# The MODEL instances of a flat cell's INSTANCES whose first three nodes, each piece NET__* taken as
# NET, are NETS in either order of drain and source: {name nodes} with the nodes put in NETS' order
proc netlist::on_nets {instances model nets} {
    set found {}
    foreach instance $instances {
        lassign $instance name nodes child
        if {$child ne $model} {
            continue
        }
        set three [lrange $nodes 0 2]
        set bare [lmap node $three {regsub {__.*$} $node ""}]
        if {$bare eq $nets} {
            lappend found [list $name $three]
        } elseif {$bare eq [lreverse $nets]} {
            lappend found [list $name [lreverse $three]]
        }
    }
    return $found
}
