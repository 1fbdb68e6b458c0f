#!/usr/bin/env tclsh
# Tests of the model fit (benches/model_fit.tcl) on tables written from known circuits, and on
# missing or garbled tables, which must fail.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model_fit.tcl]
source [file join $here cases model_fit_cases.tcl]
source [file join $here harness.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-fit-test-[pid]]
file delete -force $scratch
file mkdir $scratch
fit::read_choke [file join $root circuits coils.spice]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance}
}

# junction: an ideal exponential gives a1 = I/V_T, a2 = I/(2 V_T^2), a3 = I/(6 V_T^3)
set v_t 0.025852
set v0 0.78
set i_s [expr {0.5e-3 / exp($v0 / $v_t)}]
cases::exponential [file join $scratch junction.dat] $i_s $v_t $v0 10e-3
set fitted [fit::junction [two_tone::read_table [file join $scratch junction.dat] {v_be i_e}] $v0]
set i 0.5e-3
check "exponential: i_bias within 0.1%" {[near [dict get $fitted i_bias] $i 1e-3]} $fitted
check "exponential: a1 = I/V_T within 0.5%" {[near [dict get $fitted a1] [expr {$i / $v_t}] 5e-3]} $fitted
check "exponential: a2 = I/(2 V_T^2) within 1%" {[near [dict get $fitted a2] [expr {$i / (2 * $v_t ** 2)}] 1e-2]} $fitted
check "exponential: a3 = I/(6 V_T^3) within 3%" {[near [dict get $fitted a3] [expr {$i / (6 * $v_t ** 3)}] 3e-2]} $fitted

# twice the current through the same V_T doubles every coefficient; half the V_T is caught too
cases::exponential [file join $scratch junction2.dat] [expr {2 * $i_s}] $v_t $v0 10e-3
set doubled [fit::junction [two_tone::read_table [file join $scratch junction2.dat] {v_be i_e}] $v0]
check "doubled current doubles a1 and a3" \
    {[near [dict get $doubled a1] [expr {2 * [dict get $fitted a1]}] 1e-3] && [near [dict get $doubled a3] [expr {2 * [dict get $fitted a3]}] 1e-3]} $doubled
cases::exponential [file join $scratch junction3.dat] [expr {0.5e-3 / exp($v0 / ($v_t / 2))}] [expr {$v_t / 2}] $v0 10e-3
set steep [fit::junction [two_tone::read_table [file join $scratch junction3.dat] {v_be i_e}] $v0]
check "half the V_T doubles a1" {[near [dict get $steep a1] [expr {2 * [dict get $fitted a1]}] 1e-2]} $steep

# output: a parallel tank beside the load
cases::output_tank [file join $scratch output.dat] 2e-3 1.05e-12 4e-9 1e-3
set output [fit::output [two_tone::read_table [file join $scratch output.dat] {frequency zout_re zout_im load_re load_im} 3]]
check "output tank: G, C and L within 0.1%" \
    {[near [dict get $output g_out] 2e-3 1e-3] && [near [dict get $output c_out] 1.05e-12 1e-3] && [near [dict get $output l_out] 4e-9 1e-3]} $output

# base side: series resistance and tank, fitted at the carrier and its harmonic
set carrier [cases::base_rows {2.40e9 2.44e9 2.48e9} 0.14 0.76 4.2e-10 1.05e-11]
set harmonic [cases::base_rows {4.80e9 4.88e9 4.96e9} 0.14 0.76 4.2e-10 1.05e-11]
set base [fit::base $carrier $harmonic]
check "base side: R_B within 1% and the tank within 0.1%" \
    {[near [dict get $base r_b] 0.14 1e-2] && [near [dict get $base g_t] 0.76 1e-3] && [near [dict get $base c_t] 4.2e-10 1e-3] && [near [dict get $base l_t] 1.05e-11 1e-3]} $base

# junction charge: a capacitance that rises with the excursion
set charge [fit::charge [cases::charge_rows 2.44e9 21e-3 0.25e-12 2e-12] 2.44e9]
check "charge: q1 = C0 and q2 = C1/2 within 0.1%" \
    {[near [dict get $charge q1] 0.25e-12 1e-3] && [near [dict get $charge q2] 1e-12 1e-3] && abs([dict get $charge q3]) < 1e-15} $charge

