suture-lna function: the whole circuit woken from power-down amplifies a 2.44 GHz tone into the mixer load
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
xenbuf en en_drive vdd 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load

* -30 dBm available, switched on 1.4 us after the enable
vtone emf 0 dc 0 sin(0 20m 2.44g 1.5u)
rs emf rfin 50

.control
save rfin rfout en
tran 10p 1.65u 0 20p
* 122 whole periods
meas tran out_pp pp v(rfout) from=1.6u to=1.65u
meas tran in_pp pp v(rfin) from=1.6u to=1.65u
let gain_db = 20*log10(out_pp/in_pp)
print gain_db
.endc
.end
