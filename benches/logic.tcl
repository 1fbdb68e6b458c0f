#!/usr/bin/env tclsh
# Icarus testbenches of the wake sequencer: tclsh benches/logic.tcl logic|reset

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {
        logic {top lna_wake_tb       source benches/lna_wake_tb.sv       figure failures}
        reset {top lna_wake_reset_tb source benches/lna_wake_reset_tb.sv figure unknown_outputs}
    }
    variable design {rtl/lna_wake.sv}
}

proc logic::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not installed"
    }
}

# The run folder is signoff's, or build/logic when run by hand.
proc logic::folder {} {
    global env
    variable root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    return $folder
}

# The value of the one "figure = N" line of a simulation log. Anything but a single line with a
# whole number is an error, and so is a log that ends in an Icarus fatal or runtime error.
proc logic::result {text figure} {
    if {[regexp -line {^(FATAL|VVP error|ERROR)\y.*$} $text found]} {
        error "simulation stopped: $found"
    }
    set lines [regexp -all -inline -line "^\\s*$figure\\s*=.*$" $text]
    if {[llength $lines] == 0} {
        error "no '$figure = N' line; the simulation did not finish"
    }
    if {[llength $lines] > 1} {
        error "[llength $lines] '$figure' lines"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$figure = (0|\[1-9\]\[0-9\]*)$" $line -> value]} {
        error "unreadable result '$line'"
    }
    return $value
}

# compiles and runs one testbench in the folder; returns the simulation log
proc logic::simulate {top sources folder} {
    tool iverilog
    tool vvp

    set image [file join $folder $top.vvp]
    set compile_log [file join $folder $top.compile.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image -s $top {*}$sources >& $compile_log}]} {
        error "iverilog failed; see $compile_log"
    }

    set run_log [file join $folder $top.log]
    set code [catch {exec sh -c "cd '$folder' && vvp -n '$image' > '$run_log' 2>&1"}]
    set handle [open $run_log r]
    set text [read $handle]
    close $handle
    if {$code} {
        error "vvp exited with an error; see $run_log"
    }
    return $text
}

proc logic::main {arguments} {
    variable root
    variable benches
    variable design

    if {[llength $arguments] != 1 || ![dict exists $benches [lindex $arguments 0]]} {
        error "usage: tclsh benches/logic.tcl [join [dict keys $benches] |]"
    }
    set bench [dict get $benches [lindex $arguments 0]]

    # testbench first, so that its timescale carries over to the RTL
    set sources {}
    foreach path [list [dict get $bench source] {*}$design] {
        lappend sources [file join $root $path]
    }

    set text [simulate [dict get $bench top] $sources [folder]]
    set figure [dict get $bench figure]
    puts "$figure = [result $text $figure]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
