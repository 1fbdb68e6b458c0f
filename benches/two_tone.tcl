# Two-tone IIP3 and base drift from the files that the two_tone and re_sweep benches write.
# NAME_wave.dat: time out base, uniform steps over one coherent window (wrdata with vector names)
# GAIN_gain.dat: frequency gain, |v(out)/EMF| at 2.36, 2.40, 2.44 and 2.48 GHz (GAIN defaults to NAME)

namespace eval two_tone {
    variable tone_low   2.40e9
    variable tone_high  2.44e9
    variable source_ohm 50.0
    variable drift_limit_mv 0.05
    # the coherent window; empty is one period of the spacing, the specification's 25 ns at 40 MHz
    variable window ""
}

proc two_tone::read_table {path wanted {least 4}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set names [lindex $lines 0]
    set columns {}
    foreach name $wanted {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "$path has no column '$name' (header: [string range $names 0 80])"
        }
        lappend columns $index
    }
    set table {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row has [llength $line] fields, not [llength $names]"
        }
        set values {}
        foreach index $columns {
            set value [lindex $line $index]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path line $row: '$value' is not a number"
            }
            lappend values $value
        }
        lappend table $values
    }
    if {[llength $table] < $least} {
        error "$path holds [llength $table] rows, too few"
    }
    return $table
}

# amplitude of one frequency over a whole number of its periods
proc two_tone::amplitude {times values frequency} {
    set pi2f [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imag 0.0
    foreach t $times y $values {
        set real [expr {$real + $y * cos($pi2f * $t)}]
        set imag [expr {$imag - $y * sin($pi2f * $t)}]
    }
    return [expr {2.0 * hypot($real, $imag) / [llength $values]}]
}

# available source power in dBm that gives this output amplitude through this gain
proc two_tone::dbm {peak_volts gain} {
    variable source_ohm
    set emf [expr {$peak_volts / $gain}]
    return [expr {10.0 * log10($emf * $emf / (8.0 * $source_ohm) / 1e-3)}]
}

# a dict of tone_dbm, drift_mv, iip3_low_dbm, iip3_high_dbm and iip3_dbm; an error on bad input or drift
proc two_tone::measure {folder {name two_tone} {gain_name ""}} {
    variable tone_low
    variable tone_high
    variable drift_limit_mv
    variable window
    if {$gain_name eq ""} {
        set gain_name $name
    }

    # gains at the tones and the products
    set spacing [expr {$tone_high - $tone_low}]
    set frequencies [list [expr {$tone_low - $spacing}] $tone_low $tone_high [expr {$tone_high + $spacing}]]
    set gain_rows [read_table [file join $folder ${gain_name}_gain.dat] {frequency gain}]
    set gains {}
    foreach frequency $frequencies {
        set found {}
        foreach row $gain_rows {
            if {abs([lindex $row 0] - $frequency) < 1e-6 * $frequency} {
                set found [lindex $row 1]
            }
        }
        if {$found eq "" || $found <= 0} {
            error "${gain_name}_gain.dat has no positive gain at [expr {$frequency / 1e9}] GHz"
        }
        lappend gains $found
    }

    # coherent window
    set rows [read_table [file join $folder ${name}_wave.dat] {time out base}]
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    set span [expr {$window eq "" ? 1.0 / $spacing : $window}]
    set count [expr {round($span / $step)}]
    if {$step <= 0 || abs($count * $step - $span) > 1e-3 * $step} {
        error "time step $step s does not divide the [expr {$span * 1e9}] ns window"
    }
    if {[llength $rows] < $count + 1} {
        error "${name}_wave.dat holds [llength $rows] samples, fewer than one window ($count + 1)"
    }
    set times {}
    set outputs {}
    foreach row [lrange $rows 0 [expr {$count - 1}]] {
        if {abs([lindex $row 0] - [lindex $rows 0 0] - [llength $times] * $step) > 1e-3 * $step} {
            error "time steps are not uniform near [lindex $row 0] s"
        }
        lappend times [lindex $row 0]
        lappend outputs [lindex $row 1]
    }

    # every tone is periodic in the window, so only drift survives end minus start
    set drift_mv [expr {1e3 * ([lindex $rows $count 2] - [lindex $rows 0 2])}]
    if {abs($drift_mv) > $drift_limit_mv} {
        error [format "the base moved %.4f mV across the window, over %.2f mV, so the IM3 bins hold bias drift" $drift_mv $drift_limit_mv]
    }

    set powers {}
    foreach frequency $frequencies gain $gains {
        lappend powers [dbm [amplitude $times $outputs $frequency] $gain]
    }
    lassign $powers im3_low fund_low fund_high im3_high
    set iip3_low  [expr {(2.0 * $fund_low + $fund_high - $im3_low) / 2.0}]
    set iip3_high [expr {($fund_low + 2.0 * $fund_high - $im3_high) / 2.0}]
    return [dict create tone_dbm [expr {($fund_low + $fund_high) / 2.0}] drift_mv $drift_mv \
        im3_low_dbm $im3_low im3_high_dbm $im3_high \
        iip3_low_dbm $iip3_low iip3_high_dbm $iip3_high iip3_dbm [expr {min($iip3_low, $iip3_high)}]]
}

# two runs of the same bench 10 dB apart: each level's IIP3, the IM3 slopes and the worst of both
proc two_tone::measure_levels {folder quiet loud {gain_name two_tone}} {
    set first [measure $folder $quiet $gain_name]
    set second [measure $folder $loud $gain_name]
    set step [expr {[dict get $second tone_dbm] - [dict get $first tone_dbm]}]
    if {$step < 3.0} {
        error [format "the two levels are %.2f dB apart, too close for a slope" $step]
    }
    set result [dict create \
        quiet_tone_dbm [dict get $first tone_dbm] loud_tone_dbm [dict get $second tone_dbm] \
        quiet_iip3_dbm [dict get $first iip3_dbm] loud_iip3_dbm [dict get $second iip3_dbm] \
        drift_mv [expr {abs([dict get $first drift_mv]) > abs([dict get $second drift_mv]) ? [dict get $first drift_mv] : [dict get $second drift_mv]}]]
    foreach product {low high} {
        set rise [expr {[dict get $second im3_${product}_dbm] - [dict get $first im3_${product}_dbm]}]
        dict set result slope_${product} [expr {$rise / $step}]
    }

    # the product that sets the worst IIP3 at either level gives the slope quoted
    set worst {}
    foreach run [list $first $second] {
        foreach product {low high} {
            set iip3 [dict get $run iip3_${product}_dbm]
            if {$worst eq "" || $iip3 < [lindex $worst 0]} {
                set worst [list $iip3 $product]
            }
        }
    }
    lassign $worst iip3 product
    dict set result slope [dict get $result slope_$product]
    dict set result iip3_dbm $iip3
    return $result
}
