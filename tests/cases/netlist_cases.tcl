# Netlists and logs for tests/test_commands.tcl, written the way the schematic, Magic's extraction
# and ngspice write them

namespace eval netlist_cases {}

# the core as hierarchical schematic files: six input devices under xin, a decoy npn in the PTAT core
proc netlist_cases::schematic {path} {
    set handle [open $path w]
    puts $handle {* lna_core: input stage and PTAT core
.subckt lna_core rfin e ch b c ea pgate vref pd pdb vdd vss
xin rfin e ch b c vss cb_input
xptat ea pgate vref pd pdb vdd vss ptat_core
.ends lna_core

.subckt cb_input rfin e ch b c vss
xq1 c b e vss npn13G2 Nx=10
xq2 c b e vss npn13G2 Nx=10
xq3 c b e vss
+ npn13G2 Nx=10
* a comment line
xcc e rfin cap_cmim w=73u l=73u
xre1 ch vss vss rsil w=2u l=7u
.ends cb_input

.subckt ptat_core ea pgate vref pd pdb vdd vss
xqa0 na na vss vss npn13G2 Nx=1
xqb0 nq nq vss vss npn13G2 Nx=10
.ends ptat_core}
    close $handle
}

# the same core, flat, with the devices renumbered and a shorted dummy
proc netlist_cases::extracted {path} {
    set handle [open $path w]
    puts $handle {* lna_core, extracted by Magic
.subckt lna_core rfin e ch b c ea pgate vref pd pdb vdd vss
X0 net_1 net_2 vss rsil l=7u w=2u
X12 xptat_na xptat_na vss vss npn13g2 nx=1
X40 vss vss vss vss npn13g2 nx=1
X266 c b e vss npn13g2 nx=10
X267 c b e vss npn13g2 nx=10
C1 e vss 5.3e-14
.ends}
    close $handle
}

proc netlist_cases::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# an ngspice ASCII raw file of a transient written from 0.99 us: two points, three node voltages
# (one an inner device node), one branch current
proc netlist_cases::raw {path} {
    set handle [open $path w]
    puts -nonewline $handle "Title: suture-lna gm_re
Date: Sat Dec 26 20:09:27  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(en)\tvoltage
\t2\tv(xlna.e)\tvoltage
\t3\tv(n.xenbuf.xp0.nsg13_lv_pmos#gp)\tvoltage
\t4\ti(vsup)\tcurrent
Values:
 0\t9.900000000000000e-07
\t1.199999870746732e+00
\t8.100000000000000e-03
\t1.200000000000000e+00
\t-1.150000000000000e-03
 1\t1.000000000000000e-06
\t1.199999870746808e+00
\t8.300000000000000e-03
\t1.190000000000000e+00
\t-1.160000000000000e-03
"
    close $handle
}
