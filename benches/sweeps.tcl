#!/usr/bin/env tclsh
# Datasheet sweeps of the model and the transistors: IIP3 against tone spacing, input power and gm R_E (make sweeps)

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

# the lines of a written deck up to and including the first that matches: the circuit without its
# sources and analyses, for the deck of S11 and gain against frequency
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

# Replaces each pattern of a deck by its text, and fails unless the pattern is found as many times
# as expected, so a change to the bench's deck stops the sweep instead of going unseen.
proc substitute {deck text changes} {
    foreach {pattern count replacement} $changes {
        set replacement [string map {\\ \\\\ & \\&} $replacement]
        set found [regsub -all -line -- $pattern $text $replacement text]
        if {$found != $count} {
            fail "$deck: '$pattern' found $found times, not $count"
        }
    }
    return $text
}

# A two-tone deck as the model testbench wrote it (two_tone.sp or model_two_tone.sp, from the
# two_tone testbench), with its tones, levels and window moved: tones at 2.44 GHz - spacing and
# 2.44 GHz, quiet and loud dBm per tone, the window after its 25 ns start, and its files named run_*.
proc retuned {deck prefix spacing quiet_dbm loud_dbm} {
    global carrier
    set osdi [file join [file dirname $deck] lna.osdi]
    set low [expr {$carrier - $spacing}]
    set stop [expr {25e-9 + [window $spacing]}]
    set title [format "suture-lna sweeps: %s two-tone deck with tones at %.5g and 2.44 GHz, %g and %g dBm per tone, one %g ns window after 25 ns" \
        [expr {$prefix eq "model" ? "the model's" : "the transistors'"}] [expr {$low / 1e9}] $quiet_dbm $loud_dbm [expr {[window $spacing] * 1e9}]]
    set changes [list \
        {^suture-lna (model )?two_tone: .*$} 1 $title \
        {^\.param tone = \S+$} 1 ".param tone = [format %.10g [emf $quiet_dbm]]" \
        {^alterparam tone = \S+$} 1 "alterparam tone = [format %.10g [emf $loud_dbm]]" \
        {sin\(0 \{tone\} 2\.40g\)} 1 "sin(0 {tone} [format %.10g $low])" \
        {^ac lin 4 2\.36g 2\.48g$} 1 "ac lin 4 [format %.10g [expr {$low - $spacing}]] [format %.10g [expr {$carrier + $spacing}]]" \
        {^tran 2p 50n 25n 2p$} 2 "tran 2p [format %.10g $stop] 25n 2p" \
        "^wrdata ${prefix}_" 3 "wrdata run_" \
        {^pre_osdi lna\.osdi$} [expr {$prefix eq "model"}] "pre_osdi $osdi"]
    return [substitute $deck [slurp $deck] $changes]
}

# The window holds whole periods of every tone and product: one period of the spacing below 40 MHz,
# and the specification's 25 ns, whole periods of 40 MHz, at 40 MHz and above.
proc window {spacing} {
    expr {$spacing < 40e6 - 1 ? 1.0 / $spacing : 25e-9}
}

# one folder a deck under runs/, run with the spinit of the model testbench's run at its corner
proc add_run {name text corner} {
    global out runs
    set folder [file join $out runs $name]
    file mkdir $folder
    spit [file join $folder run.sp] $text
    lappend runs "$folder [file join $out fit_$corner spice]"
}

# IIP3 at both levels of a run, or an empty list with the reason printed
# The testbenches void a run whose base moves by more than 0.05 mV across the window. Here the
# drift is kept in the tables instead, up to 1 mV, because the model's loop node moves by more than
# that at the loudest levels, where the rectified junction current shifts its bias.
set two_tone::drift_limit_mv 1.0
proc measured {name spacing} {
    global out carrier
    if {[catch {levels [file join $out runs $name] run [expr {$carrier - $spacing}] [window $spacing]} values]} {
        puts stderr "sweeps: $name: $values"
        return {}
    }
    return $values
}

# tone, IIP3, both IM3 products and drift at the quiet and then the loud level of the files PREFIX_*
proc levels {folder prefix low window} {
    global carrier
    set two_tone::tone_low $low
    set two_tone::tone_high $carrier
    set two_tone::window $window
    set values {}
    foreach level {quiet loud} {
        set result [two_tone::measure $folder ${prefix}_$level $prefix]
        lappend values [dict get $result tone_dbm] [dict get $result iip3_dbm] \
            [dict get $result im3_low_dbm] [dict get $result im3_high_dbm] [dict get $result drift_mv]
    }
    return $values
}

