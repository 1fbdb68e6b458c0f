# Synthetic two_tone bench outputs with known answers, written the way the bench's wrdata writes them.
# Sourced by tests/test_iip3.tcl; every case is made afresh in a temporary folder.

namespace eval cases {
    variable start 25e-9
    variable step  5e-12
    variable count 5000
    variable pi    [expr {acos(-1)}]
}

# out and base are Tcl expressions in t
proc cases::write_wave {folder out base {rows {}} {name two_tone_quiet}} {
    variable start
    variable step
    variable count
    variable pi
    if {$rows eq ""} {
        set rows [expr {$count + 1}]
    }
    set handle [open [file join $folder ${name}_wave.dat] w]
    puts $handle " time            out             base           "
    for {set index 0} {$index < $rows} {incr index} {
        set t [expr {$start + $index * $step}]
        puts $handle [format " %.8e %.12e %.12e " $t [expr $out] [expr $base]]
    }
    close $handle
}

proc cases::write_gain {folder gains {name two_tone}} {
    set handle [open [file join $folder ${name}_gain.dat] w]
    puts $handle " frequency       gain           "
    foreach frequency {2.36e9 2.40e9 2.44e9 2.48e9} gain $gains {
        puts $handle [format " %.8e %.8e " $frequency $gain]
    }
    close $handle
}

# a memoryless cubic behind a matched 50 ohm source: x = EMF/2, out = a1 x + a3 x^3,
# at EMF and at an EMF 10 dB louder
proc cases::cubic {folder emf a1 a3} {
    variable pi
    foreach name {two_tone_quiet two_tone_loud} scale {1.0 3.16227766} {
        set x "($emf * $scale / 2.0) * (cos(2*$pi*2.40e9*\$t) + cos(2*$pi*2.44e9*\$t))"
        write_wave $folder "$a1 * $x + $a3 * pow($x, 3)" 0.85 {} $name
    }
    write_gain $folder [lrepeat 4 [expr {$a1 / 2.0}]]
}

# IIP3 of that cubic in dBm of available power: EMF amplitude at the intercept is sqrt(16 a1 / 3 |a3|)
proc cases::cubic_iip3 {a1 a3} {
    set emf_squared [expr {16.0 * $a1 / (3.0 * abs($a3))}]
    return [expr {10.0 * log10($emf_squared / 400.0 / 1e-3)}]
}

# four tones of given amplitudes at 2.36, 2.40, 2.44 and 2.48 GHz
proc cases::tones {folder amplitudes gains {base 0.85} {name two_tone_quiet} {gain_name two_tone}} {
    variable pi
    set terms {}
    foreach frequency {2.36e9 2.40e9 2.44e9 2.48e9} amplitude $amplitudes phase {0.3 1.1 -0.7 2.0} {
        lappend terms "$amplitude * cos(2*$pi*$frequency*\$t + $phase)"
    }
    write_wave $folder [join $terms " + "] $base {} $name
    write_gain $folder $gains $gain_name
}

# both levels: the quiet one as given, the loud one with tones 10 dB up and each product
# raised by its slope times 10 dB
proc cases::levels {folder amplitudes gains slopes {quiet_base 0.85} {loud_base 0.85}} {
    lassign $amplitudes low1 fund1 fund2 high1
    lassign $slopes slope_low slope_high
    set loud [list [expr {$low1 * pow(10.0, $slope_low / 2.0)}] [expr {$fund1 * sqrt(10.0)}] \
        [expr {$fund2 * sqrt(10.0)}] [expr {$high1 * pow(10.0, $slope_high / 2.0)}]]
    tones $folder $amplitudes $gains $quiet_base two_tone_quiet
    tones $folder $loud $gains $loud_base two_tone_loud
    return $loud
}

# the answer, computed here from the definition
proc cases::tones_iip3 {amplitudes gains} {
    set powers {}
    foreach amplitude $amplitudes gain $gains {
        set emf [expr {$amplitude / $gain}]
        lappend powers [expr {10.0 * log10($emf * $emf / 400.0 / 1e-3)}]
    }
    lassign $powers low1 fund1 fund2 high1
    return [expr {min((2.0 * $fund1 + $fund2 - $low1) / 2.0, ($fund1 + 2.0 * $fund2 - $high1) / 2.0)}]
}

# a base that carries the 40 MHz beat and the carrier, plus a ramp of drift_mv across the window
proc cases::drifting_base {drift_mv} {
    variable pi
    variable start
    return "0.85 + 1e-3*cos(2*$pi*40e6*\$t) + 2e-4*sin(2*$pi*2.44e9*\$t) + $drift_mv*1e-3*(\$t - $start)/25e-9"
}

# one re_sweep point: equal tones 0.1 V at a gain of 3, IM3 products set for the IIP3 given
proc cases::sweep_point {folder index iip3} {
    set gain 3.0
    set tone 0.1
    set emf [expr {$tone / $gain}]
    set tone_dbm [expr {10.0 * log10($emf * $emf / 400.0 / 1e-3)}]
    set im3_dbm [expr {3.0 * $tone_dbm - 2.0 * $iip3}]
    set im3 [expr {$gain * sqrt(400.0 * 1e-3 * pow(10.0, $im3_dbm / 10.0))}]
    tones $folder [list $im3 $tone $tone $im3] [lrepeat 4 $gain] 0.85 re_sweep_$index re_sweep_$index
}

# a re_sweep folder: points {gm_re iip3 ...}, written to the points file in the order given
proc cases::sweep {folder points} {
    set handle [open [file join $folder re_sweep_points.dat] w]
    puts $handle " point scale gm_re re_ohm"
    set index 0
    foreach {gm_re iip3} $points {
        puts $handle [format " %d 1.0 %.6f 0.475" $index $gm_re]
        sweep_point $folder $index $iip3
        incr index
    }
    close $handle
}
