suture-lna loops: loop gain of the PTAT core and of the base buffer in both modes
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1

* the top level of lna.spice, with the PTAT loop and the buffer's sense input opened at probes and the
* buffer's mode set from here. loops.tcl also opens the buffer at its input pair's gate (xin1), where
* both of its loops pass: the one through the core and the emitter, and the local one through C_I. It
* adds vpair in series with that gate and ipair into the follower's source, shiftin, in a copy of the
* netlist. The margins are read at xin1; the sense input gives the outer loop's crossover alone.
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

* Middlebrook double injection: a series voltage and a shunt current at each break. The break at the
* buffer's sense input opens the outer loop alone, for its crossover.
vptat pgate ea dc 0 ac 0
iptat 0 ea dc 0 ac 0
vbuf sense e dc 0 ac 0
ibuf 0 e dc 0 ac 0

.control
* Each loop's margin is the least over every point where its gain falls through 0 dB, read at the
* first point below it (40 a decade).

* PTAT loop
alter vptat acmag = 1
ac dec 40 1k 1g
alter vptat acmag = 0
alter iptat acmag = 1
ac dec 40 1k 1g
alter iptat acmag = 0
let tv = -ac1.v(ea)/(ac1.v(ea) + 1)
let ti = -(1 + ac2.i(vptat))/ac2.i(vptat)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ptat_pm_deg = 360
let ptat_fc = 0
let k = 1
while k < length(loop_db)
  if loop_db[k-1] > 0
    if loop_db[k] <= 0
      if 180 + loop_deg[k] < ptat_pm_deg
        let ptat_pm_deg = 180 + loop_deg[k]
        let ptat_fc = real(frequency[k])
      end
    end
  end
  let k = k + 1
end
let ptat_fc_mhz = ptat_fc/1e6

* buffer loops, slow mode
alter @v.xbuf.vpair[acmag] = 1
ac dec 40 100 1g
alter @v.xbuf.vpair[acmag] = 0
alter @i.xbuf.ipair[acmag] = 1
ac dec 40 100 1g
alter @i.xbuf.ipair[acmag] = 0
let tv = -ac3.v(xbuf.shiftin)/(ac3.v(xbuf.shiftin) + 1)
let ti = -(1 + ac4.v.xbuf.vpair#branch)/ac4.v.xbuf.vpair#branch
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let buffer_slow_pm_deg = 360
let slow_fc = 0
let k = 1
while k < length(loop_db)
  if loop_db[k-1] > 0
    if loop_db[k] <= 0
      if 180 + loop_deg[k] < buffer_slow_pm_deg
        let buffer_slow_pm_deg = 180 + loop_deg[k]
        let slow_fc = real(frequency[k])
      end
    end
  end
  let k = k + 1
end
let buffer_slow_fc_mhz = slow_fc/1e6

* the outer loop alone in the slow mode, through the core and the emitter: its crossover
alter vbuf acmag = 1
ac dec 40 100 1g
alter vbuf acmag = 0
alter ibuf acmag = 1
ac dec 40 100 1g
alter ibuf acmag = 0
let tv = -ac5.v(e)/(ac5.v(e) + 1)
let ti = -(1 + ac6.i(vbuf))/ac6.i(vbuf)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
meas ac outer_fc when loop_db=0 fall=1
let buffer_outer_fc_khz = outer_fc/1e3

* buffer loops, fast mode
alter vmode dc = 1.5
alter @v.xbuf.vpair[acmag] = 1
ac dec 40 100 1g
alter @v.xbuf.vpair[acmag] = 0
alter @i.xbuf.ipair[acmag] = 1
ac dec 40 100 1g
alter @i.xbuf.ipair[acmag] = 0
let tv = -ac7.v(xbuf.shiftin)/(ac7.v(xbuf.shiftin) + 1)
let ti = -(1 + ac8.v.xbuf.vpair#branch)/ac8.v.xbuf.vpair#branch
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let buffer_fast_pm_deg = 360
let fast_fc = 0
let k = 1
while k < length(loop_db)
  if loop_db[k-1] > 0
    if loop_db[k] <= 0
      if 180 + loop_deg[k] < buffer_fast_pm_deg
        let buffer_fast_pm_deg = 180 + loop_deg[k]
        let fast_fc = real(frequency[k])
      end
    end
  end
  let k = k + 1
end
let buffer_fast_fc_mhz = fast_fc/1e6

* each figure stands in the plot that was current when it was made
let ptat_pm_deg = ac2.ptat_pm_deg
let ptat_fc_mhz = ac2.ptat_fc_mhz
let buffer_slow_pm_deg = ac4.buffer_slow_pm_deg
let buffer_slow_fc_mhz = ac4.buffer_slow_fc_mhz
let buffer_outer_fc_khz = ac6.buffer_outer_fc_khz
let buffer_pm_deg = buffer_slow_pm_deg
if buffer_fast_pm_deg < buffer_slow_pm_deg
  let buffer_pm_deg = buffer_fast_pm_deg
end
print ptat_pm_deg ptat_fc_mhz buffer_slow_pm_deg buffer_slow_fc_mhz buffer_outer_fc_khz buffer_fast_pm_deg buffer_fast_fc_mhz buffer_pm_deg
.endc
.end
