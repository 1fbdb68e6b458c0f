#!/usr/bin/env tclsh
# Tests of the two-tone measurement (benches/iip3.tcl) on cases with known answers.

set here [file dirname [file normalize [info script]]]
set measurement [file join [file dirname $here] benches iip3.tcl]
source [file join $here cases two_tone_cases.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] iip3-test-[pid]]
source [file join $here harness.tcl]

# known cubic, at both levels
set expected [cases::cubic_iip3 10.0 -50.0]
lassign [measure {cases::cubic $folder 0.01 10.0 -50.0}] code output
set value [figure $output iip3_dbm]
check "cubic IIP3 within 0.1 dB of [format %.3f $expected] dBm" \
    {$code == 0 && $value ne "" && abs($value - $expected) < 0.1} "exit $code, got '$value': $output"
set slope [figure $output im3_slope]
check "cubic IM3 slope is 3 dB/dB" {$code == 0 && $slope ne "" && abs($slope - 3.0) < 0.02} "got '$slope': $output"
set cubic $value

# a factor of 2 in a3 is 3.01 dB of IIP3, and a factor of 2 in gain is 6.02 dB
lassign [measure {cases::cubic $folder 0.01 10.0 -100.0}] code output
set value [figure $output iip3_dbm]
check "doubled a3 lowers IIP3 by 3.01 dB" \
    {$code == 0 && $value ne "" && $cubic ne "" && abs($cubic - $value - 3.0103) < 0.1} "exit $code, got '$value' against '$cubic'"
lassign [measure {cases::cubic $folder 0.01 10.0 -50.0; cases::write_gain $folder {10.0 10.0 10.0 10.0}}] code output
set value [figure $output iip3_dbm]
check "doubled gain lowers IIP3 by 6.02 dB" \
    {$code == 0 && $value ne "" && $cubic ne "" && abs($cubic - $value - 6.0206) < 0.1} "exit $code, got '$value' against '$cubic'"

# unequal tones and products, each referred through its own gain; the worse product wins in either order
set gains {2.0 3.0 2.5 4.0}
foreach {label amplitudes} {
    "lower product worse"          {4e-5 0.10 0.08 1e-5}
    "upper product worse"          {1e-5 0.10 0.08 4e-5}
    "tones swapped, lower worse"   {4e-5 0.08 0.10 1e-5}
    "tones swapped, upper worse"   {1e-5 0.08 0.10 4e-5}
} {
    set expected [cases::tones_iip3 $amplitudes $gains]
    lassign [measure [list cases::levels $scratch $amplitudes $gains {3.0 3.0}]] code output
    set value [figure $output iip3_dbm]
    check "$label: [format %.3f $expected] dBm" {$code == 0 && $value ne "" && abs($value - $expected) < 0.01} \
        "exit $code, got '$value': $output"
}
set low  [cases::tones_iip3 {4e-5 0.10 0.08 1e-5} $gains]
set high [cases::tones_iip3 {1e-5 0.10 0.08 4e-5} $gains]
check "the two orders give different answers" {abs($low - $high) > 1.0} "$low against $high"

# products that grow 2 and 4 dB/dB: the quiet level is the worse in one, the loud in the other
set amplitudes {4e-5 0.10 0.08 1e-5}
foreach {slope worse} {2.0 quiet 4.0 loud} {
    set loud [cases::levels $scratch $amplitudes $gains [list $slope $slope]]
    set quiet_iip3 [cases::tones_iip3 $amplitudes $gains]
    set loud_iip3 [cases::tones_iip3 $loud $gains]
    lassign [measure [list cases::levels $scratch $amplitudes $gains [list $slope $slope]]] code output
    set value [figure $output iip3_dbm]
    set expected [expr {min($quiet_iip3, $loud_iip3)}]
    check "IM3 slope of $slope dB/dB read" {$code == 0 && abs([figure $output im3_slope] - $slope) < 0.01} "exit $code: $output"
    check "slope $slope: the $worse level's [format %.3f $expected] dBm is judged" \
        {$code == 0 && $value ne "" && abs($value - $expected) < 0.01 && abs([figure $output ${worse}_iip3_dbm] - $expected) < 0.01} \
        "exit $code, got '$value': $output"
}
check "the two slopes give different answers" \
    {abs([cases::tones_iip3 [cases::levels $scratch $amplitudes $gains {2.0 2.0}] $gains] - [cases::tones_iip3 [cases::levels $scratch $amplitudes $gains {4.0 4.0}] $gains]) > 1.0} ""

