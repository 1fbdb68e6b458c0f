suture-lna model junction: emitter current of the input devices against their base-emitter voltage
.include ../circuits/lna_core.spice

* the amplifier's operating point, typed in by the command testbench
.param v_base = 0.73 v_emitter = 0.0085 v_collector = 1.2 v_gate = 0.69 v_pd = 0 v_pdb = 1.2

* Base, collector and the PTAT mirror gates are held where the whole amplifier put them, so the
* bias loop is open and the sweep sees the devices alone.
vsup vdd 0 {vdd}
vbase b 0 {v_base}
vcollector c 0 {v_collector}
vgate pgate 0 {v_gate}
vpd pd 0 {v_pd}
vpdb pdb 0 {v_pdb}
vemitter e step {v_emitter}
vstep step 0 dc 0 ac 1
xcore rfin e ch b c pgate pgate vref pd pdb vdd 0 lna_core

.control
* 41 points over 20 mV about the operating point, in step with the emitter's swing at -30 dBm
dc vstep -10m 10m 0.5m
let v_be = v(b) - v(e)
let i_e = i(vemitter)
set wr_singlescale
set wr_vecnames
wrdata model_junction.dat v_be i_e
destroy all

* the junction's admittance at the carrier over the same span, whose imaginary part is its charge
* (diffusion and depletion), which the dc sweep can't see; step is the emitter's rise, so the
* junction's excursion is its negative and its current falls by the admittance
set appendwrite
foreach s -10m -7.5m -5m -2.5m 0 2.5m 5m 7.5m 10m
  alter vstep dc = $s
  ac lin 1 2.44g 2.44g
  let step = $s
  let y_re = real(-i(vemitter))
  let y_im = imag(-i(vemitter))
  wrdata model_junction_ac.dat step y_re y_im
  unset wr_vecnames
  destroy all
end
.endc
.end
