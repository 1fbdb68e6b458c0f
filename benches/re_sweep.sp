suture-lna re_sweep: two-tone IIP3 over a schematic sweep of R_E, R_REF scaled alike so gm stays fixed
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

* the core's schematic, whose R_E and R_REF units the sweep alters by name
.include ../circuits/lna_core.spice
.include ../circuits/cb_input.spice
.include ../circuits/ptat_core.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load

* -30 dBm available per tone, the louder of the two_tone levels
.param tone = 20m
vtone1 emf mid dc 0 ac 1 sin(0 {tone} 2.40g)
vtone2 mid 0 dc 0 sin(0 {tone} 2.44g)
rs emf rfin 50

.control
set wr_singlescale
set wr_vecnames
save rfout emf xlna.b xlna.e xlna.xcore.xin.xq1.t xlna.xcore.xin.xq2.t xlna.xcore.xin.xq3.t xlna.xcore.xin.xq4.t xlna.xcore.xin.xq5.t xlna.xcore.xin.xq6.t
* rsil unit at tt, 27 C: R = slope x l + ends, from the unit at 7 and 14 um (28.76 and 53.02 ohm)
let slope = 3.4655e6
let ends = 4.5002
let choke = 0.8
let unit = slope*7e-6 + ends
echo "point scale gm_re re_ohm" > re_sweep_points.dat
let point = 0
* five points about the cancellation, three about gm R_E = 1
foreach scale 0.65 0.85 1.0 1.15 1.35 3.4 3.67 3.95
  let length_e = 7e-6*$scale
  let ratio = ((slope*length_e + ends)/2 + choke)/(unit/2 + choke)
  let length_ref = (unit*ratio - ends)/slope
  alter @n.xlna.xcore.xin.xre1.nr1[l] = length_e
  alter @n.xlna.xcore.xin.xre2.nr1[l] = length_e
  alter @n.xlna.xcore.xptat.xrr0.nr1[l] = length_ref
  alter @n.xlna.xcore.xptat.xrr1.nr1[l] = length_ref
  alter @n.xlna.xcore.xptat.xrr2.nr1[l] = length_ref
  alter @n.xlna.xcore.xptat.xrr3.nr1[l] = length_ref
  alter @n.xlna.xcore.xptat.xrr4.nr1[l] = length_ref
  alter @n.xlna.xcore.xptat.xrr5.nr1[l] = length_ref

  set index = "$&point"
  op
  let kelvin = @rs[temp] + 273.15
  let gm = 0
  let ie = 0
  let conductance = 0
  foreach device xq1 xq2 xq3 xq4 xq5 xq6
    let gm = gm + @q.xlna.xcore.xin.{$device}.qnpn13g2[gm]
    let ie = ie + @q.xlna.xcore.xin.{$device}.qnpn13g2[ic] + @q.xlna.xcore.xin.{$device}.qnpn13g2[ib]
    let re_model = @xlna.xcore.xin.{$device}:npn13g2_nx_vbic[re]
    let xre = @xlna.xcore.xin.{$device}:npn13g2_nx_vbic[xre]
    let tnom = @xlna.xcore.xin.{$device}:npn13g2_nx_vbic[tnom] + 273.15
    let junction = kelvin + v(xlna.xcore.xin.{$device}.t)
    let conductance = conductance + 1/(re_model*(junction/tnom)^xre)
  end
  let re_ohm = 1/conductance
  let gm_re = gm*(v(xlna.e)/ie + re_ohm)
  echo "$index $scale $&gm_re $&re_ohm" >> re_sweep_points.dat

  ac lin 4 2.36g 2.48g
  let gain = mag(v(rfout)/v(emf))
  wrdata re_sweep_{$index}_gain.dat gain

  tran 2p 50n 25n 2p
  linearize v(rfout) v(xlna.b)
  let out = v(rfout)
  let base = v(xlna.b)
  wrdata re_sweep_{$index}_wave.dat out base
  destroy all
  let point = point + 1
end
.endc
.end
