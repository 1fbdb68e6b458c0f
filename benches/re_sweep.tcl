#!/usr/bin/env tclsh
# IIP3 peak and the exponential-law point from the re_sweep bench's files
# usage: tclsh benches/re_sweep.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR, else .)

source [file join [file dirname [info script]] two_tone.tcl]

proc fail {message} {
    puts stderr "re_sweep: $message"
    exit 1
}

set folder [expr {$argc > 0 ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
if {[catch {two_tone::read_table [file join $folder re_sweep_points.dat] {point gm_re re_ohm}} points]} {
    fail $points
}

# IIP3 at every point; nothing is printed until every figure is made
set report {}
set sweep {}
foreach row $points {
    lassign $row point gm_re re_ohm
    set point [expr {int($point)}]
    if {[catch {two_tone::measure $folder re_sweep_$point} result]} {
        fail "point $point: $result"
    }
    set iip3 [dict get $result iip3_dbm]
    lappend report [format "point%d_gm_re = %.4f" $point $gm_re] [format "point%d_re_ohm = %.4f" $point $re_ohm] \
        [format "point%d_iip3_dbm = %.3f" $point $iip3]
    lappend sweep [list $gm_re $iip3]
}
set sweep [lsort -real -index 0 $sweep]

# the peak of a parabola through the best point and its neighbours
set best -1
set index 0
foreach entry $sweep {
    lassign $entry gm_re iip3
    if {$gm_re < 0.6 && ($best < 0 || $iip3 > [lindex $sweep $best 1])} {
        set best $index
    }
    incr index
}
if {$best < 1 || $best + 1 >= [llength $sweep] || [lindex $sweep [expr {$best + 1}] 0] >= 0.6} {
    fail "the IIP3 peak is at the edge of the swept range, so it is not bracketed"
}
lassign [lindex $sweep [expr {$best - 1}]] x1 y1
lassign [lindex $sweep $best] x2 y2
lassign [lindex $sweep [expr {$best + 1}]] x3 y3
set slope_low  [expr {($y2 - $y1) / ($x2 - $x1)}]
set slope_high [expr {($y3 - $y2) / ($x3 - $x2)}]
set curvature  [expr {($slope_high - $slope_low) / ($x3 - $x1)}]
set peak [expr {($x1 + $x2) / 2.0 - $slope_low / (2.0 * $curvature)}]
lappend report [format "peak_gm_re = %.4f" $peak]

# the exponential law, between the two points that bracket gm R_E = 1
set found 0
foreach low [lrange $sweep 0 end-1] high [lrange $sweep 1 end] {
    lassign $low x1 y1
    lassign $high x2 y2
    if {$x1 <= 1.0 && $x2 >= 1.0} {
        lappend report [format "iip3_at_one_dbm = %.3f" [expr {$y1 + ($y2 - $y1) * (1.0 - $x1) / ($x2 - $x1)}]]
        set found 1
        break
    }
}
if {!$found} {
    fail "no two points bracket gm R_E = 1"
}
puts [join $report "\n"]