# products with unequal slopes: the slope quoted is that of the product that sets the IIP3
lassign [measure [list cases::levels $scratch {1e-5 0.10 0.08 4e-5} $gains {2.5 3.5}]] code output
check "unequal slopes quote the upper product's 3.5" \
    {$code == 0 && abs([figure $output im3_slope] - 3.5) < 0.01 && abs([figure $output im3_slope_lower] - 2.5) < 0.01} "exit $code: $output"

# base drift across the window, at either level
foreach {drift passes level} {0.02 1 quiet -0.02 1 loud 0.08 0 quiet -0.08 0 loud} {
    set bases [expr {$level eq "quiet" ? [list [cases::drifting_base $drift] 0.85] : [list 0.85 [cases::drifting_base $drift]]}]
    lassign [measure [list cases::levels $scratch {4e-5 0.10 0.08 1e-5} $gains {3.0 3.0} {*}$bases]] code output
    set value [figure $output base_drift_mv]
    if {$passes} {
        check "drift of $drift mV at the $level level is read and passes" \
            {$code == 0 && $value ne "" && abs($value - $drift) < 1e-4 && [figure $output iip3_dbm] ne ""} "exit $code, got '$value': $output"
    } else {
        check "drift of $drift mV at the $level level fails the run with no IIP3" \
            {$code != 0 && [figure $output iip3_dbm] eq "" && [string match *moved* $output]} "exit $code: $output"
    }
}

# missing and garbled inputs fail with a message and no figure
set good {cases::levels $folder {4e-5 0.1 0.08 1e-5} {2 3 2.5 4} {3.0 3.0}}
set broken [list \
    "missing quiet waveform"  "$good; file delete \[file join \$folder two_tone_quiet_wave.dat\]" \
    "missing loud waveform"   "$good; file delete \[file join \$folder two_tone_loud_wave.dat\]" \
    "missing gain file"       "$good; file delete \[file join \$folder two_tone_gain.dat\]" \
    "empty waveform file"     "$good; close \[open \[file join \$folder two_tone_loud_wave.dat\] w\]" \
    "levels not apart"        "$good; file copy -force \[file join \$folder two_tone_quiet_wave.dat\] \[file join \$folder two_tone_loud_wave.dat\]" \
    "short window"            {cases::write_wave $folder "cos(\$t)" 0.85 3000; cases::write_wave $folder "cos(\$t)" 0.85 {} two_tone_loud; cases::write_gain $folder {2 3 2.5 4}} \
    "garbled number"          "$good; exec sed -i {100s/ 2\\.\[0-9\]*e-08 / abc /} \[file join \$folder two_tone_quiet_wave.dat\]" \
    "missing column"          "$good; exec sed -i {1s/base/bass/} \[file join \$folder two_tone_loud_wave.dat\]" \
    "nan in the output"       "$good; exec sed -i {200s/\[-0-9.e+\]* *\$/nan /} \[file join \$folder two_tone_quiet_wave.dat\]" \
    "gain missing a product"  "$good; exec sed -i {/^ 2.48/d} \[file join \$folder two_tone_gain.dat\]" \
]
foreach {label script} $broken {
    lassign [measure $script] code output
    check "$label fails with a message" \
        {$code != 0 && [figure $output iip3_dbm] eq "" && [string match *iip3:* $output]} "exit $code: $output"
}

finish
