#!/usr/bin/env tclsh
# Tests of the R_E sweep's peak and exponential-law figures (benches/re_sweep.tcl).

set here [file dirname [file normalize [info script]]]
set measurement [file join [file dirname $here] benches re_sweep.tcl]
source [file join $here cases two_tone_cases.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] re-sweep-test-[pid]]
source [file join $here harness.tcl]

# IIP3 = 6 - 400 (x - 0.36)^2 about the peak, and a line through -5 dBm at gm R_E = 1
proc parabola {x} {
    return [expr {6.0 - 400.0 * ($x - 0.36) ** 2}]
}
set points {}
foreach x {0.25 0.30 0.34 0.38 0.43} {
    lappend points $x [parabola $x]
}
lappend points 0.95 -4.5 1.04 -5.2 1.10 -5.6
set expected_one [expr {-4.5 + (-5.2 + 4.5) * (1.0 - 0.95) / (1.04 - 0.95)}]

lassign [measure [list cases::sweep $scratch $points]] code output
check "peak of a known parabola at 0.36" {$code == 0 && abs([figure $output peak_gm_re] - 0.36) < 0.002} "exit $code: $output"
check "IIP3 at gm R_E = 1 interpolated to [format %.3f $expected_one] dBm" \
    {$code == 0 && abs([figure $output iip3_at_one_dbm] - $expected_one) < 0.02} "exit $code: $output"

# the same points written in reverse order
set reversed {}
foreach {x y} $points {
    set reversed [linsert $reversed 0 $x $y]
}
lassign [measure [list cases::sweep $scratch $reversed]] code output
check "points in reverse order give the same peak" {$code == 0 && abs([figure $output peak_gm_re] - 0.36) < 0.002} "exit $code: $output"

# a peak that moves moves the figure, on either side
foreach centre {0.31 0.39} {
    set moved {}
    foreach x {0.25 0.30 0.34 0.38 0.43} {
        lappend moved $x [expr {6.0 - 400.0 * ($x - $centre) ** 2}]
    }
    lappend moved 0.95 -4.5 1.04 -5.2
    lassign [measure [list cases::sweep $scratch $moved]] code output
    check "peak at $centre is found" {$code == 0 && abs([figure $output peak_gm_re] - $centre) < 0.002} "exit $code: $output"
}

# inputs that must fail
foreach {label script} {
    "peak at the edge of the sweep"  {cases::sweep $folder {0.25 6.0 0.30 5.0 0.34 4.0 0.95 -4.5 1.04 -5.2}}
    "gm R_E = 1 not bracketed"       {cases::sweep $folder {0.25 1.0 0.30 5.0 0.34 6.0 0.38 5.5 0.95 -4.5}}
    "missing points file"            {cases::sweep $folder {0.25 1.0 0.30 5.0 0.34 6.0 0.38 5.5 0.95 -4.5 1.04 -5.2}; file delete [file join $folder re_sweep_points.dat]}
    "missing waveform of one point"  {cases::sweep $folder {0.25 1.0 0.30 5.0 0.34 6.0 0.38 5.5 0.95 -4.5 1.04 -5.2}; file delete [file join $folder re_sweep_2_wave.dat]}
    "garbled points file"            {cases::sweep $folder {0.25 1.0 0.30 5.0 0.34 6.0 0.38 5.5 0.95 -4.5 1.04 -5.2}; exec sed -i {3s/0\.30/zero/} [file join $folder re_sweep_points.dat]}
} {
    lassign [measure $script] code output
    check "$label fails with a message" \
        {$code != 0 && [figure $output peak_gm_re] eq "" && [string match *re_sweep:* $output]} "exit $code: $output"
}

finish
