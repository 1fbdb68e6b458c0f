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
op
let i_op = @l.xlna.xlt.lcoil[i] + @r.xlna.xlt.rpar[i]
* ngspice's search can end on its transient fallback with the core off (under 0.1 mA); the operating
* point is then searched for once more with node shunts of 10 Gohm (the note on the enabled operating
* point), and a second miss fails the run at its settling measure.
if i_op < 1e-4
  option rshunt=1e10
  op
  let i_op = @l.xlna.xlt.lcoil[i] + @r.xlna.xlt.rpar[i]
  option rshunt=1e12
end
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
