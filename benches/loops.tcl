#!/usr/bin/env tclsh
# loops testbench as a command: loops.sp with the base buffer opened at its input pair's gate. The
# break goes into a copy of the netlist under test, in base_buffer's xin1: vpair in series with the
# gate and ipair into the gate's net, the follower's source, so that the loop through the core and
# the local loop through C_I are both opened there (the note on the buffer's local loop). Its operating
# point is seeded from a transient (command::run_seeded).

set here [file dirname [file normalize [info script]]]
source [file join $here command.tcl]

# the netlist's text with the probe in xin1's gate; an error where base_buffer or its xin1 is missing
# or xin1's gate is not shiftin, the net that loops.sp reads
proc probed {text} {
    if {![regexp -nocase -line -indices {^\.subckt\s+base_buffer\s.*$} $text start]} {
        error "the netlist has no subcircuit base_buffer"
    }
    set start [lindex $start 0]
    if {![regexp -nocase -line -indices -start $start {^\.ends\M.*$} $text end]} {
        error "base_buffer has no .ends"
    }
    set end [lindex $end 1]
    set body [string range $text $start $end]
    if {[regexp -all -line -nocase {^xin1\s} $body] != 1} {
        error "base_buffer has no single xin1 to open the buffer's loops at"
    }
    regexp -line -nocase {^xin1\s+(\S+)\s+(\S+)\s+(.*)$} $body -> drain gate rest
    if {$gate ne "shiftin"} {
        error "base_buffer's xin1 has its gate on $gate, not shiftin"
    }
    set line "vpair loops_gate shiftin dc 0 ac 0\nipair 0 shiftin dc 0 ac 0\nxin1 $drain loops_gate $rest"
    set body [regsub -line -nocase {^xin1\s+.*$} $body [string map {\\ \\\\ & \\&} $line]]
    return "[string range $text 0 [expr {$start - 1}]]$body[string range $text [expr {$end + 1}] end]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set netlist [command::setting NETLIST]
        set handle [open $netlist r]
        set text [read $handle]
        close $handle
        set copy [file join [command::setting DIR] cells_probed.spice]
        set handle [open $copy w]
        puts -nonewline $handle [probed $text]
        close $handle
        set deck [file join [command::setting DIR] loops.sp]
        command::write_deck $deck [file join $here loops.sp] [command::setting HEADER] $copy
        set text [command::run_seeded $deck]
    } message]} {
        puts stderr "loops: $message"
        exit 1
    }
    puts [join [command::figures $text] "\n"]
}
