#!/usr/bin/env tclsh
# wake testbench as a command: benches/wake.sp written with signoff's header and netlist and run by
# ngspice. Where ngspice stops its transient with 'timestep too small', the deck is run again, whole,
# with another truncation-error factor for that transient (trtol 4, then 3, then 5). The stall is the
# step control's and not the circuit's: it falls at a switching edge (en, or the precharge or fast mode
# ending), it comes and goes with the last digits of the arithmetic (the same sample stalled or ran on
# two processors), and a sample that runs with two factors settles within 1.3 ns with either (the note
# on HBT timesteps). Any other ngspice error, or a stall with all three factors, fails the run. Each
# attempt keeps its deck and log in the run folder as wake_trtolN.sp and .log, and the figures name the
# factor that ran, as wake_trtol. Nothing goes to stderr on a retry, which signoff would take as a
# failed run.

namespace eval wake_run {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $wake_run::here seeded.tcl]

# ATTEMPT FACTOR returns the log of a run with that factor, or raises ngspice's error. Returns the
# figures of the first run that does not stall, with wake_trtol; raises any other error at once, and
# an error when every factor stalls.
proc wake_run::first_through {factors attempt} {
    foreach trtol $factors {
        if {[catch {{*}$attempt $trtol} log]} {
            if {[string match "*Timestep too small*" $log]} {
                continue
            }
            error $log
        }
        return [list {*}[figures $log] "wake_trtol = $trtol"]
    }
    error "the transient stalled with trtol [join $factors {, }]"
}

# one run of the deck with the transient's trtol set to FACTOR
proc wake_run::attempt {template folder trtol} {
    set deck [file join $folder wake_trtol$trtol.sp]
    command::write_deck $deck $template [command::setting HEADER] [command::setting NETLIST] \
        [list {^option trtol=\S+$} "option trtol=$trtol"]
    return [command::run $deck]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set template [file join $wake_run::here wake.sp]
        set handle [open $template r]
        set text [read $handle]
        close $handle
        if {[llength [regexp -all -inline -line {^option trtol=\S+$} $text]] != 1} {
            error "$template has no single 'option trtol=' line for the transient"
        }
        set lines [wake_run::first_through {4 3 5} \
            [list wake_run::attempt $template [command::setting DIR]]]
    } message]} {
        puts stderr "wake: $message"
        exit 1
    }
    puts [join $lines "\n"]
}
