suture-lna saturation: least VDS - VDSsat over the MOS devices that must stay saturated, enabled
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load
vsrc emf 0 dc 0
rs emf rfin 50

* Devices named by their schematic paths below xlna. Left out: power-down clamps, mode and
* precharge switches, the precharge feed (off once the wake ends), logic, and the startup block's
* starved inverter, none of which carries a bias current in the enabled state.
* PTAT core: mirrors and reference copy, error amplifier, its tail and bias
* base buffer: input followers and their feeds, tail, input pair, loads, output device and cascode,
* their replica, pull-up mirror, cascode bias
* startup: the detector's pgate copy
* saturation.tcl replaces the list with the devices' instances in the netlist under test.
.control
* The operating point is found as the circuit finds it, by a transient of 20 us with the supplies on
* from zero and no search: ngspice's search fails in some mismatch samples of the extraction with wiring
* resistance, and its own transient fallback, which starts from the failed search's state, can run for
* minutes or end anywhere (the note on the enabled operating point).
optran 0 0 0 10n 20u 0
op
let least = 10
foreach device xcore.xptat.xpa xcore.xptat.xpb xcore.xptat.xpref xcore.xptat.xm1 xcore.xptat.xm2 xcore.xptat.xml1 xcore.xptat.xml2 xcore.xptat.xptail xcore.xptat.xnb1 xcore.xptat.xnb2 xcore.xptat.xnt0 xcore.xptat.xnt1 xcore.xptat.xnt2 xbuf.xfeedin xbuf.xfeedref xbuf.xfollowin xbuf.xfollowref xbuf.xtail xbuf.xin1 xbuf.xin2 xbuf.xld1 xbuf.xld2 xbuf.xrepout xbuf.xrepcas xbuf.xpdiode xbuf.xpull xbuf.xout xbuf.xoutcas xbuf.xcasfeed xbuf.xcasbias xstart.xpdetect
  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdss])
  echo "margin_mv $device" $&margin
  if margin < least
    let least = margin
  end
end
let saturation_margin_mv = least*1e3
print saturation_margin_mv
.endc
.end
