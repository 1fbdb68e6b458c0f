suture-lna core_loop: PTAT loop gain of lna_core, loaded by the base buffer and startup block
.include ../circuits/base_buffer.spice
.include ../circuits/startup.spice
.include ../circuits/tank.spice
.include ../circuits/coils.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1

xcore rfin e ch b c ea pgate vref pd pdb vdd 0 lna_core
xbuf e b vref pgate pd pdb pre fast vdd 0 base_buffer
xstart en pgate pd pdb pre fast vdd 0 startup
xtank c 0 tank
xlch e ch coil_ch
xlt vdd c coil_t
vsrc emf 0 dc 0
rs emf rfin 50

* Middlebrook double injection between the amplifier output and the mirror gates
vptat pgate ea dc 0 ac 0
iptat 0 ea dc 0 ac 0

.control
alter vptat acmag = 1
ac dec 20 1k 1g
alter vptat acmag = 0
alter iptat acmag = 1
ac dec 20 1k 1g
let tv = -ac1.v(ea)/(ac1.v(ea) + 1)
let ti = -(1 + ac2.i(vptat))/ac2.i(vptat)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc when loop_db=0 fall=1
meas ac phase find loop_deg at=fc
let ptat_pm_deg = 180 + phase
let ptat_fc_mhz = fc/1e6
print ptat_pm_deg ptat_fc_mhz
.endc
.end
