#!/usr/bin/env tclsh
# Tests of the Icarus testbench runner (benches/logic.tcl).

set here [file dirname [file normalize [info script]]]
set runner [file join [file dirname $here] benches logic.tcl]
source $runner
source [file join $here cases logic_cases.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic-test-[pid]]
source [file join $here harness.tcl]
file mkdir $scratch

# result lines
set good [logic_cases::good_log]
set code [catch {logic::result $good failures} value]
check "a passing run reads 0" {!$code && $value eq "0"} "got '$value'"
set code [catch {logic::result [string map {"failures = 0" "failures = 17"} $good] failures} value]
check "a failing run reads its count" {!$code && $value eq "17"} "got '$value'"
set code [catch {logic::result "samples 294\nunknown_outputs = 3\n" unknown_outputs} value]
check "the reset figure reads" {!$code && $value eq "3"} "got '$value'"

# logs that must fail
foreach {label text} [list \
    "no result line"          [string map {"failures = 0\n" ""} $good] \
    "another figure only"     "unknown_outputs = 0\n" \
    "a garbled number"        [string map {"failures = 0" "failures = 0x1"} $good] \
    "a decimal number"        [string map {"failures = 0" "failures = 1.5"} $good] \
    "a negative number"       [string map {"failures = 0" "failures = -1"} $good] \
    "no number"               [string map {"failures = 0" "failures = "} $good] \
    "spaced wrongly"          [string map {"failures = 0" "failures=0"} $good] \
    "two result lines"        "failures = 0\n$good" \
    "an Icarus fatal"         "failures = 0\nFATAL: benches/lna_wake_tb.sv:380: simulation still running\n" \
] {
    set code [catch {logic::result $text failures} message]
    check "$label fails" {$code && $message ne ""} "read '$message'"
}

# whole simulations
set source [file join $scratch case_tb.sv]
logic_cases::finishing $source
set code [catch {logic::result [logic::simulate case_tb [list $source] $scratch] failures} value]
check "a finishing testbench gives its result" {!$code && $value eq "2"} "got '$value'"
foreach {label case} {
    "a testbench stopped by its watchdog"   fatal
    "a testbench with no result"            silent
    "a testbench that does not compile"     broken
} {
    logic_cases::$case $source
    set code [catch {logic::result [logic::simulate case_tb [list $source] $scratch] failures} message]
    check "$label fails" {$code && $message ne ""} "read '$message'"
}

# the runner as a command
set tclsh [info nameofexecutable]
set empty [file join $scratch empty]
file mkdir $empty
set code [catch {exec env PATH=$empty $tclsh $runner logic 2>@1} output]
check "the runner fails without iverilog" {$code && [string match "*iverilog is not installed*" $output]} $output
set code [catch {exec $tclsh $runner nobench 2>@1} output]
check "the runner fails on an unknown testbench" {$code && [string match "*usage*" $output]} $output

finish
