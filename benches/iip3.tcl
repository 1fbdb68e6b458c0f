#!/usr/bin/env tclsh
# IIP3 and base drift of one two_tone run
# usage: tclsh benches/iip3.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR, else .)

source [file join [file dirname [info script]] two_tone.tcl]

set folder [expr {$argc > 0 ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
if {[catch {two_tone::measure $folder} result]} {
    puts stderr "iip3: $result"
    exit 1
}
puts [format "tone_dbm = %.3f" [dict get $result tone_dbm]]
puts [format "base_drift_mv = %.5f" [dict get $result drift_mv]]
puts [format "iip3_low_dbm = %.3f" [dict get $result iip3_low_dbm]]
puts [format "iip3_high_dbm = %.3f" [dict get $result iip3_high_dbm]]
puts [format "iip3_dbm = %.3f" [dict get $result iip3_dbm]]
