# Running a testbench deck through ngspice from a command testbench: the deck written with signoff's
# header and netlist, the run, and its figures

namespace eval command {
    variable error_pattern {(?n)^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|failed!}
}

# the environment that signoff gives a command
proc command::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set; run this through signoff"
    }
    return $env(SIGNOFF_$name)
}

# the subcircuit names that a SPICE file defines
proc command::defined {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text]
}

# A deck's own .include lines are kept with whole paths, except files whose cells the netlist already has.
proc command::write_deck {path template header netlist {replace {}}} {
    if {![file readable $template]} {
        error "cannot read deck $template"
    }
    set handle [open $template r]
    set lines [split [read $handle] "\n"]
    close $handle
    set cells [string tolower [defined $netlist]]

    set out [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set file [file normalize [file join [file dirname $template] $file]]
            set names [string tolower [defined $file]]
            set shared 0
            foreach {whole name} $names {
                if {[lsearch -exact $cells $name] >= 0} {
                    set shared 1
                }
            }
            if {!$shared} {
                lappend out ".include \"$file\""
            }
            continue
        }
        foreach {pattern text} $replace {
            if {[regexp -- $pattern $line]} {
                set line $text
            }
        }
        lappend out $line
    }
    set handle [open $path w]
    puts $handle [join $out "\n"]
    close $handle
}

# runs ngspice on the deck in its folder; returns the log text, or an error on any ngspice error
proc command::run {deck} {
    set folder [file dirname $deck]
    set log [file join $folder [file rootname [file tail $deck]].log]
    set code [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    check_log $text $log
    if {$code} {
        error "ngspice stopped: $message; see $log"
    }
    return $text
}

# command::run, and once more with node shunts of 10 Gohm in place of the header's when the first run's
# operating point failed: ngspice's search fails in some mismatch samples of the extraction with wiring
# resistance and converges with other shunts (the note on the rc extraction's operating point). The first
# run's log is kept beside the deck as NAME.first.log.
proc command::run_retrying {deck} {
    if {![catch {run $deck} text]} {
        return $text
    }
    set first $text
    set folder [file dirname $deck]
    set stem [file rootname [file tail $deck]]
    set log [file join $folder $stem.log]
    set handle [open $log r]
    set logged [read $handle]
    close $handle
    if {![string match "*operating point could not be simulated*" $logged]} {
        error $first
    }
    file rename -force $log [file join $folder $stem.first.log]
    set handle [open $deck r]
    set body [read $handle]
    close $handle
    if {![regexp {\.include "([^"]*header\.spice)"} $body -> header]} {
        error "$first; no header to retry with in $deck"
    }
    set handle [open $header r]
    set options [read $handle]
    close $handle
    if {[regsub {rshunt=\S+} $options rshunt=1e10 options] != 1} {
        error "$first; no rshunt option in $header to retry with"
    }
    set retry [file join $folder header.retry.spice]
    set handle [open $retry w]
    puts -nonewline $handle $options
    close $handle
    set handle [open $deck w]
    puts -nonewline $handle [string map [list $header $retry] $body]
    close $handle
    if {[catch {run $deck} text]} {
        error "$first; again with 10 Gohm node shunts: $text"
    }
    return $text
}

# an error for a log with any ngspice error, a failed measure, or no analysis at all
proc command::check_log {text log} {
    variable error_pattern
    if {[regexp -- $error_pattern $text found]} {
        error "ngspice: '[string trim $found]' in $log"
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        error "ngspice ran no analysis; see $log"
    }
}

# the "name = number" lines that the deck printed
proc command::figures {text} {
    return [regexp -all -inline -line {^[A-Za-z_]\w* = \S+$} $text]
}
