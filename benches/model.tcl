#!/usr/bin/env tclsh
# model testbench as a command: block simulations of the amplifier at the corner, the fit, and the
# same two-tone test on the fitted Verilog-A model and on the transistors

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here command.tcl]
source [file join $here netlist.tcl]
source [file join $here model_fit.tcl]

# "name = value" lines of a print, as a dict
proc printed {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach {whole name value} [regexp -all -inline -line {^(?:\w+\.)?(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "$path: $name is '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# {f re im} rows of one pair of columns
proc pairs {path columns {least 3}} {
    two_tone::read_table $path [linsert $columns 0 frequency] $least
}

# the row of a sweep at frequency f
proc at_frequency {rows f} {
    foreach row $rows {
        if {abs([lindex $row 0] - $f) < 1e-6 * $f} {
            return $row
        }
    }
    error "no point at [expr {$f / 1e6}] MHz in the sweep"
}

# a deck of the model with the fitted parameters
proc model_deck {folder template model_line} {
    global here
    set deck [file join $folder [file tail $template]]
    command::write_deck $deck [file join $here $template] [command::setting HEADER] [command::setting NETLIST] \
        [list {^\.model lna_fitted } $model_line]
    return $deck
}

if {[catch {
    set folder [command::setting DIR]
    set netlist [command::setting NETLIST]
    fit::read_choke [file join $root circuits coils.spice]

    # model
    exec openvaf [file join $root model lna.va] -o [file join $folder lna.osdi] 2>@1

    # block simulations: operating point, impedances, noise and wake
    set devices [netlist::find [netlist::load $netlist] lna_core npn13g2 {c * e}]
    set probed [file join $folder probed.spice]
    set probe [netlist::probe_emitters $netlist $probed lna_core $devices]
    set deck [file join $folder model_fit.sp]
    command::write_deck $deck [file join $here model_fit.sp] [command::setting HEADER] $probed
    set handle [open $deck r]
    # the input devices' own base, behind the core's base feed: xin.bi in the schematic, xin_bi when flat
    set base [expr {[string first . [lindex $devices 0]] >= 0 ? "xin.bi" : "xin_bi"}]
    set text [string map [list v.xlna.xcore.vprobe v.xlna.xcore.$probe v(xlna.b) v(xlna.xcore.$base)] [read $handle]]
    close $handle
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    command::run_seeded $deck
    set op [printed [file join $folder model_op.txt]]

    # the junction alone, held at that operating point
    set deck [file join $folder model_junction.sp]
    set values {}
    foreach name {v_base v_emitter v_collector v_gate v_pd v_pdb} {
        lappend values "$name = [dict get $op $name]"
    }
    command::write_deck $deck [file join $here model_junction.sp] [command::setting HEADER] $netlist \
        [list {^\.param v_base } ".param [join $values { }]"]
    file delete [file join $folder model_junction_ac.dat]
    command::run_seeded $deck

    # transistors, as the two_tone testbench
    set deck [file join $folder two_tone.sp]
    command::write_deck $deck [file join $here two_tone.sp] [command::setting HEADER] $netlist
    command::run_seeded $deck

    # fit
    set v0 [expr {[dict get $op v_base] - [dict get $op v_emitter]}]
    set parameters [fit::junction [two_tone::read_table [file join $folder model_junction.dat] {v_be i_e}] $v0]
    if {abs([dict get $parameters i_bias] / [dict get $op i_bias] - 1) > 0.01} {
        error [format "the junction sweep gives %.4g A at the operating point, not %.4g A" \
            [dict get $parameters i_bias] [dict get $op i_bias]]
    }
    set parameters [dict merge $parameters [fit::charge [two_tone::read_table [file join $folder model_junction_ac.dat] {step y_re y_im}] 2.44e9]]
    set baseband [file join $folder model_ac1]
    set carrier [file join $folder model_ac2]
    set harmonic [file join $folder model_ac3]
    dict set parameters c_c [fit::coupling [pairs $carrier {source_re source_im}]]
    set radio [concat [pairs $carrier {node_re node_im}] [pairs $harmonic {node_re node_im}]]
    set parameters [dict merge $parameters [fit::shunt $radio $parameters]]
    set parameters [dict merge $parameters [fit::base [pairs $carrier {base_re base_im}] [pairs $harmonic {base_re base_im}]]]

    # baseband: what the junction sees in all, node and base side together
    set total {}
    foreach node [pairs $baseband {node_re node_im} 10] base [pairs $baseband {base_re base_im} 10] {
        lassign $node f node_re node_im
        lappend total [list $f [expr {$node_re + [lindex $base 1]}] [expr {$node_im + [lindex $base 2]}]]
    }
    lassign [fit::baseband_range $total $parameters] lowest worst parameters

    # output and collector current
    set output [two_tone::read_table [file join $folder model_output.dat] {frequency zout_re zout_im load_re load_im} 3]
    set parameters [dict merge $parameters [fit::output $output]]
    set transfer [at_frequency [pairs $carrier {out_re out_im}] 2.44e9]
    set z_out [lrange [at_frequency $output 2.44e9] 1 2]
    dict set parameters alpha [fit::alpha [lrange $transfer 1 2] $z_out 2.44e9 $parameters]

    # wake and supply
    set wake [fit::wake [two_tone::read_table [file join $folder model_wake.dat] {time i_in i_vdd en_level}] \
        [dict get $op i_bias] [expr {[command::setting VDD] / 2.0}]]
    dict set parameters tau [dict get $wake tau]
    dict set parameters i_off [dict get $wake i_off]
    dict set parameters i_rest [expr {max(0.0, [dict get $op i_supply] - [dict get $parameters alpha] * [dict get $op i_bias] - [dict get $wake i_off])}]
    dict set parameters v_on [expr {[command::setting VDD] / 2.0}]
    foreach {key value} [list l_ch [dict get $fit::choke l] r_dc [dict get $fit::choke r_dc] r_p [dict get $fit::choke r_p]] {
        dict set parameters $key $value
    }

    # noise: the model's NF is linear in g_noise, so two runs place it
    set transistor_nf [dict get [printed [file join $folder model_noise.txt]] nf_db]
    set figures {}
    foreach trial {0.0 1e-3} {
        dict set parameters g_noise $trial
        set text [command::run [model_deck $folder model_noise.sp [fit::model_line lna_fitted $parameters]]]
        if {![regexp -line {^nf_db = (\S+)$} $text -> nf] || ![string is double -strict $nf]} {
            error "the model's noise run printed no nf_db"
        }
        lappend figures [expr {10 ** ($nf / 10.0)}]
    }
    lassign $figures bare loaded
    set wanted [expr {10 ** ($transistor_nf / 10.0)}]
    dict set parameters g_noise [expr {max(0.0, 1e-3 * ($wanted - $bare) / ($loaded - $bare))}]

    # the model's two-tone test
    set line [fit::model_line lna_fitted $parameters]
    set handle [open [file join $folder model_parameters.txt] w]
    puts $handle $line
    close $handle
    command::run [model_deck $folder model_two_tone.sp $line]
    set model [two_tone::measure_levels $folder model_quiet model_loud model]
    set transistors [two_tone::measure_levels $folder two_tone_quiet two_tone_loud two_tone]

    # what the junction sees at the narrowest valid spacing and at 40 MHz
    set narrowest [at_frequency $total $lowest]
    set z_error [expr {100 * [fit::mag [fit::sub [fit::seen $lowest $parameters] [lrange $narrowest 1 2]]] / [fit::mag [lrange $narrowest 1 2]]}]
    set gm_re [expr {[dict get $parameters a1] * [lindex [fit::seen 40e6 $parameters] 0]}]
} message]} {
    puts stderr "model: $message"
    exit 1
}

set quiet_error [expr {abs([dict get $model quiet_iip3_dbm] - [dict get $transistors quiet_iip3_dbm])}]
set loud_error [expr {abs([dict get $model loud_iip3_dbm] - [dict get $transistors loud_iip3_dbm])}]
foreach {name value format} [list \
    iip3_dbm [dict get $model iip3_dbm] %.3f \
    transistor_iip3_dbm [dict get $transistors iip3_dbm] %.3f \
    quiet_error_db $quiet_error %.3f \
    loud_error_db $loud_error %.3f \
    im3_slope [dict get $model slope] %.3f \
    gm_re $gm_re %.4f \
    lowest_spacing_mhz [expr {$lowest / 1e6}] %.2f \
    z_error_pct $z_error %.3f \
    nf_db [expr {10 * log10($bare + [dict get $parameters g_noise] / 1e-3 * ($loaded - $bare))}] %.3f \
    transistor_nf_db $transistor_nf %.3f \
    tau_us [expr {[dict get $parameters tau] * 1e6}] %.4f \
    iip3_error_db [expr {max($quiet_error, $loud_error)}] %.3f] {
    puts [format "%s = $format" $name $value]
}
