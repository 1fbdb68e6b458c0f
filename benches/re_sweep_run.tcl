#!/usr/bin/env tclsh
# re_sweep testbench as a command: the sweep alters R_E and R_REF by name, so it runs on the core's
# schematic while the other blocks come from signoff's netlist

set here [file dirname [file normalize [info script]]]
source [file join $here command.tcl]

if {[catch {
    set folder [command::setting DIR]
    set deck [file join $folder re_sweep.sp]
    command::write_deck $deck [file join $here re_sweep.sp] [command::setting HEADER] [command::setting NETLIST]
    command::run $deck
} message]} {
    puts stderr "re_sweep: $message"
    exit 1
}
if {[catch {exec tclsh [file join $here re_sweep.tcl] $folder 2>@1} output]} {
    puts stderr $output
    exit 1
}
puts $output
