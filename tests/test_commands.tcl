#!/usr/bin/env tclsh
# Tests of the command testbenches' netlist reading and deck handling (benches/netlist.tcl, command.tcl).

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches netlist.tcl]
source [file join [file dirname $here] benches command.tcl]
source [file join [file dirname $here] benches seeded.tcl]
source [file join [file dirname $here] benches wake_run.tcl]
source [file join $here cases netlist_cases.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] command-test-[pid]]
source [file join $here harness.tcl]
file mkdir $scratch

proc found {path} {
    return [netlist::find [netlist::load $path] lna_core npn13g2 {c b e}]
}

# input devices in the schematic and in an extraction
set path [file join $scratch schematic.spice]
netlist_cases::schematic $path
set got [found $path]
check "schematic: the three input devices under xin, none of the PTAT core" {$got eq {xin.xq1 xin.xq2 xin.xq3}} "got '$got'"
set path [file join $scratch extracted.spice]
netlist_cases::extracted $path
set got [found $path]
check "extraction: the two renumbered input devices, not the dummy" {$got eq {x266 x267}} "got '$got'"

# the ports are matched in order: collector, base, emitter
netlist_cases::write $path ".subckt lna_core e b c\nx1 e b c vss npn13g2 nx=10\nx2 c b e vss npn13g2 nx=10\n.ends"
set got [found $path]
check "a device with collector and emitter swapped is left out" {$got eq {x2}} "got '$got'"

# inputs that must fail
foreach {label text} {
    "no lna_core"            ".subckt other c b e\nx1 c b e vss npn13g2 nx=10\n.ends"
    "no input device"        ".subckt lna_core c b e\nx1 c e b vss npn13g2 nx=10\n.ends"
    "no port e"              ".subckt lna_core c b\nx1 c b b vss npn13g2 nx=10\n.ends"
    "wrong node count"       ".subckt lna_core c b e\nxin c b cb_input\n.ends\n.subckt cb_input c b e\nx1 c b e vss npn13g2 nx=10\n.ends"
} {
    netlist_cases::write $path $text
    check "$label fails" {[catch {found $path} message] && $message ne ""} "no error"
}
check "a missing netlist fails" {[catch {found [file join $scratch none.spice]} message] && [string match *cannot* $message]} "no error"

# a deck keeps its own includes with whole paths, drops the cells that the netlist has, and takes the replacement
file mkdir [file join $scratch benches] [file join $scratch circuits]
netlist_cases::write [file join $scratch circuits top.spice] ".subckt top a b\n.ends"
netlist_cases::write [file join $scratch circuits load.spice] ".subckt load a\n.ends"
netlist_cases::write [file join $scratch benches bench.sp] "title line\n.include ../circuits/top.spice\n.include ../circuits/load.spice\nforeach device xq1\n.end"
netlist_cases::write [file join $scratch cells.spice] ".subckt load a\n.ends"
set deck [file join $scratch deck.sp]
command::write_deck $deck [file join $scratch benches bench.sp] /h/header.spice [file join $scratch cells.spice] {{^foreach device } {foreach device x266 x267}}
set text [exec cat $deck]
check "deck starts with its title, header and netlist" {[string match "title line\n.include \"/h/header.spice\"\n.include *cells.spice\"\n*" $text]} $text
check "deck keeps top.spice with its whole path" {[string first ".include \"[file join $scratch circuits top.spice]\"" $text] >= 0} $text
check "deck drops load.spice, whose cell the netlist has" {[string first load.spice $text] < 0} $text
check "deck takes the device list" {[string first "foreach device x266 x267" $text] >= 0 && [string first "foreach device xq1" $text] < 0} $text

# logs: errors, failed measures and a log with no analysis fail; a clean one passes
set clean "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngm_re = 3.3e-01\n"
check "a clean log passes" {![catch {command::check_log $clean log}]} ""
foreach {label text} [list \
    "an error line"        "$clean\nError: no such device or model name q.x1" \
    "a step failure"       "$clean\ndoAnalyses: TRAN:  Timestep too small; time = 1e-14" \
    "a failed measure"     "$clean\nmeas tran settled when error=0.05 fall=last failed!" \
    "no analysis"          "gm_re = 3.3e-01\n" \
] {
    check "$label fails" {[catch {command::check_log $text log}]} ""
}
set figures [command::figures "x\ngm_re = 3.3e-01\ni_in_ma = 0.56\nError = 2\n"]
check "figures are the name = number lines" {[llength $figures] == 3 && [lindex $figures 0] eq "gm_re = 3.3e-01"} "got '$figures'"

# a seeded testbench reads its figures from print, echo and meas lines, and fails on one that is no number
set log "Doing analysis at TEMP = 27\ns11_max_db          =  -2.082e+01 from=  2.350e+09 to=  2.500e+09\ngain_centre_db      =  1.834e+01\nnf_db = 2.6569\n* a comment = 1\ngain_db\[0\] = 1"
set got [figures $log]
check "seeded: meas, find and print lines read, the rest not" \
    {$got eq {{s11_max_db = -2.082e+01} {gain_centre_db = 1.834e+01} {nf_db = 2.6569}}} "got '$got'"
