#!/usr/bin/env tclsh
# Types out doc/datasheet.md: the design, ports, operating conditions, and every row of the
# configurations at tt, slow and fast from the values.csv that a whole signoff run leaves, with
# each figure's source and the run that made it. The design's prose is in this script; the
# figures come only from the run.
#   tclsh doc/datasheet.tcl [RUN_LABEL]
# RUN_LABEL names the run (make datasheet gives the commit it ran on). A configuration without
# its values, a row that the run did not report, or a line of a configuration that the parser
# does not read fails the script.

set root [file dirname [file dirname [file normalize [info script]]]]
set label [lindex $argv 0]
if {$label eq ""} {
    set label "signoff run, commit [string trim [exec git -C $root rev-parse --short HEAD]]"
}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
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

# [[spec]] and [[corner]] tables of a configuration and the files it includes, as lists of dicts
proc tables {path} {
    global root
    set specs {}
    set corners {}
    set current ""
    set record {}
    set lines [split [slurp $path] "\n"]
    lappend lines {[[end]]}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
            if {$current eq "spec"} {
                lappend specs $record
            } elseif {$current eq "corner"} {
                lappend corners $record
            }
            set current $table
            set record {}
            continue
        }
        if {![regexp {^([a-z_0-9]+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path: cannot read '$line'"
        }
        if {$current eq "" && $key eq "include"} {
            lassign [tables [file join $root [string trim $value {"}]]] more_specs more_corners
            set specs [concat $specs $more_specs]
            set corners [concat $corners $more_corners]
            continue
        }
        if {$current ni {spec corner}} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] {"}}]
        } elseif {[regexp {^\{.*\}$} $value]} {
        } elseif {![string is double -strict $value] && $value ni {true false}} {
            fail "$path: cannot read the value of '$line'"
        }
        dict set record $key $value
    }
    return [list $specs $corners]
}

# values.csv rows: row,where,value,unit,netlist
proc values {path} {
    set result {}
    set lines [split [string trim [slurp $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        dict lappend result $row [list $where $value $netlist]
    }
    return $result
}

proc limits {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec min]} {
        return "at least [dict get $spec min]$unit"
    } elseif {[dict exists $spec max]} {
        return "at most [dict get $spec max]$unit"
    }
    return ""
}

# the value or range of values of a row at one corner, and where it came from
proc cell {entries corner} {
    set numbers {}
    set sources {}
    foreach entry $entries {
        lassign $entry where value netlist
        if {$where eq $corner || [string match "$corner *" $where] || [string match "$corner/*" $where]} {
            if {[string is double -strict $value]} {
                lappend numbers $value
            } else {
                lappend numbers $value
            }
            if {$netlist ni $sources} {
                lappend sources $netlist
            }
        }
    }
    if {$numbers eq ""} {
        return [list "" $sources]
    }
    set numeric [lsearch -all -inline -not -regexp $numbers {[^-+0-9.eE]}]
    if {[llength $numbers] == 1 || [llength $numeric] != [llength $numbers]} {
        return [list [join $numbers ", "] $sources]
    }
    set sorted [lsort -real $numeric]
    return [list "[lindex $sorted 0] to [lindex $sorted end]" $sources]
}

proc source_words {figure sources} {
    set words {}
    foreach source $sources {
        lappend words [string map {extracted "extracted layout" rc "extracted layout"} $source]
    }
    set where [join $words ", "]
    switch -glob -- $figure {
        model.* { return "model, against transistors ($where)" }
        logic.* - reset.* { return "RTL in Icarus" }
        flow.* { return "gate level, OpenROAD flow" }
        default { return $where }
    }
}

set configurations {
    lna      signoff/lna.toml      "the whole LNA"
    lna_core signoff/lna_core.toml "the drawn core alone"
}

set rows_text ""
set corner_rows {}
foreach {name config words} $configurations {
    lassign [tables [file join $root $config]] specs corners
    if {$corner_rows eq ""} {
        set corner_rows $corners
    }
    set found [values [file join $root build signoff $name spec values.csv]]
    append rows_text "\n### $words (`$config`)\n\n"
    append rows_text "| row | what | limit | tt | slow | fast | source |\n|---|---|---|---|---|---|---|\n"
    foreach spec $specs {
        set row [dict get $spec name]
        if {![dict exists $found $row]} {
            fail "the run reported no value of $row in build/signoff/$name/spec/values.csv"
        }
        set entries [dict get $found $row]
        set cells {}
        set sources {}
        foreach corner {tt slow fast} {
            lassign [cell $entries $corner] text from
            lappend cells [expr {$text eq "" ? "not run" : $text}]
            foreach item $from {
                if {$item ni $sources} {
                    lappend sources $item
                }
            }
        }
        if {[lsearch -exact $cells "not run"] >= 0 && [llength $entries] > 0 && [lindex $entries 0 0] ni {tt slow fast}} {
            # a row with no corners (logic, flow) is reported once
            set cells [list [lindex [cell $entries [lindex $entries 0 0]] 0] "" ""]
        }
        set what [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            set what "stretch: $what"
        }
        if {[dict exists $spec samples]} {
            append what " ([dict get $spec samples] mismatch samples)"
        }
        append rows_text "| $row | $what | [limits $spec] | [join $cells { | }] | [source_words [dict get $spec figure] $sources] |\n"
    }
}

set corners_text "| corner | process | supply | temperature | rsil | MIM cap | HBT |\n|---|---|---|---|---|---|---|\n"
foreach corner $corner_rows {
    set cells {}
    foreach key {name process vdd temp res cap hbt} {
        lappend cells [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
    }
    lassign $cells name process vdd temp res cap hbt
    append corners_text "| $name | $process | $vdd V | $temp C | $res | $cap | $hbt |\n"
}

set handle [open [file join $root doc datasheet.md] w]
puts $handle "<!-- Typed out by doc/datasheet.tcl from the values of a whole signoff run; do not edit by hand. -->

# suture-lna: 2.4 GHz common-base LNA with robust IM3 cancellation

suture-lna is a low-noise amplifier for the 2.40 to 2.48 GHz band of a duty-cycled wearable radio, on
IHP SG13G2 with the npn13G2 HBT. Its input is a common-base stage with Klimovitch's robust IM3
cancellation: the emitter sees the 50 ohm source at the carrier and its second harmonic and R_E at
baseband, and third-order distortion cancels when gm R_E sits near 1/3. A PTAT delta-VBE core holds gm
at ln N / R with R_REF matched to R_E in the same rsil unit, so gm R_E is set by counts of units. A
replica-biased base buffer holds the base quiet, a start-up block wakes the core from power-down
within 1 us of a real-edged enable, and the wake sequencer lna_wake (SystemVerilog, 32 MHz) drives
en and raises ready once the LNA has settled. The core draws about 0.5 mA from 1.2 V.

    rfin --C_C--+-- e   npn13G2 x6 (common base) --- c --+-- rfout --> mixer input
                |                                        |
              choke                                 tank (coil_t)
                |                                        |
              R_E (rsil) + trim cap                     vdd
                                  b <-- base buffer <-- PTAT core (gm = ln N / R_REF) <-- startup <-- en
    wake, clk, rst_n --> lna_wake --> en, ready

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC blocked inside |
| rfout | output | tank node, drives the mixer input through its own coupling |
| en | input | enable, CMOS level, high is on |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and ground |

lna_wake: clk (32 MHz), rst_n (asynchronous assert, synchronised release), wake (asynchronous) in;
en and ready out. en follows a synchronised wake, is held low for at least four clocks after wake
drops, and ready rises 40 clocks (1.25 us) after en and falls with it.

## Operating conditions

Supply 1.08 to 1.32 V, -20 to 85 C. The corners of every row:

$corners_text
Off-core coils are lumped models at Q 10. **Emitter inductance is omitted**: no bond wire or package
inductance is modelled at rfin or at the input device's emitter. **NF comes from .noise** at
2.44 GHz: ngspice has no periodic noise analysis.

## Results

Every figure below is from **$label**. A source of 'extracted layout' means the drawn core
(input devices, R_E, coupling capacitor, PTAT core and its error amplifier) was simulated from its
extraction with the other blocks as schematic; 'schematic' means the whole circuit from schematic;
'model' is the Verilog-A model fitted at that corner. Where a row was run on mismatch samples the
range of all samples is given. Rows with one value ran once, with no corners.
$rows_text
## Curves

From `make sweeps` and `make plots` at tt (the run is named in each plot's table in build/sweeps):

![S11 and gain](plots/ac.png)

![IM3 and IIP3 against input power](plots/iip3_power.png)

![IIP3 against tone spacing](plots/iip3_spacing.png)

![IIP3 against gm R_E](plots/iip3_re.png)

![wake current](plots/wake.png)

![layout of the core](lna_core_layout.png)
"
close $handle
puts "datasheet: wrote [file join $root doc datasheet.md]"
