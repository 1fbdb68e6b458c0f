suture-lna model noise: spot noise figure of the Verilog-A model at 2.44 GHz
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
nlna rfin rfout en vdd 0 lna_fitted
xload rfout vdd 0 mixer_load

* the fitted parameters, typed in by the command testbench
.model lna_fitted lna_model

vsrc emf 0 dc 0 ac 1
rs emf rfin 50

.control
pre_osdi lna.osdi
noise v(rfout) vsrc lin 1 2.44g 2.44g 1
let kelvin = @rs[temp] + 273.15
let excess = (onoise_spectrum^2 - onoise_rs^2)/onoise_rs^2
let nf_db = 10*log10(1 + excess*kelvin/290)
print nf_db
.endc
.end
