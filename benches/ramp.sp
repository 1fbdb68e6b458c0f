suture-lna ramp: PTAT start-up at the end of a 10 us supply ramp, en tied high
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

* op: the supply up (the final current); transient: from 0 V
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xenbuf en vdd vdd 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load
vsrc emf 0 dc 0
rs emf rfin 50

.control
* I_in is the tank coil's current, because the extracted core's parallel input devices have no names
save vdd @l.xlna.xlt.lcoil[i] @r.xlna.xlt.rpar[i]
* The enabled operating point is found as the circuit finds it, by 20 us with the supplies on from zero
* and no search (`optran 0 0 0`): ngspice's search fails in some mismatch samples of the extraction with
* wiring resistance, and its own transient fallback starts from the failed search's state (the note on
* the enabled operating point). That transient runs each source's waveform from its start, so the supply
* is held at its DC value for it. ngspice's default search is restored for the transient's start.
let supply_dc = @vsup[dc]
let supply_shape = @vsup[pwl]
alter @vsup[pwl] = [ 0 $&supply_dc 1 $&supply_dc ]
optran 0 0 0 10n 20u 0
op
let i_op = @l.xlna.xlt.lcoil[i] + @r.xlna.xlt.rpar[i]
optran 1 1 1 100n 10u 0
alter @vsup[pwl] = supply_shape
set i_final = "$&i_op"

tran 5n 14u 0 10n
let i_in = @l.xlna.xlt.lcoil[i] + @r.xlna.xlt.rpar[i]
let error = abs(i_in/$i_final - 1)
meas tran settled when error=0.05 fall=last from=1u to=14u
meas tran error_end find error at=14u
* within 5% before the ramp ends counts as settled at its end
let settle_us = (settled - 10u)*1e6
if settle_us < 0
  let settle_us = 0
end
print settle_us error_end
.endc
.end
