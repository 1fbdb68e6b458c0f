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

# {circuit control}: DECK's text before its .control line, and from that line on
proc command::split_deck {deck} {
    set handle [open $deck r]
    set body [read $handle]
    close $handle
    if {![regexp -line -indices {^\.control\s*$} $body control]} {
        error "no .control line in $deck"
    }
    return [list [string range $body 0 [expr {[lindex $control 0] - 1}]] [string range $body [lindex $control 0] end]]
}

# command::run with the deck's operating point seeded. A first run of the deck's circuit alone finds the
# operating point by a transient of 20 us from the supplies on (`optran 0 0 0`), with each PWL source held
# at its DC value, and prints every node's voltage; the deck then includes them as .nodeset lines, so that
# ngspice's own search, whose small-signal model the deck's ac and noise analyses need, starts at the
# answer. The search alone fails in some samples and corners of the extraction with wiring resistance
# (the note on the enabled operating point). The seed run's deck and log are NAME.seed.sp and .log, the
# nodesets NAME.nodeset.spice.
proc command::run_seeded {deck} {
    set folder [file dirname $deck]
    set stem [file rootname [file tail $deck]]
    lassign [split_deck $deck] circuit control
    set holds ""
    foreach {line name} [regexp -all -inline -line -nocase {^(v\S+)\s+\S+\s+\S+\s+dc\s+\S+\s+pwl\s*\(.*$} $circuit] {
        append holds "let seed_dc = @$name\[dc\]\nalter @$name\[pwl\] = \[ 0 \$&seed_dc 1 \$&seed_dc \]\n"
    }
    set seed [file join $folder $stem.seed.sp]
    set printed [file join $folder $stem.seed.txt]
    file delete $printed
    set handle [open $seed w]
    puts -nonewline $handle "$circuit.control\n${holds}optran 0 0 0 10n 20u 0\nop\nprint all > $stem.seed.txt\n.endc\n.end\n"
    close $handle
    run $seed
    if {![file readable $printed]} {
        error "the seed run of $deck printed no operating point"
    }
    set handle [open $printed r]
    set values [read $handle]
    close $handle
    set lines {}
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $values] {
        if {[string first # $name] < 0} {
            lappend lines ".nodeset v($name)=$value"
        }
    }
    if {[llength $lines] == 0} {
        error "the seed run of $deck printed no node voltage"
    }
    set nodesets [file join $folder $stem.nodeset.spice]
    set handle [open $nodesets w]
    puts $handle [join $lines "\n"]
    close $handle
    set handle [open $deck w]
    puts -nonewline $handle "$circuit.include \"$nodesets\"\n$control"
    close $handle
    return [run $deck]
}

# command::run with the deck's DC operating point found from the wake, as the chip reaches it. A first run
# of the deck's circuit holds the enable source at 0 V, where ngspice's own search converges, and raises it
# with a 2 ns edge to the value the deck gives; 1 us of that transient takes the core through its wake
# (0.5 to 0.7 us), and the node voltages at its end go to the deck as .nodeset lines, without the deck's
# optran line, so that ngspice's search starts at the answer and settles the HBTs' self-heating itself.
# That spares the power-on transient, whose first nanoseconds cost most of its time. An error is raised
# on any ngspice error, and where the search needed its own transient fallback, so that the caller can
# run the deck as written. The wake run's deck, log and last point are NAME.wake.sp, .log and .raw; the
# deck that ran, NAME.woken.sp.
proc command::run_woken {deck source} {
    set folder [file dirname $deck]
    set stem [file rootname [file tail $deck]]
    lassign [split_deck $deck] circuit control
    set wake [file join $folder $stem.wake.sp]
    set handle [open $wake w]
    puts -nonewline $handle "[edge_from_zero $circuit $source].control\ntran 10n 1u 0.99u 10n\nset filetype=ascii\nwrite $stem.wake.raw\n.endc\n.end\n"
    close $handle
    run $wake

    set lines {}
    dict for {node value} [last_voltages [file join $folder $stem.wake.raw]] {
        if {[string first # $node] < 0} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    set nodesets [file join $folder $stem.nodeset.spice]
    set handle [open $nodesets w]
    puts $handle [join $lines "\n"]
    close $handle

    set control [regsub -all -line {^optran\s.*\n} $control ""]
    set woken [file join $folder $stem.woken.sp]
    set handle [open $woken w]
    puts -nonewline $handle "$circuit.include \"$nodesets\"\n$control"
    close $handle
    set text [run $woken]
    if {[regexp {Transient op started} $text]} {
        error "ngspice's search fell back on its own transient in [file rootname $woken].log"
    }
    return $text
}

# CIRCUIT with the source named SOURCE, a DC value alone, held at 0 V and raised to that value by a 2 ns
# edge at 10 ns
proc command::edge_from_zero {circuit source} {
    set pattern "(?ni)^($source\\s+\\S+\\s+\\S+)\\s+(?:dc\\s+)?(\\S+)\\s*$"
    if {[regsub -all $pattern $circuit {\1 dc 0 pwl(0 0 10n 0 12n \2)} out] != 1} {
        error "no single source '$source' with a DC value alone"
    }
    return $out
}

# {node voltage ...} at the last point of an ngspice ASCII raw file
proc command::last_voltages {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    # split by lines: a regular expression across the whole file takes seconds on a raw file of the extraction
    set lines [split $text "\n"]
    set first [lsearch -regexp $lines {^Variables:\s*$}]
    set start [lsearch -regexp $lines {^Values:\s*$}]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count] || $first < 0 || $start < $first} {
        error "$path is no ASCII raw file"
    }
    set kinds {}
    foreach line [lrange $lines $first+1 $start-1] {
        lassign [regexp -all -inline {\S+} $line] index name kind
        lappend kinds $name $kind
    }
    set numbers [regexp -all -inline {\S+} [join [lrange $lines $start+1 end] " "]]
    set width [expr {$count + 1}]
    if {[llength $kinds] != 2 * $count || [llength $numbers] == 0 || [llength $numbers] % $width != 0} {
        error "$path holds [llength $numbers] values for [expr {[llength $kinds] / 2}] of $count variables"
    }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set out {}
    foreach {name kind} $kinds value $last {
        if {![string is double -strict $value]} {
            error "$path: $name reads '$value'"
        }
        if {$kind eq "voltage" && [regexp {^v\((.*)\)$} $name -> node]} {
            dict set out $node $value
        }
    }
    if {[dict size $out] == 0} {
        error "$path holds no node voltage"
    }
    return $out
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
