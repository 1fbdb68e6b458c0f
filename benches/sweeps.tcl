#!/usr/bin/env tclsh
# Datasheet sweeps at tt, outside CI (make sweeps): IIP3 of the fitted Verilog-A model against tone
# spacing (down to the fit's lowest valid spacing), input power and gm R_E, with the transistors'
# points beside them, and the curves of S11, gain and wake current. Everything is written to
# build/sweeps: fit/ (the model testbench's own run, whose fit the model decks take), runs/ (one
# folder a deck) and the tables spacing.dat, power.dat, re.dat, ac.dat and wake.dat that
# doc/plots.tcl draws. With KEEP=1 the fit and the re_sweep run already in build/sweeps are kept and
# only the decks are run again.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_fit.tcl]

set out [file join $root build sweeps]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 6}]
set carrier 2.44e9

proc fail {message} {
    puts stderr "sweeps: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# EMF amplitude of one tone of P dBm available from 50 ohm
proc emf {dbm} {
    expr {sqrt(8 * 50.0 * 1e-3 * 10 ** ($dbm / 10.0))}
}

# the lines of a written deck up to and including the first that matches, the circuit without its
# sources and analyses
proc circuit {deck pattern} {
    set kept {}
    foreach line [split [slurp $deck] "\n"] {
        lappend kept $line
        if {[regexp $pattern $line]} {
            return [join $kept "\n"]
        }
    }
    fail "$deck has no line matching '$pattern'"
}

# the two-tone part of a deck: tones f_high - spacing and f_high, one window of 1/spacing after
# 25 ns, at two levels; probe is the node whose drift is checked, osdi the model to load if any
proc two_tone_part {spacing quiet_dbm loud_dbm probe osdi} {
    global carrier
    set low [expr {$carrier - $spacing}]
    set window [window $spacing]
    set text "\n.param tone = [format %.6g [emf $quiet_dbm]]\n"
    append text "vtone1 emf mid dc 0 ac 1 sin(0 {tone} [format %.6g $low])\n"
    append text "vtone2 mid 0 dc 0 sin(0 {tone} [format %.6g $carrier])\n"
    append text "rs emf rfin 50\n\n.control\n"
    if {$osdi ne ""} {
        append text "pre_osdi $osdi\n"
    }
    append text "save rfout emf $probe\nset wr_singlescale\nset wr_vecnames\n"
    append text "ac lin 4 [format %.6g [expr {$low - $spacing}]] [format %.6g [expr {$carrier + $spacing}]]\n"
    append text "let gain = mag(v(rfout)/v(emf))\nwrdata run_gain.dat gain\n"
    foreach level {quiet loud} dbm [list $quiet_dbm $loud_dbm] {
        if {$level eq "loud"} {
            append text "destroy all\nalterparam tone = [format %.6g [emf $dbm]]\nreset\n"
        }
        append text "tran 2p [format %.6g [expr {25e-9 + $window}]] 25n 2p\n"
        append text "linearize v(rfout) v($probe)\nlet out = v(rfout)\nlet base = v($probe)\n"
        append text "wrdata run_${level}_wave.dat out base\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# The window holds whole periods of every tone and product: one period of the spacing below 40 MHz,
# and the specification's 25 ns, whole periods of 40 MHz, at 40 MHz and above.
proc window {spacing} {
    expr {$spacing < 40e6 - 1 ? 1.0 / $spacing : 25e-9}
}

# one folder a deck under runs/
proc add_run {name text} {
    global out runs
    set folder [file join $out runs $name]
    file mkdir $folder
    spit [file join $folder run.sp] $text
    lappend runs $folder
}

# IIP3 at both levels of a run, or an empty list with the reason printed
proc measured {name spacing} {
    global out carrier
    set folder [file join $out runs $name]
    set two_tone::tone_low [expr {$carrier - $spacing}]
    set two_tone::tone_high $carrier
    set two_tone::window [window $spacing]
    set values {}
    foreach level {quiet loud} {
        if {[catch {two_tone::measure $folder run_$level run} result]} {
            puts stderr "sweeps: $name $level: $result"
            return {}
        }
        lappend values [dict get $result tone_dbm] [dict get $result iip3_dbm] \
            [dict get $result im3_low_dbm] [dict get $result im3_high_dbm] [dict get $result drift_mv]
    }
    return $values
}

# fit at tt by the model testbench itself
set keep [expr {[info exists env(KEEP)] && $env(KEEP) eq "1"}]
set fit_out [file join $out fit]
if {$keep} {
    file delete -force [file join $out runs]
    set text [slurp [file join $out fit.txt]]
} else {
    file delete -force $out
    file mkdir $out
    if {[catch {exec signoff sim [file join $root signoff lna.toml] model --corner tt --out $fit_out 2>@1} text]} {
        fail "the model testbench did not run: $text"
    }
    spit [file join $out fit.txt] $text
}
puts $text
if {![regexp -line {lowest_spacing_mhz=([0-9.]+)} $text -> lowest_mhz]} {
    fail "the model testbench printed no lowest_spacing_mhz"
}
set fit [file join $fit_out spec model tt]
set init [file join $fit_out spice]
set parameters {}
foreach word [lrange [string trim [slurp [file join $fit model_parameters.txt]]] 3 end] {
    lassign [split $word =] key value
    dict set parameters $key $value
}
fit::read_choke [file join $root circuits coils.spice]
set model_circuit [circuit [file join $fit model_two_tone.sp] {^\.model lna_fitted }]
set transistor_circuit [circuit [file join $fit two_tone.sp] {^xload }]
set osdi [file join $fit lna.osdi]

# spacings at or above the lowest valid one, whose windows are whole numbers of 2 ps steps
set spacings {}
foreach spacing {10e6 13.3333333333e6 20e6 40e6 80e6 160e6} {
    if {$spacing >= $lowest_mhz * 1e6} {
        lappend spacings $spacing
    }
}
set runs {}
foreach spacing $spacings {
    set tag [format %.2f [expr {$spacing / 1e6}]]
    add_run model_spacing_$tag "$model_circuit\n[two_tone_part $spacing -40 -30 nlna#loop $osdi]"
    if {abs($spacing - 40e6) > 1} {
        add_run transistors_spacing_$tag "$transistor_circuit\n[two_tone_part $spacing -40 -30 xlna.b {}]"
    }
}
foreach pair {{-50 -45} {-40 -35} {-30 -25} {-20 -15}} {
    lassign $pair quiet loud
    add_run model_power_[expr {-$quiet}] "$model_circuit\n[two_tone_part 40e6 $quiet $loud nlna#loop $osdi]"
}
add_run transistors_power_35 "$transistor_circuit\n[two_tone_part 40e6 -35 -25 xlna.b {}]"

# gm R_E of the model as the gm_re row takes it from transistors, at DC: a1 (R_LF + R_DC of the choke).
# R_LF is set for each target; the 40 MHz figure that the model testbench prints is lower, because
# C_LF shunts R_LF there.
set re_points {}
foreach target {0.15 0.22 0.26 0.30 0.33 0.36 0.40 0.45 0.50 0.65 0.80 1.00 1.10} {
    set low [expr {$target / [dict get $parameters a1] - [dict get $parameters r_dc]}]
    set line [regsub { r_lf=\S+} [fit::model_line lna_fitted $parameters] " r_lf=[format %.6g $low]"]
    set text [regsub -line {^\.model lna_fitted .*$} $model_circuit $line]
    add_run model_re_$target "$text\n[two_tone_part 40e6 -40 -30 nlna#loop $osdi]"
    lappend re_points $target
}

# S11 and gain against frequency on the transistors
set ac_deck "$transistor_circuit\n\nvsrc emf 0 dc 0 ac 1\nrs emf rfin 50\n\n.control\nsave rfin rfout emf\n"
append ac_deck "set wr_singlescale\nset wr_vecnames\nac lin 201 1.5g 3.5g\n"
append ac_deck "let s11_db = db(2*v(rfin)/v(emf) - 1)\nlet gain_db = db(v(rfout)/v(rfin))\n"
append ac_deck "wrdata run_ac.dat s11_db gain_db\n.endc\n.end\n"
add_run transistors_ac $ac_deck

# every deck, JOBS at a time, each ngspice on one thread
set list [file join $out runs.txt]
spit $list "[join $runs \n]\n"
if {[catch {exec sh -c "xargs -P $jobs -I @ sh -c 'cd @ && SPICE_USERINIT_DIR=$init ngspice -b run.sp > run.log 2>&1 || echo \"failed: @\"' < $list" 2>@1} text] || [string match *failed:* $text]} {
    puts stderr $text
    fail "some decks failed; see run.log in each folder under [file join $out runs]"
}

# tables
set transistor_fit {}
set two_tone::tone_low 2.40e9
set two_tone::tone_high 2.44e9
set two_tone::window ""
foreach level {quiet loud} {
    set result [two_tone::measure $fit two_tone_$level two_tone]
    lappend transistor_fit [dict get $result tone_dbm] [dict get $result iip3_dbm] \
        [dict get $result im3_low_dbm] [dict get $result im3_high_dbm] [dict get $result drift_mv]
}

set table "# spacing_mhz model_quiet model_loud transistors_quiet transistors_loud (IIP3, dBm; -40 and -30 dBm per tone), then the largest base drift of each across its window, mV\n"
foreach spacing $spacings {
    set tag [format %.2f [expr {$spacing / 1e6}]]
    set model [measured model_spacing_$tag $spacing]
    set transistors [expr {abs($spacing - 40e6) > 1 ? [measured transistors_spacing_$tag $spacing] : $transistor_fit}]
    set row [list $tag]
    set drifts {}
    foreach values [list $model $transistors] {
        if {$values eq ""} {
            lappend row NaN NaN
            lappend drifts NaN
        } else {
            lappend row [format %.3f [lindex $values 1]] [format %.3f [lindex $values 6]]
            lappend drifts [format %.4f [expr {max(abs([lindex $values 4]), abs([lindex $values 9]))}]]
        }
    }
    set row [concat $row $drifts]
    append table "[join $row { }]\n"
}
spit [file join $out spacing.dat] $table

set table "# tone_dbm iip3_dbm im3_low_dbm im3_high_dbm drift_mv source (input-referred, 40 MHz spacing; drift of the base across the window)\n"
foreach quiet {50 40 30 20} {
    set values [measured model_power_$quiet 40e6]
    foreach {tone iip3 low high drift} $values {
        append table [format "%.3f %.3f %.3f %.3f %.4f model\n" $tone $iip3 $low $high $drift]
    }
}
foreach {tone iip3 low high drift} [concat $transistor_fit [measured transistors_power_35 40e6]] {
    append table [format "%.3f %.3f %.3f %.3f %.4f transistors\n" $tone $iip3 $low $high $drift]
}
spit [file join $out power.dat] $table

if {$keep} {
    set text [slurp [file join $out re_sweep.txt]]
} elseif {[catch {exec signoff sim [file join $root signoff lna.toml] re_sweep --corner tt --out [file join $out re_sweep] 2>@1} text]} {
    fail "the re_sweep testbench did not run: $text"
} else {
    spit [file join $out re_sweep.txt] $text
}
set table "# gm_re iip3_dbm source (-30 dBm per tone, 40 MHz spacing)\n"
foreach target $re_points {
    set values [measured model_re_$target 40e6]
    if {$values ne ""} {
        append table [format "%.4f %.3f model\n" $target [lindex $values 6]]
    }
}
foreach {whole point gm_re} [regexp -all -inline {point(\d+)_gm_re ?= ?([0-9.]+)} $text] {
    if {[regexp "point${point}_iip3_dbm ?= ?(\[-0-9.\]+)" $text -> iip3]} {
        append table [format "%.4f %.3f transistors\n" $gm_re $iip3]
    }
}
spit [file join $out re.dat] $table

file copy -force [file join $out runs transistors_ac run_ac.dat] [file join $out ac.dat]
file copy -force [file join $fit model_wake.dat] [file join $out wake.dat]
puts "sweeps: tables in $out"
puts [slurp [file join $out spacing.dat]]
puts [slurp [file join $out power.dat]]
puts [slurp [file join $out re.dat]]
