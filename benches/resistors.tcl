#!/usr/bin/env tclsh
# R_E, R_REF and R_PTAT as the extracted core's wiring leaves them, against their unit counts.
# The core's netlist is kept to its resistors, each Qa and Qb junction shorted, and a current is forced
# where the circuit forces it: into ch for R_E, into xpref's drain for R_REF, and into both mirror drains
# for R_PTAT, whose figure is read between the error amplifier's two gates, as the loop sees it.
# Then the wiring of the base bypass and of C_E: 1 mA shared among the units' bottom plates and
# returned from the star, and for C_E also shared among its top plates and returned from ch.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here command.tcl]
source [file join $here netlist.tcl]

# the pieces of a flat cell's nets that the MOS devices on nets {drain gate source} touch at TERMINAL
proc mos_node {instances model nets terminal} {
    set found [lsort -unique [lmap device [netlist::on_nets $instances $model $nets] {lindex $device 1 $terminal}]]
    if {[llength $found] == 0} {
        error "no $model on nets [join $nets {, }]"
    }
    return $found
}

# alter lines that set the sources PREFIX0 to PREFIX(count-1) to one current
proc share {out prefix count current} {
    for {set index 0} {$index < $count} {incr index} {
        puts $out "alter $prefix$index dc = $current"
    }
}

# unit counts from the schematics
proc count {file pattern} {
    global root
    set handle [open [file join $root circuits $file] r]
    set text [read $handle]
    close $handle
    return [llength [regexp -all -inline -line $pattern $text]]
}

