* suture-lna top level; testbenches include it, and signoff supplies the cells and coil models
.subckt lna rfin rfout en vdd vss
* error amplifier drives the mirror gates, buffer senses the emitter
xcore rfin e ch b rfout pgate pgate vref pd pdb vdd vss lna_core
xbuf e b vref pgate pd pdb pre fast vdd vss base_buffer
xstart en pgate pd pdb pre fast vdd vss startup
xtank rfout vss tank

* off-core coils
xlch e ch coil_ch
xlt vdd rfout coil_t
.ends lna
