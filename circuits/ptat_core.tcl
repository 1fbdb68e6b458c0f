#!/usr/bin/env tclsh
# Types out ptat_core.spice, whose arrays of npn and rsil units are regular.
# usage: tclsh circuits/ptat_core.tcl ?OUTPUT?   (default: ptat_core.spice beside this script)

# R_PTAT count sets gm R_E: it is ln N x (R_REF / R_PTAT) x (1 + re / (R_E + R_DC))
set ptat_units 55
set ref_units 6

# Qa and Qb as N = 20: 24 single-emitter units against 48 of Nx 10. The kit gives every npn13G2 instance
# its own 10% spread of area whatever its Nx, so delta-VBE matches only as well as the unit count allows.
set qa_units 24
set qb_units 48
set unit "rsil w=2u l=7u"
# W/L 80: wide enough that pgate sits high at ss, -20 C, where the error amplifier's output is pgate
# itself; every pgate copy in the design was doubled with it (the note on the PTAT amplifier in saturation)
set pmos_unit "sg13_lv_pmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u"

set lines {}
proc emit {args} {
    global lines
    lappend lines [join $args " "]
}

emit "* delta-VBE PTAT core with error amplifier"
emit "* Written by ptat_core.tcl; edit that script, not this file."
emit ".subckt ptat_core ea pgate vref pd pdb vdd vss"
emit ""
emit "* branch mirrors and reference copy"
emit "xpa na pgate vdd vdd $pmos_unit"
emit "xpb nb pgate vdd vdd $pmos_unit"
emit "xpref vref pgate vdd vdd $pmos_unit"
emit ""
emit "* Qa, $qa_units x Nx 1"
for {set index 0} {$index < $qa_units} {incr index} {
    emit "xqa$index na na vss vss npn13G2 Nx=1"
}
emit ""
emit "* Qb, $qb_units x Nx 10"
for {set index 0} {$index < $qb_units} {incr index} {
    emit "xqb$index nq nq vss vss npn13G2 Nx=10"
}
emit ""
# a series chain of rsil units from top to bottom, every unit its own instance
proc chain {prefix count top bottom} {
    global unit
    for {set index 0} {$index < $count} {incr index} {
        set upper [expr {$index == 0 ? $top : "$prefix$index"}]
        set lower [expr {$index == $count - 1 ? $bottom : "$prefix[expr {$index + 1}]"}]
        emit "x$prefix$index $upper $lower vss $unit"
    }
}

emit "* R_PTAT, $ptat_units units, about 48 uA"
chain rp $ptat_units nb nq
emit ""
emit "* R_REF, $ref_units units, vref about 8.5 mV"
chain rr $ref_units vref vss

foreach block {
{
* error amplifier, Qb side on the diode half
* 440 um2 each, because the offset adds straight to delta-VBE. W/L 4.4 sets the pair's VGS between two
* limits: low enough at ff, 85 C for the tail units to stay saturated under Qa's VBE, and high enough
* at ss, -20 C for xm2, whose drain sits at pgate.
xm1 mirror nb tail vss sg13_lv_nmos w=44u l=10u ng=4 as=12.76p ad=12.76p ps=90.32u pd=90.32u
xm2 ea na tail vss sg13_lv_nmos w=44u l=10u ng=4 as=12.76p ad=12.76p ps=90.32u pd=90.32u
* unit density, so the mirror node sits at pgate's level
xml1 mirror mirror vdd vdd sg13_lv_pmos w=120u l=2u ng=12 as=34.8p ad=34.8p ps=246.96u pd=246.96u
xml2 ea mirror vdd vdd sg13_lv_pmos w=120u l=2u ng=12 as=34.8p ad=34.8p ps=246.96u pd=246.96u
}
{
* tail from a pgate copy, 2:3
xptail tailbias pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u
xnb1 tailbias tailbias vss vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xnb2 tailbias tailbias vss vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xnt0 tail tailbias tailfoot vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xnt1 tail tailbias tailfoot vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xnt2 tail tailbias tailfoot vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xtailon tailfoot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u
}
{
* start-up balance
* about 0.5 pF, evens the charging of the two branches, so the amplifier does not overshoot
xcna na vss cap_cmim w=18u l=18u
}
{
* power-down clamps
xoffea ea pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xoffpg pgate pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xofftail tailbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Grounding both branch nodes in power-down keeps the input pair off, because the tail
* devices leak several hundred nA at ff, 85 C.
xoffna na pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xoffnb nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
}
} {
    foreach line [split [string trimright $block] "\n"] {
        emit $line
    }
}
emit ""
emit ".ends ptat_core"

set output [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [info script]] ptat_core.spice]}]
set handle [open $output w]
puts $handle [join $lines "\n"]
close $handle
