suture-lna base_z: impedance into the core's base pin at half and twice the estimated wire inductance
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xload rfout vdd 0 mixer_load
vsrc emf 0 dc 0
rs emf rfin 50

* the top level of lna.spice, with a probe at the core's base pin
lbase b bcore {wire_scale*wire_nh_per_mm*base_um*1e-12}
lground vssbias 0 {wire_scale*wire_nh_per_mm*ground_um*1e-12}
lsupply vdd vddbias {wire_scale*wire_nh_per_mm*supply_um*1e-12}
xcore rfin e ch bcore rfout pgate pgate vref pd pdb vdd 0 lna_core
xbuf e b vref pgate pd pdb pre fast vddbias vssbias base_buffer
xstart en pgate pd pdb pre fast vddbias vssbias startup
xtank rfout 0 tank
xlch e ch coil_ch
xlt vdd rfout coil_t

* 1 A into the pin, open at DC
iprobe 0 bcore dc 0 ac 1

.control
alterparam wire_scale = 0.5
reset
ac dec 40 10meg 20g
let z = mag(v(bcore))
meas ac half_zpeak_ohm max z from=0.1e9 to=20e9
meas ac half_z_carrier_ohm find z at=2.44e9
meas ac half_z_harmonic_ohm find z at=4.88e9
wrdata base_z_half z

alterparam wire_scale = 2
reset
ac dec 40 10meg 20g
let z = mag(v(bcore))
meas ac twice_zpeak_ohm max z from=0.1e9 to=20e9
meas ac twice_z_carrier_ohm find z at=2.44e9
meas ac twice_z_harmonic_ohm find z at=4.88e9
wrdata base_z_twice z
.endc
.end
