suture-lna ac: S11, gain into the mixer load, Edwards-Sinsky mu
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load

* 50 ohm source
vsrc emf 0 dc 0 ac 1
rs emf rfin 50

* two-port probes, open at DC
iport1 0 rfin dc 0 ac 0
iport2 0 rfout dc 0 ac 0

.control
save rfin rfout emf
ac lin 61 2.35g 2.50g
let s11_db = db(2*v(rfin)/v(emf) - 1)
let gain_db = db(v(rfout)/v(rfin))
meas ac s11_max_db max s11_db from=2.35e9 to=2.50e9
meas ac gain_min_db min gain_db from=2.40e9 to=2.48e9
meas ac gain_centre_db find gain_db at=2.44e9

* open-circuit Z of the amplifier with its load, then S in 50 ohm
alter rs 1e12
alter iport1 acmag = 1
ac dec 40 10meg 100g
alter iport1 acmag = 0
alter iport2 acmag = 1
ac dec 40 10meg 100g
let z11 = ac2.v(rfin)/50
let z21 = ac2.v(rfout)/50
let z12 = ac3.v(rfin)/50
let z22 = ac3.v(rfout)/50
let det = (z11 + 1)*(z22 + 1) - z12*z21
let s11 = ((z11 - 1)*(z22 + 1) - z12*z21)/det
let s22 = ((z11 + 1)*(z22 - 1) - z12*z21)/det
let s12 = 2*z12/det
let s21 = 2*z21/det
let delta = s11*s22 - s12*s21
let s11_conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11_conj) + mag(s12*s21))
meas ac mu_min min mu from=0.1e9 to=20e9

* the whole sweep, with the wire inductances of the top level: least mu and where it falls
let mu_wide_min = 1e9
let mu_wide_min_ghz = 0
let index = 0
while index < length(mu)
  if mu[index] < mu_wide_min
    let mu_wide_min = mu[index]
    let mu_wide_min_ghz = real(frequency[index])/1e9
  end
  let index = index + 1
end
print mu_wide_min mu_wide_min_ghz
.endc
.end
