#!/usr/bin/env tclsh
# IIP3 at two tone levels, IM3 slope and base drift of one two_tone run
# usage: tclsh benches/iip3.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR, else .)

source [file join [file dirname [info script]] two_tone.tcl]

set folder [expr {$argc > 0 ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
if {[catch {two_tone::measure_levels $folder two_tone_quiet two_tone_loud} result]} {
    puts stderr "iip3: $result"
    exit 1
}
foreach {name key format} {
    quiet_tone_dbm quiet_tone_dbm %.3f
    quiet_iip3_dbm quiet_iip3_dbm %.3f
    loud_tone_dbm  loud_tone_dbm  %.3f
    loud_iip3_dbm  loud_iip3_dbm  %.3f
    im3_slope_lower slope_low     %.3f
    im3_slope_upper slope_high    %.3f
    im3_slope      slope          %.3f
    base_drift_mv  drift_mv       %.5f
    iip3_dbm       iip3_dbm       %.3f
} {
    puts [format "%s = $format" $name [dict get $result $key]]
}
