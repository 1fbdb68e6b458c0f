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

* KLU: the same operating point as Sparse, a little sooner on the extraction
.options klu

.control
* gm_re.tcl runs this deck from its wake: en held low, raised with a real edge, and ngspice's search
* seeded with the node voltages 1 us later (command::run_woken). Where that fails, the deck runs as
* written, with the operating point found as the circuit finds it at power-on, by a transient of 20 us
* with the supplies on from zero and no search: ngspice's search alone fails in some mismatch samples of
* the extraction with wiring resistance, and its own transient fallback, which starts from the failed
* search's state, can run for minutes or end anywhere (the note on the enabled operating point).
optran 0 0 0 10n 20u 0
op
let kelvin = @rs[temp] + 273.15

* input devices in parallel
* Each instance's re is the model's own, scaled to its junction temperature (ambient plus self-heating).
let gm = 0
let ic = 0
let ib = 0
let conductance = 0
foreach device xin.xq1 xin.xq2 xin.xq3 xin.xq4 xin.xq5 xin.xq6
  let gm = gm + @q.xlna.xcore.{$device}.qnpn13g2[gm]
  let ic = ic + @q.xlna.xcore.{$device}.qnpn13g2[ic]
  let ib = ib + @q.xlna.xcore.{$device}.qnpn13g2[ib]
  let re_model = @xlna.xcore.{$device}:npn13g2_nx_vbic[re]
  let xre = @xlna.xcore.{$device}:npn13g2_nx_vbic[xre]
  let tnom = @xlna.xcore.{$device}:npn13g2_nx_vbic[tnom] + 273.15
  let junction = kelvin + v(xlna.xcore.{$device}.t)
  let conductance = conductance + 1/(re_model*(junction/tnom)^xre)
end

* R_E as the junction sees it at DC: choke and rsil from the emitter pin, plus re
let r_ext = v(xlna.e)/(ic + ib)
let re_ohm = 1/conductance
let gm_re = gm*(r_ext + re_ohm)
let i_in_ma = ic*1e3
let vref_mv = v(xlna.vref)*1e3
let offset_mv = (v(xlna.e) - v(xlna.vref))*1e3
print i_in_ma vref_mv offset_mv re_ohm gm_re

* collector current per emitter of each HBT group
* gm_re.tcl fills in Qa and Qb, found by their collector nets, and each group's emitter count.
let qa_ic = 0
foreach qa xptat.xqa0
  let qa_ic = qa_ic + @q.xlna.xcore.{$qa}.qnpn13g2[ic]
end
let qb_ic = 0
foreach qb xptat.xqb0
  let qb_ic = qb_ic + @q.xlna.xcore.{$qb}.qnpn13g2[ic]
end
let input_nx = 60
let qa_nx = 12
let qb_nx = 240
let input_ua_per_nx = ic/input_nx*1e6
let qa_ua_per_nx = qa_ic/qa_nx*1e6
let qb_ua_per_nx = qb_ic/qb_nx*1e6
print input_ua_per_nx qa_ua_per_nx qb_ua_per_nx
.endc
.end