check "seeded: a figure that reads as no number fails" {[catch {figures "mu_min = nan"} message] && [string match *mu_min* $message]} "no error"

# the wake testbench runs again with the next factor after a stall, and only after a stall
proc fake_wake {outcomes trtol} {
    set outcome [dict get $outcomes $trtol]
    if {$outcome ne "through"} {
        error $outcome
    }
    return "Doing analysis at TEMP = 27\nsettle_us = 0.7$trtol"
}
set stall "ngspice: 'Timestep too small' in wake_trtol4.log"
set got [wake_run::first_through {4 3 5} [list fake_wake [dict create 4 $stall 3 through 5 through]]]
check "wake: a stall at 4 runs again at 3, and the figures name it" \
    {$got eq {{settle_us = 0.73} {wake_trtol = 3}}} "got '$got'"
set got [wake_run::first_through {4 3 5} [list fake_wake [dict create 4 through 3 $stall 5 $stall]]]
check "wake: a run through at 4 is the one kept" {$got eq {{settle_us = 0.74} {wake_trtol = 4}}} "got '$got'"
check "wake: another ngspice error fails at once" \
    {[catch {wake_run::first_through {4 3 5} [list fake_wake [dict create 4 "ngspice: 'Error: measure settled'" 3 through 5 through]]} message] && [string match *measure* $message]} "no error"
check "wake: a stall with every factor fails" \
    {[catch {wake_run::first_through {4 3 5} [list fake_wake [dict create 4 $stall 3 $stall 5 $stall]]} message] && [string match "*stalled with trtol 4, 3, 5*" $message]} "no error"

# a deck splits at its .control line, and one without it fails
netlist_cases::write [file join $scratch split.sp] "title\nvsup vdd 0 1.2\n.control\nop\n.endc\n.end"
set got [command::split_deck [file join $scratch split.sp]]
check "split: the circuit before .control, the rest from it" \
    {[lindex $got 0] eq "title\nvsup vdd 0 1.2\n" && [string match ".control\nop\n.endc\n.end*" [lindex $got 1]]} "got '$got'"
netlist_cases::write [file join $scratch split.sp] "title\nvsup vdd 0 1.2\n.end"
check "split: a deck with no .control fails" {[catch {command::split_deck [file join $scratch split.sp]}]} "no error"

# the wake's last point: node voltages only, from the last point, inner device nodes kept for the caller
set path [file join $scratch wake.raw]
netlist_cases::raw $path
set got [command::last_voltages $path]
check "raw: the last point's node voltages, no current" \
    {[dict keys $got] eq {en xlna.e n.xenbuf.xp0.nsg13_lv_pmos#gp} && [dict get $got xlna.e] == 8.3e-3 && [dict get $got en] == 1.199999870746808} "got '$got'"
set handle [open $path r]
set text [read $handle]
close $handle
foreach {label broken} [list \
    "a raw file cut in its last point"  [string range $text 0 end-24] \
    "a raw file with no Values"        [regsub {Values:.*$} $text ""] \
    "a raw file with a value that is no number" [regsub {8.300000000000000e-03} $text "nan(ind)"] \
    "4 kB of bytes that are no raw file" [string repeat "\x01\xfe" 2048] \
] {
    netlist_cases::write $path $broken
    check "$label fails" {[catch {command::last_voltages $path}]} "no error"
}
check "a missing raw file fails" {[catch {command::last_voltages [file join $scratch none.raw]} message] && [string match *cannot* $message]} "no error"

# the enable source held at 0 V and raised by an edge to its DC value, in either form of that value
set got [command::edge_from_zero "vsup vdd 0 {vdd}\nven en_drive 0 {vdd}\nxlna a b lna" ven]
check "edge: ven rises from 0 V to {vdd}, vsup untouched" \
    {$got eq "vsup vdd 0 {vdd}\nven en_drive 0 dc 0 pwl(0 0 10n 0 12n {vdd})\nxlna a b lna"} "got '$got'"
set got [command::edge_from_zero "VEN en 0 DC 1.08" ven]
check "edge: a 'dc' value in capitals" {$got eq "VEN en 0 dc 0 pwl(0 0 10n 0 12n 1.08)"} "got '$got'"
foreach {label circuit} {
    "no such source"              "vsup vdd 0 {vdd}"
    "a source with a waveform"    "ven en 0 dc 0 pwl(0 0 1n 1.2)"
    "two sources of that name"    "ven en 0 1.2\nven en2 0 1.2"
} {
    check "edge: $label fails" {[catch {command::edge_from_zero $circuit ven}]} "no error"
}

# a continuation joins the statement before it, over a comment between them; the comment stays
set joined [netlist::logical_lines "xq1 c b\n* a comment\n+ e vss npn13G2\n\nr1 a b 1k"]
check "continuation over a comment joins its statement" \
    {[lindex $joined 0] eq "xq1 c b e vss npn13G2" && [lindex $joined 1] eq "* a comment" && [lindex $joined end] eq "r1 a b 1k"} $joined

finish
