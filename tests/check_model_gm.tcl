#!/usr/bin/env tclsh
# Own check of the model's fitted baseband gm R_E against the gm_re row's limits

set root [file dirname [file dirname [file normalize [info script]]]]

# gm_re limits from the locked rows
source [file join $root benches limits.tcl]
if {[catch {limits::row $root [file join $root signoff lna.limits.toml] gm_re} row]
    || ![dict exists $row min] || ![dict exists $row max]} {
    puts "check-model-gm: signoff/lna.limits.toml gives no min and max of the gm_re row"
    exit 1
}
set low [dict get $row min]
set high [dict get $row max]

set out [file join $root build model_gm]
file delete -force $out
cd $root
if {[catch {exec signoff sim signoff/lna.toml model --corner tt --out $out 2>@1} text]} {
    puts $text
    puts "check-model-gm: the model testbench did not run"
    exit 1
}
puts $text
if {![regexp -line {^model tt: .*\mgm_re=([^,\s]+)} $text -> gm_re] || ![string is double -strict $gm_re]} {
    puts "check-model-gm: the model testbench printed no gm_re"
    exit 1
}
if {$gm_re < $low || $gm_re > $high} {
    puts [format "check-model-gm: fitted gm R_E %.4f outside %.2f to %.2f" $gm_re $low $high]
    exit 1
}
puts [format "check-model-gm: fitted gm R_E %.4f within %.2f to %.2f" $gm_re $low $high]
