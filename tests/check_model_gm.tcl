#!/usr/bin/env tclsh
# Own check of the model's fitted baseband gm R_E: runs the model testbench at tt and fails unless
# the figure lies within the gm_re row's limits (0.30 to 0.37, the specification's). The R_REF fault
# planted by tests/faults/ref_unit_short.patch lowers V_REF and so the fitted gm R_E, and must fail it.

set low 0.30
set high 0.37
set root [file dirname [file dirname [file normalize [info script]]]]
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
