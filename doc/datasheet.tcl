#!/usr/bin/env tclsh
# doc/datasheet.md and the README's headline table from a whole signoff run:
# tclsh doc/datasheet.tcl [-from TREE] [RUN_LABEL]

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

package require json
package require csv
source [file join $root benches limits.tcl]

# tables of a configuration, or a failure
proc tables {path} {
    global root
    if {[catch {limits::tables $root $path} result]} {
        fail $result
    }
    return $result
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# TREE is a checkout whose build/signoff holds the run, such as the clean clone that .ci/run ran in
set tree $root
if {[lindex $argv 0] eq "-from"} {
    set tree [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
set label [lindex $argv 0]
if {$label eq ""} {
    set commit [string trim [exec git -C $tree describe --always --dirty]]
    set report [file join $tree build signoff lna report.json]
    if {![file exists $report]} {
        fail "no signoff report at $report"
    }
    set finished [clock format [file mtime $report] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set label "signoff run on commit $commit, finished $finished"
}

# values.csv rows: row,where,value,unit,netlist
proc values {path} {
    set result {}
    set lines [split [string trim [slurp $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        # a spread row's place is quoted, as in "tt, 3sigma of 30 samples"
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        dict lappend result $row [list $where $value $netlist]
    }
    return $result
}

# A limit in words. A minimum of 0 beside a maximum only keeps a time, power, count or magnitude
# from reading negative, so such a row is written as its maximum alone.
proc limits {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set min -inf
    set max inf
    if {[dict exists $spec min]} {
        set min [dict get $spec min]
    }
    if {[dict exists $spec max]} {
        set max [dict get $spec max]
    }
    if {$max != Inf && $min == 0} {
        set min -inf
    }
    if {$min != -Inf && $max != Inf} {
        if {$min == $max} {
            return "$min$unit"
        }
        return "$min to $max$unit"
    } elseif {$min != -Inf} {
        return "at least $min$unit"
    } elseif {$max != Inf} {
        return "at most $max$unit"
    }
    return ""
}

# the value at one corner to four figures, or the range of a row run on mismatch samples (for a spread
# row, the mean less and plus three standard deviations)
proc cell {entries corner} {
    set numbers {}
    foreach entry $entries {
        lassign $entry where value
        if {$where eq $corner || [string match "$corner *" $where] || [string match "$corner/*" $where] || [string match "$corner,*" $where]} {
            lappend numbers $value
        }
    }
    if {[lsearch -not -regexp $numbers {^[-+0-9.eE]+$}] >= 0} {
        fail "cannot read the values [join $numbers {, }] at $corner"
    }
    if {[llength $numbers] <= 1} {
        return [lmap number $numbers {format %.4g $number}]
    }
    set sorted [lsort -real $numbers]
    return "[format %.4g [lindex $sorted 0]] to [format %.4g [lindex $sorted end]]"
}

# What the run simulated for the core: the first line of the lna_core netlist that the run left
proc drawn_source {name} {
    global tree
    set path [file join $tree build signoff $name netlists lna_core.spice]
    set handle [open $path r]
    set first [gets $handle]
    close $handle
    if {[string match "*extracted*" $first]} {
        return "extracted core"
    }
    return "core schematic"
}

# Where a row's figure comes from. signoff labels a row 'schematic' while any block of it is
# simulated from its schematic; the run's own lna_core netlist says whether the core was extracted.
proc source_words {figure drawn} {
    switch -glob -- $figure {
        model.* { return "model against transistors ($drawn)" }
        logic.* - reset.* { return "RTL in Icarus" }
        flow.* { return "gate level, OpenROAD flow timed at its own slow and fast corners" }
        re_sweep.* { return "core schematic (the sweep alters R_E unit by unit), other blocks schematic" }
        core_loop.* { return "$drawn alone" }
        default { return "$drawn, other blocks schematic" }
    }
}

# signoff's verdict on each row of a run, from its report: a binding row's item, or a stretch row's note
proc verdicts {name} {
    global tree
    set path [file join $tree build signoff $name report.json]
    if {[catch {::json::json2dict [slurp $path]} report]} {
        fail "cannot read $path: $report"
    }
    set spec [dict get $report checks spec]
    set result {}
    foreach item [dict get $spec items] {
        set words [string map {pass met fail "not met"} [dict get $item status]]
        if {[dict exists $item pending]} {
            append words ", open"
        }
        dict set result [dict get $item name] $words
    }
    foreach note [dict get $spec notes] {
        if {[regexp {^stretch row (\S+), (met|missed)} $note -> row words]} {
            dict set result $row "$words (stretch)"
        }
    }
    return [list [dict get $report verdict] $result]
}

# corners that a row runs at
proc row_corners {spec} {
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    return {tt slow fast}
}

# A row that repeats another's figure and limit at some of its corners, such as the function row
# first shown at tt alone, is left out while both have the same verdict.
proc repeats {spec specs verdict} {
    set keys {figure min max unit samples stretch}
    foreach other $specs {
        if {[dict get $other name] eq [dict get $spec name]} {
            continue
        }
        set same 1
        foreach key $keys {
            if {[dict exists $spec $key] != [dict exists $other $key]
                || ([dict exists $spec $key] && [dict get $spec $key] ne [dict get $other $key])} {
                set same 0
            }
        }
        set fewer [row_corners $spec]
        set more [row_corners $other]
        foreach corner $fewer {
            if {$corner ni $more} {
                set same 0
            }
        }
        if {!$same || [llength $fewer] >= [llength $more]} {
            continue
        }
        if {[dict get $verdict [dict get $spec name]] eq [dict get $verdict [dict get $other name]]} {
            return 1
        }
    }
    return 0
}

# the whole LNA first, then the drawn core; the blocks not drawn yet give only their verdicts
set configurations {
    lna      signoff/lna.toml      "The whole LNA"
    lna_core signoff/lna_core.toml "The drawn core alone"
}
set tabled [lmap {name config words} $configurations {set name}]
set blocks {}
foreach config [lsort [glob -directory [file join $root signoff] *.toml]] {
    set name [file rootname [file tail $config]]
    if {![string match *.limits $name] && $name ni $tabled} {
        lappend blocks $name
    }
}

# the README's headline rows, with their short names
set headline_rows {
    s11        "S11, worst 2.35 to 2.50 GHz"
    gain       "gain into the mixer load, least 2.40 to 2.48 GHz"
    nf         "NF at 2.44 GHz"
    iip3       "IIP3, worse of -40 and -30 dBm per tone"
    gm_re      "gm R_E, every mismatch sample"
    gm_re_spread "gm R_E, mean less and plus 3 sigma over the samples"
    wake       "wake, en to core current within 5%"
    power      "supply power, enabled"
    pd_current "power-down current, stretch"
}
set headline {}

set rows_text ""
set corner_rows {}
set verdicts {}
foreach {name config words} $configurations {
    lassign [verdicts $name] overall verdict
    lappend verdicts "SIGNOFF $overall on $config"
    lassign [tables [file join $root $config]] specs corners
    if {$corner_rows eq ""} {
        set corner_rows $corners
    }
    set found [values [file join $tree build signoff $name spec values.csv]]
    set drawn [drawn_source $name]
    append rows_text "\n### $words (`$config`)\n\n"
    append rows_text "| Row | What | Limit | tt | slow | fast | Status | Source |\n|---|---|---|---|---|---|---|---|\n"
    foreach spec $specs {
        set row [dict get $spec name]
        if {![dict exists $verdict $row]} {
            fail "the report of $name gives no verdict on $row"
        }
        if {[repeats $spec $specs $verdict]} {
            continue
        }
        if {![dict exists $found $row]} {
            fail "the run reported no value of $row in [file join $tree build signoff $name spec values.csv]"
        }
        set entries [dict get $found $row]
        set expected [row_corners $spec]
        set cells {}
        foreach corner {tt slow fast} {
            set text [cell $entries $corner]
            if {$corner in $expected && $text eq ""} {
                fail "the run reported no value of $row at $corner"
            }
            lappend cells $text
        }
        if {$name eq "lna" && [dict exists $headline_rows $row]} {
            dict set headline $row "| [dict get $headline_rows $row] | [limits $spec] | [join $cells { | }] | [dict get $verdict $row] |"
        }
        set what [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true" && ![string match -nocase *stretch* $what]} {
            set what "$what, stretch"
        }
        if {[dict exists $spec samples]} {
            append what " ([dict get $spec samples] mismatch samples)"
        }
        append rows_text "| $row | $what | [limits $spec] | [join $cells { | }] | [dict get $verdict $row] | [source_words [dict get $spec figure] $drawn] |\n"
    }
}

# verdicts of the configurations of blocks not drawn yet, whose rows stand open in signoff/pending
set block_verdicts {}
foreach name $blocks {
    set config signoff/$name.toml
    if {[file exists [file join $tree build signoff $name report.json]]} {
        lappend block_verdicts "SIGNOFF [lindex [verdicts $name] 0] on $config"
    } else {
        lappend block_verdicts "$config was not run"
    }
}
set blocks_text ""
if {$blocks ne ""} {
    set names [expr {[llength $blocks] > 1 ? "[join [lrange $blocks 0 end-1] {, }] and [lindex $blocks end]" : $blocks}]
    set blocks_text "\nThe blocks $names are not drawn yet.\
 Each has a configuration of its own whose rows judge its extracted layout and stand open in\
 signoff/pending until it is drawn. In the same run: [join $block_verdicts {, }].\n"
}

set corners_text "| Corner | Process | Supply | Temperature | rsil | MIM cap | HBT |\n|---|---|---|---|---|---|---|\n"
foreach corner $corner_rows {
    set cells {}
    foreach key {name process vdd temp res cap hbt} {
        lappend cells [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
    }
    lassign $cells name process vdd temp res cap hbt
    append corners_text "| $name | $process | $vdd V | $temp C | $res | $cap | $hbt |\n"
}

# the curves' run, written by doc/plots.tcl
set curves_run [string trim [slurp [file join $root doc plots run.txt]]]

# curves of another commit whose circuits or layout differ from the signoff run's are not this design's
if {![regexp {make sweeps on commit ([0-9a-f]+)} $curves_run -> sweeps_commit]} {
    fail "doc/plots/run.txt names no commit of make sweeps"
}
set run_commit [string trim [exec git -C $tree rev-parse HEAD]]
set curves_stale ""
if {[catch {exec git -C $root diff --quiet $sweeps_commit $run_commit -- circuits layout} message options]} {
    if {[lindex [dict get $options -errorcode] end] != 1} {
        fail "git cannot compare $sweeps_commit with $run_commit: $message"
    }
    set curves_stale " The circuits or the core's layout changed after that commit, so the curves, the\ntable and the figures quoted with them are not those of the current design."
}

# rows of a sweep table beside the plots, each a list of its fields
proc sweep_rows {name fields} {
    global root
    set path [file join $root doc plots $name]
    set rows {}
    foreach line [split [string trim [slurp $path]] "\n"] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != $fields} {
            fail "$path: cannot read '$line'"
        }
        lappend rows $line
    }
    if {$rows eq ""} {
        fail "$path holds no rows"
    }
    return $rows
}

# the worse of two levels, or NaN
proc worse {a b} {
    if {$a eq "NaN" || $b eq "NaN"} {
        return NaN
    }
    return [expr {min($a, $b)}]
}

# the least of values that may hold NaN, with the count of NaN
proc least {values} {
    set numbers [lsearch -all -inline -not -exact $values NaN]
    if {$numbers eq ""} {
        return "void"
    }
    set text "[format %.2f [tcl::mathfunc::min {*}$numbers]] dBm"
    if {[llength $numbers] < [llength $values]} {
        append text " ([expr {[llength $values] - [llength $numbers]}] void)"
    }
    return $text
}

# IIP3 over tone spacing: the worst from 13.3 to 80 MHz and at 160 MHz, each corner, against the
# iip3 row's limit
if {[catch {dict get [limits::row $root [file join $root signoff lna.toml] iip3] min} iip3_min]} {
    fail "signoff/lna.toml gives no minimum of the iip3 row: $iip3_min"
}
set in_band_below {}
set out_of_band_below {}
set spacing_text "| Corner | Transistors, worst from 13.3 to 80 MHz | Transistors, 160 MHz | Model, worst from 13.3 to 80 MHz | Model, 160 MHz |\n|---|---|---|---|---|\n"
foreach corner {tt slow fast} {
    set band_t {}
    set band_m {}
    set out_t NaN
    set out_m NaN
    set found 0
    foreach row [sweep_rows spacing.dat 8] {
        lassign $row where spacing model_quiet model_loud quiet loud
        if {$where ne $corner} {
            continue
        }
        incr found
        set model [worse $model_quiet $model_loud]
        set transistors [worse $quiet $loud]
        if {$spacing > 80.5} {
            set out_t $transistors
            set out_m $model
        } else {
            lappend band_t $transistors
            if {$model ne "NaN"} {
                lappend band_m $model
            }
        }
    }
    if {$found == 0} {
        fail "spacing.dat has no rows at $corner"
    }
    append spacing_text "| $corner | [least $band_t] | [least [list $out_t]] | [least $band_m] | [least [list $out_m]] |\n"
    if {$out_t ne "NaN" && $out_t < $iip3_min} {
        lappend out_of_band_below $corner
    }
    if {[lsearch -exact $band_t NaN] < 0 && [tcl::mathfunc::min {*}$band_t] < $iip3_min} {
        lappend in_band_below $corner
    }
}
set spacing_words ""
foreach {list words} [list $in_band_below "from 13.3 to 80 MHz" $out_of_band_below "at 160 MHz"] {
    if {$list ne ""} {
        append spacing_words "The transistors' IIP3 $words falls below the iip3 row's $iip3_min dBm at [join $list { and }]. "
    } else {
        append spacing_words "The transistors' IIP3 $words holds $iip3_min dBm or more at every corner. "
    }
}

# IIP3 of the transistors over input power at tt
set levels {}
foreach row [sweep_rows power.dat 6] {
    lassign $row tone iip3 low high drift source
    if {$source eq "transistors"} {
        lappend levels [list $tone $iip3]
    }
}
set levels [lsort -real -index 0 $levels]
set iip3s [lmap level $levels {lindex $level 1}]
set power_text [format "From %.0f to %.0f dBm per tone at tt, the transistors' IIP3 runs from %.2f to %.2f dBm." \
    [lindex $levels 0 0] [lindex $levels end 0] [tcl::mathfunc::min {*}$iip3s] [tcl::mathfunc::max {*}$iip3s]]

# unit counts of the PTAT core, from its generator
set generator [slurp [file join $root circuits ptat_core.tcl]]
foreach name {ptat_units ref_units qa_units qb_units} {
    if {![regexp "set $name (\\d+)" $generator -> $name]} {
        fail "circuits/ptat_core.tcl sets no $name"
    }
}

# HBT current per emitter, over gm_re's samples at each corner of the run
set density_text "| Corner | Input devices | Qa | Qb |\n|---|---|---|---|\n"
foreach corner {tt slow fast} {
    set logs [glob -nocomplain [file join $tree build signoff lna spec gm_re ${corner}_sample_* command.log]]
    if {$logs eq ""} {
        fail "the run holds no gm_re samples at $corner under [file join $tree build signoff lna spec gm_re]"
    }
    set cells {}
    foreach figure {input_ua_per_nx qa_ua_per_nx qb_ua_per_nx} {
        set values {}
        foreach log $logs {
            if {![regexp -line "^$figure = (\\S+)$" [slurp $log] -> value]} {
                fail "$log prints no $figure"
            }
            lappend values $value
        }
        lappend cells [format "%.2f to %.2f uA" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    append density_text "| $corner | [join $cells { | }] |\n"
}

set handle [open [file join $root doc datasheet.md] w]
puts $handle "<!-- Generated by doc/datasheet.tcl (make datasheet) from one whole signoff run; do not edit by hand. -->

# suture-lna

suture-lna is a 2.4 GHz low-noise amplifier for the duty-cycled radio of a wearable monitor, on IHP
SG13G2 with the npn13G2 HBT. It is a common-base stage whose third-order intermodulation cancels by
construction (Klimovitch, \"On Robust Suppression of Third-Order Intermodulation Terms in Small-Signal
Bipolar Amplifiers\"). The emitter of the input device sees the 50 ohm source at the carrier and its
second harmonic, and a small resistor R_E at baseband. The IM3 terms then cancel when gm R_E is near
1/3. A PTAT core sets gm = ln N / R_PTAT, and a slow loop holds the emitter's DC voltage at a copy of
the PTAT current in R_REF, so gm R_E is a ratio of rsil unit counts and holds over process and
temperature. The input device is biased for about 0.5 mA.

\`\`\`
                   vdd                                        vdd
                    |                                          |
                  L_T (off-core, Q 10)                   ptat_core: Qa $qa_units x Nx 1, Qb $qb_units x Nx 10,
                    |    tank cap + 1.2 ohm              R_PTAT $ptat_units rsil units, R_REF $ref_units units,
  rfout <-----------+----||--/\\/\\-- vss                  PMOS mirrors, error amplifier
  (mixer_load)      |                                          | vref
                  Q_in, 6 x Nx 10, base bypass 20 pF           v
                    |   base <------------------------ base_buffer: sense low-pass, OTA with a
  rfin --| C_C |----+ emitter ---- sense ------------>  follower-shifted inputs, replica-biased
                    |                                  output, C_B 42 pF, replica
                    |                                  precharge, slow and fast modes
                  L_CH (off-core, 13 nH, Q 10)                 ^ pre, fast, pd
                    |                                          |
                  R_E (2 rsil units) || C_E 35 pF        startup: enable inverters, PTAT kick,
                    |                                    supply-good, wake timer  <---- en
                   vss                                                              ^
                                                        lna_wake (32 MHz) ----------+--> ready
\`\`\`

A replica-biased buffer holds the base quiet at baseband. From power-down, the startup block kicks the
PTAT core, precharges the buffer's capacitor and runs the buffer in its fast mode until a timer ends,
so the core current settles within 1 us of en. The wake sequencer lna_wake raises en on a synchronised
wake and raises ready once the LNA has settled at its slowest corner.

The drawn core (lna_core) holds the input devices with their 20 pF base bypass, C_C, R_E, C_E and the
PTAT core with its error amplifier.

!\[layout of the core\](lna_core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC blocked inside |
| rfout | output | tank node, to the mixer input through the mixer's own coupling |
| en | input | enable, CMOS level, high is on |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

lna_wake is clocked at 32 MHz.

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz clock |
| rst_n | input | reset, asserted low asynchronously, released through a synchroniser |
| wake | input | asynchronous request, synchronised inside |
| en | output | to the LNA's en, follows wake, held low for at least four clocks after wake drops |
| ready | output | rises 40 clocks (1.25 us) after en, falls with en |

## Operating conditions

The LNA runs from 1.08 to 1.32 V over -20 to 85 C. The rows below are run at these corners, except where a row gives one value:

$corners_text
bcs and wcs are the kit's best- and worst-case model sections. The tank and choke coils are off-core parts, modelled as lumped coils with a Q of 10, and the mixer
input as its load. Emitter inductance is omitted: no bond wire or package inductance is modelled at
rfin or at the input device's emitter. The wires between the core and the other blocks are lumped at
1 nH/mm in circuits/lna.spice: 200 um from the core's base pin to C_B, and 300 um of ground and of supply
to the base buffer and the startup block. NF comes from .noise at 2.44 GHz, because ngspice has no
periodic noise analysis.

The HBTs run at the current densities below, from the gm_re testbench of the same run as the Results,
over every mismatch sample. The kit's npn13G2 model card states 0.65 to 0.96 V as its valid VBE range,
a figure at 27 C, which is about 0.63 uA per emitter (Nx). Qb runs below it at every corner, so the
PTAT core's delta-VBE rests on the model's extrapolation there (the note on Qb's density).

$density_text
## Results

Every figure in the tables of this section is from the $label, which ended [join $verdicts { and }].
The rows judge the design as built. 'Extracted core' means that lna_core was simulated from its
layout's extraction (Magic, with its wiring resistance) with the base buffer, startup block and tank capacitor
from their schematics. 'Model' is the Verilog-A model (model/lna.va) fitted at that corner from the
same extracted core. Where a row ran on mismatch samples, the range over all samples is given, and for a
spread row the mean less and plus three standard deviations. A row with one value ran at one corner
only, as its limits give.
$rows_text$blocks_text
## Curves

The curves and the table below are not from the signoff run above. They come from a run of
\`make sweeps\` of their own, drawn by \`make plots\`. The model was fitted by its testbench at each
corner and driven with the same tones, levels and window as the transistors. The sweeps of input power
and gm R_E are at tt. $curves_run.$curves_stale

!\[S11 and gain against frequency\](plots/ac.png)

IM3 grows at 3 dB/dB at the levels of the iip3 row and departs from that slope at the loudest levels.
$power_text

!\[IM3 and IIP3 against input power\](plots/iip3_power.png)

IIP3 falls as the tones move apart beyond 20 MHz. The tones sit at 2.44 GHz and 2.44 GHz minus the
spacing, so at 80 MHz the lower tone, 2.36 GHz, is below the 2.40 to 2.48 GHz band, and at 160 MHz it
is at 2.28 GHz. The figure is the worse of -40 and -30 dBm per tone, as in the iip3 row, over 13.3, 20,
40 and 80 MHz. The model runs only at or above its fit's lowest valid spacing at that corner.

$spacing_text
$spacing_words

!\[IIP3 against tone spacing\](plots/iip3_spacing.png)

IIP3 against gm R_E at -30 dBm per tone, with the transistors' points from the schematic R_E sweep:

!\[IIP3 against gm R_E\](plots/iip3_re.png)

!\[wake current against time\](plots/wake.png)
"
close $handle
puts "datasheet: wrote [file join $root doc datasheet.md]"

# the README's headline table, between its markers, from the same run
set readme [file join $root README.md]
set start "<!-- headline table: typed out by make datasheet -->"
set end "<!-- end of headline table -->"
set text [slurp $readme]
set first [string first $start $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    fail "$readme has no headline table between '$start' and '$end'"
}
set table "$start\n\nFrom the $label, which ended [join $verdicts { and }].\n\n"
append table "| Row | Limit | tt | slow | fast | Status |\n|---|---|---|---|---|---|\n"
foreach {row words} $headline_rows {
    if {![dict exists $headline $row]} {
        fail "signoff/lna.toml has no row $row for the README's headline table"
    }
    append table "[dict get $headline $row]\n"
}
set text "[string range $text 0 [expr {$first - 1}]]$table\n[string range $text $last end]"
set handle [open $readme w]
puts -nonewline $handle $text
close $handle
puts "datasheet: wrote the headline table of $readme"
