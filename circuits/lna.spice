* suture-lna top level; testbenches include it, and signoff supplies the cells and coil models

* wires between the blocks
* Magic extracts no inductance, so the wires that join the drawn core to the other blocks are lumped
* here at 1 nH/mm, a wire a few um wide over the substrate. The core holds the input and so the
* LNA's ground pin. The base buffer and the startup block sit beside it: 200 um from the core's base
* pin to C_B, and 300 um of ground and of supply wire to them. wire_scale is for the base impedance
* testbench, which runs at half and twice these.
.param wire_nh_per_mm = 1.0 wire_scale = 1
.param base_um = 200 ground_um = 300 supply_um = 300

.subckt lna rfin rfout en vdd vss
lbase b bcore {wire_scale*wire_nh_per_mm*base_um*1e-12}
lground vssbias vss {wire_scale*wire_nh_per_mm*ground_um*1e-12}
lsupply vdd vddbias {wire_scale*wire_nh_per_mm*supply_um*1e-12}

* error amplifier drives the mirror gates, buffer senses the emitter
xcore rfin e ch bcore rfout pgate pgate vref pd pdb vdd vss lna_core
xbuf e b vref pgate pd pdb pre fast vddbias vssbias base_buffer
xstart en pgate pd pdb pre fast vddbias vssbias startup
xtank rfout vss tank

* off-core coils
xlch e ch coil_ch
xlt vdd rfout coil_t
.ends lna
