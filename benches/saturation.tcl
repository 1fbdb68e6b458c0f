#!/usr/bin/env tclsh
# saturation testbench as a command: the devices that saturation.sp names by their schematic paths
# are looked up in the netlist under test. An extracted block has renamed, flattened devices, so
# there each one is found by its drain, gate and source nets, read from the block's schematic.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here command.tcl]
source [file join $here netlist.tcl]

# the instance that a child of a block instantiates, or "" where the block is flat
proc child_of {subckts cell name} {
    foreach instance [dict get $subckts $cell instances] {
        if {[lindex $instance 0] eq $name} {
            return $instance
        }
    }
    return ""
}

# the netlist's instances for one schematic path below xlna, as ngspice names the MOS inside them
proc resolve {subckts schematic path} {
    set parts [split $path .]
    set block [child_of $subckts lna [lindex $parts 0]]
    if {$block eq ""} {
        error "lna has no instance [lindex $parts 0]"
    }
    set cell [lindex $block 2]
    set prefix "[lindex $parts 0]."
    set rest [lrange $parts 1 end]
    # the netlist keeps the schematic's hierarchy
    set here $cell
    set found 1
    foreach part [lrange $rest 0 end-1] {
        set instance [child_of $subckts $here $part]
        if {$instance eq ""} {
            set found 0
            break
        }
        set here [lindex $instance 2]
    }
    if {$found} {
        set device [child_of $subckts $here [lindex $rest end]]
        if {$device ne ""} {
            return [list [device_name $prefix[join $rest .] [lindex $device 2]]]
        }
    }
    # a flat extraction of the block, one level below it: inner nets are SUBCIRCUIT_NET, each cut
    # into pieces NET__*, and a port of the subcircuit takes the block's net
    if {[llength $rest] != 2} {
        error "$path: a flat extraction is searched one level down only"
    }
    lassign $rest part name
    set instance [child_of $schematic $cell $part]
    if {$instance eq ""} {
        error "the schematic of $cell has no instance $part"
    }
    set child [lindex $instance 2]
    set map {}
    foreach port [dict get $schematic $child ports] node [lindex $instance 1] {
        dict set map $port $node
    }
    set device [child_of $schematic $child $name]
    if {$device eq ""} {
        error "the schematic of $child has no device $name"
    }
    set model [lindex $device 2]
    set nets {}
    foreach node [lrange [lindex $device 1] 0 2] {
        lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "${part}_$node"}]
    }
    set matches [lmap device [netlist::on_nets [dict get $subckts $cell instances] $model $nets] {
        device_name $prefix[lindex $device 0] $model
    }]
    if {[llength $matches] == 0} {
        error "no $model in the flat $cell on nets [join $nets {, }] for $path"
    }
    return $matches
}

proc device_name {path model} {
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos {
            return "n.xlna.$path.n$model"
        }
    }
    error "$path is a $model, not a MOS device"
}

if {[catch {
    set netlist [command::setting NETLIST]
    set subckts [netlist::load $netlist]
    set schematic [netlist::load [file join $root circuits/lna.spice]]
    foreach file {lna_core cb_input ptat_core base_buffer startup tank} {
        set schematic [dict merge $schematic [netlist::load [file join $root circuits/$file.spice]]]
    }
    set subckts [dict merge $schematic $subckts]
    set template [file join $here saturation.sp]
    set handle [open $template r]
    regexp -line {^foreach device (.*)$} [read $handle] -> wanted
    close $handle
    set devices {}
    set paths {}
    foreach path $wanted {
        foreach device [resolve $subckts $schematic $path] {
            if {[lsearch -exact $devices $device] < 0} {
                lappend devices $device
            }
            dict lappend paths $device $path
        }
    }
    set deck [file join [command::setting DIR] saturation.sp]
    command::write_deck $deck $template [command::setting HEADER] $netlist \
        [list {^foreach device } "foreach device $devices"]
    set text [command::run $deck]
} message]} {
    puts stderr "saturation: $message"
    exit 1
}
# each device's margin, least first, under its schematic name
set margins {}
foreach {line device value} [regexp -all -inline -line {^margin_mv (\S+) (\S+)$} $text] {
    lappend margins [list $device $value]
}
foreach entry [lsort -real -index 1 $margins] {
    lassign $entry device value
    set name [lindex [split $device .] end-1]
    puts [format "margin %7.1f mV  %s (%s)" [expr {$value * 1e3}] [join [lsort -unique [dict get $paths $device]] ", "] $name]
}
puts [join [command::figures $text] "\n"]
