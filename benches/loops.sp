suture-lna loops: loop gain of the PTAT core and of the base buffer in both modes
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1

* the top level of lna.spice, with both loops opened at a probe and the buffer's mode set from here
xcore rfin e ch b rfout ea pgate vref pd pdb vdd 0 lna_core
xbuf sense b vref pgate pd pdb pre fast_forced vdd 0 base_buffer
xstart en pgate pd pdb pre fast vdd 0 startup
xtank rfout 0 tank
xlch e ch coil_ch
xlt vdd rfout coil_t
xload rfout vdd 0 mixer_load
vsrc emf 0 dc 0
rs emf rfin 50
vmode mode_drive 0 0
xmodebuf fast_forced mode_drive vdd 0 sg13g2_buf_1

* Middlebrook double injection: a series voltage and a shunt current at each break
vptat pgate ea dc 0 ac 0
iptat 0 ea dc 0 ac 0
vbuf sense e dc 0 ac 0
ibuf 0 e dc 0 ac 0

.control
* PTAT loop
alter vptat acmag = 1
ac dec 20 1k 1g
alter vptat acmag = 0
alter iptat acmag = 1
ac dec 20 1k 1g
alter iptat acmag = 0
let tv = -ac1.v(ea)/(ac1.v(ea) + 1)
let ti = -(1 + ac2.i(vptat))/ac2.i(vptat)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ptat_fc when loop_db=0 fall=1
meas ac ptat_phase find loop_deg at=ptat_fc
let ptat_pm_deg = 180 + ptat_phase
let ptat_fc_mhz = ptat_fc/1e6

* buffer loop, slow mode
alter vbuf acmag = 1
ac dec 20 100 1g
alter vbuf acmag = 0
alter ibuf acmag = 1
ac dec 20 100 1g
alter ibuf acmag = 0
let tv = -ac3.v(e)/(ac3.v(e) + 1)
let ti = -(1 + ac4.i(vbuf))/ac4.i(vbuf)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac slow_fc when loop_db=0 fall=1
meas ac slow_phase find loop_deg at=slow_fc
let buffer_slow_pm_deg = 180 + slow_phase
let buffer_slow_fc_khz = slow_fc/1e3

* buffer loop, fast mode
alter vmode dc = 1.5
alter vbuf acmag = 1
ac dec 20 100 1g
alter vbuf acmag = 0
alter ibuf acmag = 1
ac dec 20 100 1g
let tv = -ac5.v(e)/(ac5.v(e) + 1)
let ti = -(1 + ac6.i(vbuf))/ac6.i(vbuf)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fast_fc when loop_db=0 fall=1
meas ac fast_phase find loop_deg at=fast_fc
let buffer_fast_pm_deg = 180 + fast_phase
let buffer_fast_fc_mhz = fast_fc/1e6

* each figure stands in the plot that was current when it was made
let ptat_pm_deg = ac2.ptat_pm_deg
let ptat_fc_mhz = ac2.ptat_fc_mhz
let buffer_slow_pm_deg = ac4.buffer_slow_pm_deg
let buffer_slow_fc_khz = ac4.buffer_slow_fc_khz
let buffer_pm_deg = buffer_slow_pm_deg
if buffer_fast_pm_deg < buffer_slow_pm_deg
  let buffer_pm_deg = buffer_fast_pm_deg
end
print ptat_pm_deg ptat_fc_mhz buffer_slow_pm_deg buffer_slow_fc_khz buffer_fast_pm_deg buffer_fast_fc_mhz buffer_pm_deg
.endc
.end