# KEEP=1 keeps the fits and the re_sweep run already in build/sweeps and runs only the decks again
set keep [expr {[info exists env(KEEP)] && $env(KEEP) eq "1"}]
set corners {tt slow fast}

# run.txt names the run for the plots and the datasheet
set commit [string trim [exec git -C $root describe --always --dirty]]
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
if {$keep} {
    file delete -force [file join $out runs]
    set stamp [string trim [slurp [file join $out run.txt]]]
    spit [file join $out run.txt] "$stamp; decks run again with KEEP=1 on commit $commit, started $started\n"
} else {
    file delete -force $out
    file mkdir $out
    spit [file join $out run.txt] "make sweeps on commit $commit, started $started\n"
}

# fits by the model testbench itself, one corner a job, and the re_sweep testbench at tt, each
# started from the project's root as signoff needs
if {!$keep} {
    set config [file join $root signoff lna.toml]
    set jobs_list [file join $out fits.txt]
    set lines {}
    foreach corner $corners {
        lappend lines "model $corner fit_$corner"
    }
    lappend lines "re_sweep tt re_sweep"
    spit $jobs_list "[join $lines \n]\n"
    set command "cd $root && xargs -P 4 -L 1 sh -c 'signoff sim $config \$0 --corner \$1 --out $out/\$2 > $out/\$2.txt 2>&1 || echo \"failed: \$2\"' < $jobs_list"
    if {[catch {exec sh -c $command 2>@1} text] || [string match *failed:* $text]} {
        fail "a testbench did not run ($text); see its .txt in $out"
    }
}

# each corner's fit
foreach corner $corners {
    set text [slurp [file join $out fit_$corner.txt]]
    puts $text
    if {![regexp -line {lowest_spacing_mhz=([0-9.]+)} $text -> lowest]} {
        fail "the model testbench at $corner printed no lowest_spacing_mhz"
    }
    set fit [file join $out fit_$corner spec model $corner]
    dict set fits $corner lowest [expr {$lowest * 1e6}]
    dict set fits $corner folder $fit
    dict set fits $corner model [file join $fit model_two_tone.sp]
    dict set fits $corner transistors [file join $fit two_tone.sp]
}
fit::read_choke [file join $root circuits coils.spice]
set parameters {}
foreach word [lrange [string trim [slurp [file join [dict get $fits tt folder] model_parameters.txt]]] 3 end] {
    lassign [split $word =] key value
    dict set parameters $key $value
}
set model_deck [dict get $fits tt model]
set transistor_deck [dict get $fits tt transistors]

# Spacings from 13.3 MHz, whose windows are whole numbers of 2 ps steps. The lower tone sits below the
# 2.40 to 2.48 GHz band from 80 MHz (2.36 GHz), and at 2.28 GHz for 160 MHz. The model runs only at or
# above its fit's lowest valid spacing at that corner.
set spacings {13.3333333333e6 20e6 40e6 80e6 160e6}
set runs {}
foreach corner $corners {
    foreach spacing $spacings {
        set tag [format %.2f [expr {$spacing / 1e6}]]
        if {$spacing >= [dict get $fits $corner lowest]} {
            add_run model_${corner}_spacing_$tag [retuned [dict get $fits $corner model] model $spacing -40 -30] $corner
        }
        if {abs($spacing - 40e6) > 1} {
            add_run transistors_${corner}_spacing_$tag [retuned [dict get $fits $corner transistors] two_tone $spacing -40 -30] $corner
        }
    }
}
foreach pair {{-50 -45} {-40 -35} {-30 -25} {-20 -15}} {
    lassign $pair quiet loud
    add_run model_power_[expr {-$quiet}] [retuned $model_deck model 40e6 $quiet $loud] tt
}
add_run transistors_power_35 [retuned $transistor_deck two_tone 40e6 -35 -25] tt

# gm R_E of the model as the gm_re row takes it from transistors, at DC: a1 (R_LF + R_DC of the choke).
# R_LF is set for each target; the 40 MHz figure that the model testbench prints is lower, because
# C_LF shunts R_LF there.
set re_points {}
foreach target {0.15 0.22 0.26 0.30 0.33 0.36 0.40 0.45 0.50 0.65 0.80 1.00 1.10} {
    set low [expr {$target / [dict get $parameters a1] - [dict get $parameters r_dc]}]
    set line [regsub { r_lf=\S+} [fit::model_line lna_fitted $parameters] " r_lf=[format %.6g $low]"]
    set text [substitute $model_deck [retuned $model_deck model 40e6 -40 -30] [list {^\.model lna_fitted .*$} 1 $line]]
    add_run model_re_$target $text tt
    lappend re_points $target
}

