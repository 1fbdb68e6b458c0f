suture-lna model two_tone: the Verilog-A model with the fitted parameters, as the two_tone testbench
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
nlna rfin rfout en vdd 0 lna_fitted
xload rfout vdd 0 mixer_load

* the fitted parameters, typed in by the command testbench
.model lna_fitted lna_model

.param tone = 6.325m
vtone1 emf mid dc 0 ac 1 sin(0 {tone} 2.40g)
vtone2 mid 0 dc 0 sin(0 {tone} 2.44g)
rs emf rfin 50

.control
pre_osdi lna.osdi
save rfout emf nlna#loop
set wr_singlescale
set wr_vecnames

ac lin 4 2.36g 2.48g
let gain = mag(v(rfout)/v(emf))
wrdata model_gain.dat gain

* The loop node stands for the base: its drift across the window is the bias loop's.
tran 2p 50n 25n 2p
linearize v(rfout) v(nlna#loop)
let out = v(rfout)
let base = v(nlna#loop)
wrdata model_quiet_wave.dat out base
destroy all

alterparam tone = 20m
reset
tran 2p 50n 25n 2p
linearize v(rfout) v(nlna#loop)
let out = v(rfout)
let base = v(nlna#loop)
wrdata model_loud_wave.dat out base
.endc
.end