if {[catch {
    set netlist [command::setting NETLIST]
    set cell [dict get [netlist::load $netlist] lna_core]
    set instances [dict get $cell instances]

    # resistors of the core, as written
    set handle [open $netlist r]
    set lines [netlist::logical_lines [string tolower [read $handle]]]
    close $handle
    set inside 0
    set kept {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq "lna_core"}] }
            .ends { set inside 0 }
            r* { if {$inside} { lappend kept $line } }
            x* { if {$inside && [lsearch -exact $words rsil] >= 0} { lappend kept $line } }
        }
    }

    # Qa and Qb with base, collector and emitter shorted
    set shorts {}
    set index 0
    foreach instance $instances {
        lassign $instance name nodes child
        if {$child ne "npn13g2" || ![regexp {^xptat_n[aq]} [lindex $nodes 0]]} {
            continue
        }
        lassign $nodes c b e
        lappend shorts "rjunction$index $b $e 1m" "rcollector$index $c $b 1m"
        incr index
    }
    if {$index == 0} {
        error "no Qa or Qb found on xptat_na or xptat_nq"
    }

    set force_a [lindex [mos_node $instances sg13_lv_pmos {xptat_na pgate vdd} 0] 0]
    set force_b [lindex [mos_node $instances sg13_lv_pmos {xptat_nb pgate vdd} 0] 0]
    set force_ref [lindex [mos_node $instances sg13_lv_pmos {vref pgate vdd} 0] 0]
    set sense_b [lindex [mos_node $instances sg13_lv_nmos {xptat_mirror xptat_nb xptat_tail} 1] 0]
    set sense_a [lindex [mos_node $instances sg13_lv_nmos {ea xptat_na xptat_tail} 1] 0]

    # the MIM units of the base bypass (top plate on the input devices' base) and of C_E (on ch)
    set bypass {}
    set ce {}
    foreach instance $instances {
        lassign $instance name nodes child
        if {$child ne "cap_cmim"} {
            continue
        }
        lassign $nodes top bottom
        if {[string match xin_bi* $top]} {
            lappend bypass $bottom
        } elseif {[string match ch* $top]} {
            lappend ce [list $top $bottom]
        }
    }
    if {[llength $bypass] == 0 || [llength $ce] == 0} {
        error "no base bypass or C_E units found among the core's cap_cmim"
    }

    set re_units [count cb_input.spice {^xre\d+ }]
    set ref_units [count ptat_core.spice {^xrr\d+ }]
    set ptat_units [count ptat_core.spice {^xrp\d+ }]

    set deck [file join [command::setting DIR] resistors.sp]
    set out [open $deck w]
    puts $out "suture-lna resistors: the core's resistors with their wiring"
    puts $out ".include \"[command::setting HEADER]\""
    puts $out [join $kept "\n"]
    puts $out [join $shorts "\n"]
    puts $out "vground vss 0 dc 0"
    puts $out ".option rshunt=1e12"
    puts $out "ire vss ch dc 0"
    puts $out "iref vss $force_ref dc 0"
    puts $out "ia vss $force_a dc 0"
    puts $out "ib vss $force_b dc 0"
    set index 0
    foreach bottom $bypass {
        puts $out "ibypass$index vss $bottom dc 0"
        incr index
    }
    set index 0
    foreach unit $ce {
        lassign $unit top bottom
        puts $out "icebottom$index vss $bottom dc 0"
        puts $out "icetop$index ch $top dc 0"
        incr index
    }
    puts $out "* one unit as the schematic has it, contacts in its model"
    puts $out "xunit unit 0 0 rsil w=2u l=7u"
    puts $out "iunit 0 unit dc 1m"
    puts $out ".control"
    puts $out "op"
    puts $out "alter ire dc = 1m"
    puts $out "op"
    puts $out "alter ire dc = 0"
    puts $out "alter iref dc = 1m"
    puts $out "op"
    puts $out "alter iref dc = 0"
    puts $out "alter ia dc = 1m"
    puts $out "alter ib dc = 1m"
    puts $out "op"
    puts $out "alter ia dc = 0"
    puts $out "alter ib dc = 0"
    # 1 mA shared among a group's sources, an op, and the sources off again
    foreach {prefix count} [list ibypass [llength $bypass] icebottom [llength $ce] icetop [llength $ce]] {
        share $out $prefix $count [expr {1e-3 / $count}]
        puts $out "op"
        share $out $prefix $count 0
    }
    puts $out "let unit_ohm = op1.v(unit)/1m"
    puts $out "let re_ohm = op2.v(ch)/1m"
    puts $out "let ref_ohm = op3.v(vref)/1m"
    puts $out "let ptat_ohm = (op4.v($sense_b) - op4.v($sense_a))/1m"
    puts $out "let re_schematic_ohm = unit_ohm/$re_units"
    puts $out "let ref_schematic_ohm = unit_ohm*$ref_units"
    puts $out "let ptat_schematic_ohm = unit_ohm*$ptat_units"
    puts $out "let re_extracted_pct = 100*(re_ohm/re_schematic_ohm - 1)"
    puts $out "let ref_extracted_pct = 100*(ref_ohm/ref_schematic_ohm - 1)"
    puts $out "let ptat_extracted_pct = 100*(ptat_ohm/ptat_schematic_ohm - 1)"
    puts $out "* R_E's wiring against R_REF's mean unit, in which Magic's contacts stand as in R_E's"
    puts $out "let re_wiring_pct = 100*(re_ohm*$re_units/(ref_ohm/$ref_units) - 1)"
    puts $out "let ratio_error_pct = 100*((ref_ohm/ptat_ohm)/(ref_schematic_ohm/ptat_schematic_ohm) - 1)"
    puts $out "print unit_ohm re_ohm re_schematic_ohm re_extracted_pct re_wiring_pct"
    puts $out "print ref_ohm ref_schematic_ohm ref_extracted_pct ptat_ohm ptat_schematic_ohm ptat_extracted_pct ratio_error_pct"
    # the mean voltage of the plates over the 1 mA that they share
    foreach {figure plot nodes reference} [list bypass_return_ohm op5 $bypass {} \
            ce_return_ohm op6 [lmap unit $ce {lindex $unit 1}] {} \
            ce_feed_ohm op7 [lmap unit $ce {lindex $unit 0}] ch] {
        set sum [join [lmap node $nodes {string cat "$plot.v($node)"}] " + "]
        set offset [expr {$reference eq "" ? "" : " - $plot.v($reference)"}]
        puts $out "let $figure = (($sum)/[llength $nodes]$offset)/1m"
    }
    puts $out "print bypass_return_ohm ce_return_ohm ce_feed_ohm"
    puts $out ".endc"
    puts $out ".end"
    close $out
    set text [command::run $deck]
} message]} {
    puts stderr "resistors: $message"
    exit 1
}
puts [join [command::figures $text] "\n"]