# S11 and gain against frequency on the transistors
set ac_deck "[circuit $transistor_deck {^xload }]\n\nvsrc emf 0 dc 0 ac 1\nrs emf rfin 50\n\n.control\nsave rfin rfout emf\n"
append ac_deck "set wr_singlescale\nset wr_vecnames\nac lin 201 1.5g 3.5g\n"
append ac_deck "let s11_db = db(2*v(rfin)/v(emf) - 1)\nlet gain_db = db(v(rfout)/v(rfin))\n"
append ac_deck "wrdata run_ac.dat s11_db gain_db\n.endc\n.end\n"
add_run transistors_ac $ac_deck tt

# every deck, JOBS at a time, each ngspice on one thread
set list [file join $out runs.txt]
spit $list "[join $runs \n]\n"
set command "xargs -P $jobs -L 1 sh -c 'cd \$0 && SPICE_USERINIT_DIR=\$1 ngspice -b run.sp > run.log 2>&1 || echo \"failed: \$0\"' < $list"
if {[catch {exec sh -c $command 2>@1} text] || [string match *failed:* $text]} {
    puts stderr $text
    fail "some decks failed; see run.log in each folder under [file join $out runs]"
}

# tables
set table "# corner spacing_mhz model_quiet model_loud transistors_quiet transistors_loud (IIP3, dBm; -40 and -30 dBm per tone; NaN where not run or void), then the largest base drift of each across its window, mV\n"
foreach corner $corners {
    foreach spacing $spacings {
        set tag [format %.2f [expr {$spacing / 1e6}]]
        set model [expr {$spacing >= [dict get $fits $corner lowest] ? [measured model_${corner}_spacing_$tag $spacing] : {}}]
        if {abs($spacing - 40e6) > 1} {
            set transistors [measured transistors_${corner}_spacing_$tag $spacing]
        } else {
            set transistors [levels [dict get $fits $corner folder] two_tone 2.40e9 ""]
        }
        set row [list $corner $tag]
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
        append table "[join [concat $row $drifts] { }]\n"
    }
}
spit [file join $out spacing.dat] $table

set table "# tone_dbm iip3_dbm im3_low_dbm im3_high_dbm drift_mv source (input-referred, 40 MHz spacing, tt; drift of the base across the window)\n"
foreach quiet {50 40 30 20} {
    set values [measured model_power_$quiet 40e6]
    if {$values eq ""} {
        append table "# model_power_$quiet void, see the message of make sweeps\n"
    }
    foreach {tone iip3 low high drift} $values {
        append table [format "%.3f %.3f %.3f %.3f %.4f model\n" $tone $iip3 $low $high $drift]
    }
}
foreach {tone iip3 low high drift} [concat [levels [dict get $fits tt folder] two_tone 2.40e9 ""] [measured transistors_power_35 40e6]] {
    append table [format "%.3f %.3f %.3f %.3f %.4f transistors\n" $tone $iip3 $low $high $drift]
}
spit [file join $out power.dat] $table

set text [slurp [file join $out re_sweep.txt]]
set table "# gm_re iip3_dbm source (-30 dBm per tone, 40 MHz spacing, tt)\n"
foreach target $re_points {
    set values [measured model_re_$target 40e6]
    if {$values eq ""} {
        append table "# model_re_$target void, see the message of make sweeps\n"
    } else {
        append table [format "%.4f %.3f model\n" $target [lindex $values 6]]
    }
}
set found 0
foreach {whole point gm_re} [regexp -all -inline {point(\d+)_gm_re ?= ?([0-9.]+)} $text] {
    if {[regexp "point${point}_iip3_dbm ?= ?(\[-0-9.\]+)" $text -> iip3]} {
        append table [format "%.4f %.3f transistors\n" $gm_re $iip3]
        incr found
    }
}
if {$found == 0} {
    fail "the re_sweep testbench printed no points"
}
spit [file join $out re.dat] $table

file copy -force [file join $out runs transistors_ac run_ac.dat] [file join $out ac.dat]
file copy -force [file join [dict get $fits tt folder] model_wake.dat] [file join $out wake.dat]
puts "sweeps: tables in $out"
foreach name {spacing.dat power.dat re.dat} {
    puts [slurp [file join $out $name]]
}