# alpha: 0.98 over the whole emitter current, with a charge of a fifth of the conductance at the carrier
set w [expr {2 * $fit::pi * 2.44e9}]
set alpha [fit::alpha {49.0 0.0} {50.0 0.0} 2.44e9 [dict create a1 20e-3 q1 [expr {0.2 * 20e-3 / $w}]]]
check "alpha: the conduction current's share, 0.98 x sqrt(1.04)" {[near $alpha [expr {0.98 * sqrt(1.04)}] 1e-6]} $alpha
check "alpha far from one fails" {[catch {fit::alpha {20.0 0.0} {50.0 0.0} 2.44e9 [dict create a1 20e-3 q1 0.0]}] == 1} ""

# baseband: a known network behind the choke is found again, down to the lowest spacing given
set known [dict create c_c 8e-12 g_x 1.4e-4 c_x 0.12e-12 r_b 0.14 g_t 0.76 c_t 4.2e-10 l_t 1.05e-11 \
    r_lf 14.6 c_lf 34e-12 c_loop 3e-8 r_loop $fit::r_loop]
set rows {}
foreach f {0.5e6 1e6 2e6 5e6 10e6 20e6 50e6 100e6 200e6} {
    lappend rows [concat $f [fit::seen $f $known]]
}
lassign [fit::baseband_range $rows [dict remove $known r_lf c_lf c_loop]] lowest worst found
check "baseband: R_LF within 1%" {[near [dict get $found r_lf] 14.6 1e-2]} $found
check "baseband: lowest valid spacing is the lowest point, 0.5 MHz" {abs($lowest - 0.5e6) < 1} "lowest $lowest"

# the same with what the junction sees 5% off below 5 MHz: the valid range starts at 5 MHz
set bent {}
foreach row $rows {
    lassign $row f re im
    if {$f < 5e6} {
        set re [expr {$re * 1.05}]
    }
    lappend bent [list $f $re $im]
}
lassign [fit::baseband_range $bent [dict remove $known r_lf c_lf c_loop]] lowest worst found
check "baseband: a 5% miss below 5 MHz moves the lowest valid spacing to 5 MHz" {abs($lowest - 5e6) < 1} "lowest $lowest"

# wake: a settling of one time constant
cases::wake_run [file join $scratch wake.dat] 0.5e-3 0.1e-6 0.2e-6 20e-9 0.6
set wake [fit::wake [two_tone::read_table [file join $scratch wake.dat] {time i_in i_vdd en_level}] 0.5e-3 0.6]
check "wake: tau within 2%" {[near [dict get $wake tau] 0.1e-6 2e-2]} $wake
check "wake: power-down current read" {[near [dict get $wake i_off] 20e-9 1e-6]} $wake

# missing and garbled input fails
proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}
check "a missing table fails" {[fails {two_tone::read_table [file join $scratch none.dat] {v_be i_e}}]} ""
set handle [open [file join $scratch garbled.dat] w]
puts $handle "v_be i_e\n0.77 4.1e-4\n0.775 nan\n0.78 5e-4\n0.785 6e-4\n0.79 7e-4"
close $handle
check "a table with nan fails" {[fails {two_tone::read_table [file join $scratch garbled.dat] {v_be i_e}}]} ""
set handle [open [file join $scratch short.dat] w]
puts $handle "v_be i_e\n0.77 4.1e-4\n0.775 4.5e-4 9\n0.78 5e-4\n0.785 6e-4"
close $handle
check "a row with a field too many fails" {[fails {two_tone::read_table [file join $scratch short.dat] {v_be i_e}}]} ""
check "a table without the column asked for fails" {[fails {two_tone::read_table [file join $scratch output.dat] {v_be i_e}}]} ""
check "a junction sweep of five points fails" {[fails {fit::junction [lrange [two_tone::read_table [file join $scratch junction.dat] {v_be i_e}] 0 4] $v0]}]} ""
check "a junction with no forward current fails" {[fails {fit::junction [lmap row [two_tone::read_table [file join $scratch junction.dat] {v_be i_e}] {list [lindex $row 0] [expr {-[lindex $row 1]}]}] $v0]}]} ""
check "an output that is no tank fails" {[fails {fit::output [lmap row [two_tone::read_table [file join $scratch output.dat] {frequency zout_re zout_im load_re load_im} 3] {lreplace $row 2 2 [expr {-[lindex $row 2]}]}]}]} ""
check "a wake run where en never rises fails" {[fails {fit::wake [lmap row [two_tone::read_table [file join $scratch wake.dat] {time i_in i_vdd en_level}] {lreplace $row 3 3 0.0}] 0.5e-3 0.6]}]} ""
check "a coil file without the choke fails" {[fails {fit::read_choke [file join $scratch output.dat]}]} ""
fit::read_choke [file join $root circuits coils.spice]

finish
