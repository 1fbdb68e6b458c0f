suture-lna wake: enable from power-down, settling, supply power and power-down current
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

* the LNA alone on vsup; the enable buffer and the load have their own supplies
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vnext vdd_next 0 {vdd}

* op: enabled (the final current); transient: powered down, woken at 1 us, dropped at 3 us for 125 ns,
* powered down again at 6 us
ven en_drive 0 dc {vdd} pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0 3.125u 0 3.1251u {vdd} 6u {vdd} 6.0001u 0)
xenbuf en en_drive vdd_logic 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd_next 0 mixer_load
vsrc emf 0 dc 0
rs emf rfin 50

.control
* I_in is the tank coil's current, because the extracted core's parallel input devices have no names
save en vdd i(vsup) @l.xlna.xlt.lcoil[i] @r.xlna.xlt.rpar[i]
* The enabled operating point is found as the circuit finds it, by 20 us with the supplies on from zero
* and no search (`optran 0 0 0`): ngspice's search fails in some mismatch samples of the extraction with
* wiring resistance, and its own transient fallback starts from the failed search's state (the note on
* the enabled operating point). That transient runs each source's waveform from its start, so the enable
* is held at its DC value for it. ngspice's default search is restored for the transient's start.
let supply_dc = @vsup[dc]
let en_shape = @ven[pwl]
alter @ven[pwl] = [ 0 $&supply_dc 1 $&supply_dc ]
optran 0 0 0 10n 20u 0
op
let i_op = @l.xlna.xlt.lcoil[i] + @r.xlna.xlt.rpar[i]
optran 1 1 1 100n 10u 0
alter @ven[pwl] = en_shape
set i_final = "$&i_op"
let supply_v = v(vdd)
set supply = "$&supply_v"

* A 10 ns cap on the step; the step control shortens it where the circuit moves. Against a 2 ns cap,
* at tt on the rc extraction without mismatch, run by hand, the settling
* times moved by under 1 ns, the supply power by 2 parts in 10^5 and the power-down current by 0.01%,
* and the run took two thirds of the time.
* A looser truncation-error factor for this transient alone: with the project's trtol=1 the step
* collapsed as en fell in one mismatch draw at fast, and with ngspice's default of 7 at the handover in
* another at tt (the note on HBT timesteps). The enabled operating point above keeps trtol=1.
* benches/wake_run.tcl runs the deck again with 3, then 5, where the step still stalls.
option trtol=4
tran 1n 16u 0 10n
let i_in = @l.xlna.xlt.lcoil[i] + @r.xlna.xlt.rpar[i]
let error = abs(i_in/$i_final - 1)
let half = $supply/2

* first wake, from full power-down
meas tran en_rise when v(en)=half rise=1
meas tran settled when error=0.05 fall=last from=1u to=2.99u
let settle_us = (settled - en_rise)*1e6

* second wake after the shortest low time of en
meas tran en_rise_gap when v(en)=half rise=2
meas tran settled_gap when error=0.05 fall=last from=3.1u to=5u
let settle_gap_us = (settled_gap - en_rise_gap)*1e6

* supply, enabled and powered down
* Power-down current is read 9 us after en falls from the enabled state, once the bias nodes have
* discharged; the reading 2 us earlier shows that it has settled.
meas tran i_on avg i(vsup) from=2.5u to=2.99u
meas tran i_off_early avg i(vsup) from=12u to=13u
meas tran i_off avg i(vsup) from=15u to=16u
let supply_mw = -i_on*$supply*1e3
let pd_na = -i_off*1e9
let pd_early_na = -i_off_early*1e9
let i_in_ma = $i_final*1e3
print i_in_ma settle_us settle_gap_us supply_mw pd_early_na pd_na
.endc
.end
