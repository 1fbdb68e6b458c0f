suture-lna two_tone: 2.40 and 2.44 GHz from 50 ohm, one 25 ns window after 25 ns, at two levels
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load

* EMF amplitude per tone, sqrt(8 x 50 ohm x P): -40 dBm is 6.325 mV, -30 dBm is 20.0 mV
.param tone = 6.325m
vtone1 emf mid dc 0 ac 1 sin(0 {tone} 2.40g)
vtone2 mid 0 dc 0 sin(0 {tone} 2.44g)
rs emf rfin 50

.control
save rfout emf xlna.b
set wr_singlescale
set wr_vecnames

ac lin 4 2.36g 2.48g
let gain = mag(v(rfout)/v(emf))
wrdata two_tone_gain.dat gain

* A 2 ps cap on the step keeps it uniform. With 5 ps the step control followed the 40 MHz
* envelope and left a floor 75 to 80 dB under the tones in the IM3 bins.
tran 2p 50n 25n 2p
linearize v(rfout) v(xlna.b)
let out = v(rfout)
let base = v(xlna.b)
wrdata two_tone_quiet_wave.dat out base
destroy all

alterparam tone = 20m
reset
tran 2p 50n 25n 2p
linearize v(rfout) v(xlna.b)
let out = v(rfout)
let base = v(xlna.b)
wrdata two_tone_loud_wave.dat out base
.endc
.end
