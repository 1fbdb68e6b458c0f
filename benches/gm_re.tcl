#!/usr/bin/env tclsh
# gm_re testbench as a command: the input devices are found in the netlist, because an extracted
# core gives its parallel npn13G2 instances new names

set here [file dirname [file normalize [info script]]]
source [file join $here command.tcl]
source [file join $here netlist.tcl]

# {subckt instance} -> Nx of every npn13g2 line in the netlist
proc emitter_counts {path} {
    set handle [open $path r]
    set text [string tolower [read $handle]]
    close $handle
    set counts {}
    set current ""
    foreach line [netlist::logical_lines $text] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string trim $line] =]]
        switch -glob -- [lindex $words 0] {
            .subckt {set current [lindex $words 1]}
            .ends {set current ""}
            x* {
                if {[lsearch -exact $words npn13g2] > 0 && [regexp {(?:^| )nx=(\d+)} [join $words] -> nx]} {
                    dict set counts [list $current [lindex $words 0]] $nx
                }
            }
        }
    }
    return $counts
}

# {path collector emitters} of every npn13g2 below CELL. Inner nets are named as in a flat
# extraction (INSTANCE_NET), so that the schematic's na in xptat reads as the extraction's xptat_na__*.
proc hbts {subckts counts cell map prefix netprefix} {
    set found {}
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name nodes child
        set outer {}
        foreach node $nodes {
            lappend outer [expr {[dict exists $map $node] ? [dict get $map $node] : "$netprefix$node"}]
        }
        if {$child eq "npn13g2"} {
            set collector [regsub {__.*$} [lindex $outer 0] ""]
            set nx [expr {[dict exists $counts [list $cell $name]] ? [dict get $counts [list $cell $name]] : 1}]
            lappend found [list $prefix$name $collector $nx]
        } elseif {[dict exists $subckts $child]} {
            set inner {}
            foreach port [dict get $subckts $child ports] node $outer {
                dict set inner $port $node
            }
            lappend found {*}[hbts $subckts $counts $child $inner "$prefix$name." "$netprefix${name}_"]
        }
    }
    return $found
}

if {[catch {
    set netlist [command::setting NETLIST]
    set subckts [netlist::load $netlist]
    set devices [netlist::find $subckts lna_core npn13g2 {c * e}]

    # Qa and Qb by their collector nets, na and nq in ptat_core
    set ports {}
    foreach port [dict get $subckts lna_core ports] {
        dict set ports $port $port
    }
    set groups {qa {} qb {}}
    set emitters {input 0 qa 0 qb 0}
    foreach entry [hbts $subckts [emitter_counts $netlist] lna_core $ports "" ""] {
        lassign $entry path collector nx
        if {[lsearch -exact $devices $path] >= 0} {
            dict incr emitters input $nx
        } elseif {$collector in {xptat_na xptat_nq}} {
            set group [dict get {xptat_na qa xptat_nq qb} $collector]
            dict lappend groups $group $path
            dict incr emitters $group $nx
        }
    }
    foreach group {qa qb} {
        if {[llength [dict get $groups $group]] == 0} {
            error "no npn13g2 of $group found in lna_core"
        }
    }

    set deck [file join [command::setting DIR] gm_re.sp]
    command::write_deck $deck [file join $here gm_re.sp] [command::setting HEADER] $netlist \
        [list {^foreach device } "foreach device $devices" \
            {^foreach qa } "foreach qa [dict get $groups qa]" \
            {^foreach qb } "foreach qb [dict get $groups qb]" \
            {^let qa_nx } "let qa_nx = [dict get $emitters qa]" \
            {^let qb_nx } "let qb_nx = [dict get $emitters qb]" \
            {^let input_nx } "let input_nx = [dict get $emitters input]"]
    # the deck as written, with its 20 us transient from the supplies on, where the wake's seed fails
    set woken 1
    if {[catch {command::run_woken $deck ven} reason]} {
        set woken 0
        set handle [open [file join [command::setting DIR] gm_re.woken.failed] w]
        puts $handle $reason
        close $handle
        set text [command::run $deck]
    } else {
        set text $reason
    }
} message]} {
    puts stderr "gm_re: $message"
    exit 1
}
puts [join [list {*}[command::figures $text] "op_from_wake = $woken"] "\n"]
