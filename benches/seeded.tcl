#!/usr/bin/env tclsh
# A testbench deck run as a command with its operating point seeded: benches/NAME.sp written with
# signoff's header and netlist and run by command::run_seeded, which finds the operating point by a
# transient from the supplies on and hands it to ngspice's own search as .nodeset lines. The ac, noise
# and two-tone decks need that search's small-signal model, and the search alone fails in some corners
# of the extraction with wiring resistance (the note on the enabled operating point).
# usage: tclsh benches/seeded.tcl NAME ?POST?   POST, a Tcl script run on the run folder afterwards,
# prints more figures (benches/iip3.tcl for two_tone)

source [file join [file dirname [file normalize [info script]]] command.tcl]

# "name = value" for each figure that the log prints, by print, echo or meas; an error for a line that
# names a figure but whose value does not read as a number
proc figures {text} {
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^([A-Za-z_]\w*)\s+=\s+(\S+)(\s+(at|from|targ|trig)=.*)?\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "figure $name reads '$value', not a number"
            }
            lappend out "$name = $value"
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {$argc < 1 || $argc > 2} {
            error "usage: tclsh benches/seeded.tcl NAME ?POST?"
        }
        set name [lindex $argv 0]
        set here [file dirname [file normalize [info script]]]
        set folder [command::setting DIR]
        set deck [file join $folder $name.sp]
        command::write_deck $deck [file join $here $name.sp] [command::setting HEADER] [command::setting NETLIST]
        set lines [figures [command::run_seeded $deck]]
        if {$argc == 2} {
            set post [file normalize [lindex $argv 1]]
            lappend lines {*}[split [string trim [exec tclsh $post $folder]] "\n"]
        }
    } message]} {
        puts stderr "[lindex $argv 0]: $message"
        exit 1
    }
    puts [join $lines "\n"]
}
