#!/usr/bin/env tclsh
# re_sweep testbench as a command: the sweep alters R_E and R_REF by name, so it runs on the core's
# schematic while the other blocks come from signoff's netlist. Each point is its own ngspice run, all
# at once and one thread each.

set here [file dirname [file normalize [info script]]]
source [file join $here command.tcl]

if {[catch {
    set folder [command::setting DIR]
    set template [file join $here re_sweep.sp]
    set handle [open $template r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^foreach scale (.+)$} $text -> scales]} {
        error "no sweep line in $template"
    }

    # one deck a point
    set decks {}
    set index 0
    foreach scale $scales {
        set deck [file join $folder re_sweep_$index.sp]
        command::write_deck $deck $template [command::setting HEADER] [command::setting NETLIST] [list \
            {^foreach scale } "foreach scale $scale" \
            {^let point = 0} "let point = $index" \
            {^echo "point scale gm_re re_ohm" >} "echo \"point scale gm_re re_ohm\" > re_sweep_points_$index.dat" \
            {>> re_sweep_points.dat} "  echo \"\$index \$scale \$&gm_re \$&re_ohm\" >> re_sweep_points_$index.dat"]
        lappend decks $deck
        incr index
    }

    # all points at once, then each log checked as a single run's would be
    set jobs {}
    foreach deck $decks {
        set log [file rootname $deck].log
        append jobs "ngspice -b '$deck' > '$log' 2>&1 & "
    }
    exec sh -c "cd '$folder' || exit 1; export OMP_NUM_THREADS=1; $jobs wait"
    set points [list "point scale gm_re re_ohm"]
    foreach deck $decks {
        set log [file rootname $deck].log
        set handle [open $log r]
        set logtext [read $handle]
        close $handle
        command::check_log $logtext $log
        set index [regsub {^re_sweep_(\d+)$} [file rootname [file tail $deck]] {\1}]
        set handle [open [file join $folder re_sweep_points_$index.dat] r]
        lappend points [lindex [split [string trim [read $handle]] "\n"] end]
        close $handle
    }
    set handle [open [file join $folder re_sweep_points.dat] w]
    puts $handle [join $points "\n"]
    close $handle
} message]} {
    puts stderr "re_sweep: $message"
    exit 1
}
if {[catch {exec tclsh [file join $here re_sweep.tcl] $folder 2>@1} output]} {
    puts stderr $output
    exit 1
}
puts $output
