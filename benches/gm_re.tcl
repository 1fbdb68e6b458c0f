#!/usr/bin/env tclsh
# gm_re testbench as a command: the input devices are found in the netlist, because an extracted
# core gives its parallel npn13G2 instances new names

set here [file dirname [file normalize [info script]]]
source [file join $here command.tcl]
source [file join $here netlist.tcl]

if {[catch {
    set netlist [command::setting NETLIST]
    set devices [netlist::find [netlist::load $netlist] lna_core npn13g2 {c b e}]
    set deck [file join [command::setting DIR] gm_re.sp]
    command::write_deck $deck [file join $here gm_re.sp] [command::setting HEADER] $netlist \
        [list {^foreach device } "foreach device $devices"]
    set text [command::run $deck]
} message]} {
    puts stderr "gm_re: $message"
    exit 1
}
puts [join [command::figures $text] "\n"]
