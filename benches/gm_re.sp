suture-lna gm_re: gm R_E of the input device at the DC operating point
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load
vsrc emf 0 dc 0
rs emf rfin 50

.control
op
let gm = @q.xlna.xcore.xin.xq1.qnpn13g2[gm] + @q.xlna.xcore.xin.xq2.qnpn13g2[gm] + @q.xlna.xcore.xin.xq3.qnpn13g2[gm] + @q.xlna.xcore.xin.xq4.qnpn13g2[gm] + @q.xlna.xcore.xin.xq5.qnpn13g2[gm] + @q.xlna.xcore.xin.xq6.qnpn13g2[gm]
let ic = @q.xlna.xcore.xin.xq1.qnpn13g2[ic] + @q.xlna.xcore.xin.xq2.qnpn13g2[ic] + @q.xlna.xcore.xin.xq3.qnpn13g2[ic] + @q.xlna.xcore.xin.xq4.qnpn13g2[ic] + @q.xlna.xcore.xin.xq5.qnpn13g2[ic] + @q.xlna.xcore.xin.xq6.qnpn13g2[ic]
let ib = @q.xlna.xcore.xin.xq1.qnpn13g2[ib] + @q.xlna.xcore.xin.xq2.qnpn13g2[ib] + @q.xlna.xcore.xin.xq3.qnpn13g2[ib] + @q.xlna.xcore.xin.xq4.qnpn13g2[ib] + @q.xlna.xcore.xin.xq5.qnpn13g2[ib] + @q.xlna.xcore.xin.xq6.qnpn13g2[ib]
* R_E as the junction sees it at DC: choke and rsil from the emitter pin, plus the
* devices' own emitter resistance, 28.5 ohm / Nx each at 27 C with the model's exponent -0.42
let kelvin = @rs[temp] + 273.15
let r_ext = v(xlna.e)/(ic + ib)
let r_int = 28.5/10/6*(kelvin/300.15)^(-0.42)
let gm_re = gm*(r_ext + r_int)
let i_in_ma = ic*1e3
let vref_mv = v(xlna.vref)*1e3
print i_in_ma vref_mv gm_re
.endc
.end
