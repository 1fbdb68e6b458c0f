# Cases for the model fit's tests (tests/test_model_fit.tcl): tables written from known circuits, in
# the form that the model testbench's block simulations write them.

namespace eval cases {}

# an ngspice-style table: a header of names, then rows
proc cases::write_table {path names rows} {
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach row $rows {
        set words {}
        foreach value $row {
            lappend words [format %.12e $value]
        }
        puts $handle [join $words " "]
    }
    close $handle
}

# an ideal exponential junction, i = i_s exp(v_be / v_t), over +-span about v0 in 41 points
proc cases::exponential {path i_s v_t v0 span} {
    set rows {}
    for {set k -20} {$k <= 20} {incr k} {
        set v [expr {$v0 + $span * $k / 20.0}]
        lappend rows [list $v [expr {$i_s * exp($v / $v_t)}]]
    }
    write_table $path {v_be i_e} $rows
}

# a parallel G, C, L output tank beside a load of conductance g_load, as model_output.dat
proc cases::output_tank {path g c l g_load} {
    set pi [expr {acos(-1)}]
    set rows {}
    foreach f {2.36e9 2.40e9 2.44e9 2.48e9 2.52e9} {
        set w [expr {2 * $pi * $f}]
        set y_re [expr {$g + $g_load}]
        set y_im [expr {$w * $c - 1.0 / ($w * $l)}]
        set mag2 [expr {$y_re ** 2 + $y_im ** 2}]
        lappend rows [list $f [expr {$y_re / $mag2}] [expr {-$y_im / $mag2}] $g_load 0.0]
    }
    write_table $path {frequency zout_re zout_im load_re load_im} $rows
}

# {f re im} rows of a series resistance and a parallel tank
proc cases::base_rows {frequencies r_b g c l} {
    set pi [expr {acos(-1)}]
    set rows {}
    foreach f $frequencies {
        set w [expr {2 * $pi * $f}]
        set y_im [expr {$w * $c - 1.0 / ($w * $l)}]
        set mag2 [expr {$g ** 2 + $y_im ** 2}]
        lappend rows [list $f [expr {$r_b + $g / $mag2}] [expr {-$y_im / $mag2}]]
    }
    return $rows
}

# {step re im} rows of a junction of conductance g and capacitance c0 + c1 u, u = -step, at f
proc cases::charge_rows {f g c0 c1} {
    set pi [expr {acos(-1)}]
    set rows {}
    foreach step {-10e-3 -5e-3 0.0 5e-3 10e-3} {
        set u [expr {-$step}]
        lappend rows [list $step $g [expr {2 * $pi * $f * ($c0 + $c1 * $u)}]]
    }
    return $rows
}

# a core current that settles as 1 - exp(-t / tau) after en rises at t_on, as model_wake.dat
proc cases::wake_run {path final tau t_on i_off threshold} {
    set rows {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-9}]
        if {$t < $t_on} {
            lappend rows [list $t 0.0 $i_off 0.0]
        } else {
            set current [expr {$final * (1 - exp(-($t - $t_on) / $tau))}]
            lappend rows [list $t $current [expr {$i_off + $current}] [expr {2 * $threshold}]]
        }
    }
    write_table $path {time i_in i_vdd en_level} $rows
}
