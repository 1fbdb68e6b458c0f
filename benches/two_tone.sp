suture-lna two_tone: 2.40 and 2.44 GHz from 50 ohm, one 25 ns window after 25 ns
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load

* -25 dBm available per tone: EMF amplitude sqrt(8 x 50 x 3.16 uW)
.param tone = 35.6m
vtone1 emf mid dc 0 ac 1 sin(0 {tone} 2.40g)
vtone2 mid 0 dc 0 sin(0 {tone} 2.44g)
rs emf rfin 50

.control
save rfout emf xlna.b
ac lin 4 2.36g 2.48g
let gain = mag(v(rfout)/v(emf))
set wr_singlescale
set wr_vecnames
wrdata two_tone_gain.dat gain

tran 5p 50n 25n 5p
linearize v(rfout) v(xlna.b)
let out = v(rfout)
let base = v(xlna.b)
wrdata two_tone_wave.dat out base
.endc
.end
