suture-lna model fit: operating point, impedances, noise and wake of the amplifier for the Verilog-A model
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

* the LNA alone on vsup
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vnext vdd_next 0 {vdd}

* op: enabled; transient: powered down, woken at 0.5 us
ven en_drive 0 dc {vdd} pwl(0 0 0.5u 0 0.5001u {vdd})
xenbuf en en_drive vdd_logic 0 sg13g2_buf_1
xlna rfin rfout en vdd 0 lna
xload rfout vdd_next 0 mixer_load
vsrc emf 0 dc 0 ac 0
rs emf rfin 50

* output probe, open at DC, and a second load alone so that its admittance can be taken out
iout 0 rfout dc 0 ac 0
vbare bare 0 dc {vdd} ac 0
xbare bare vdd_next 0 mixer_load

.control
* The emitter probe is a 0 V source between the input devices' emitters and the emitter node,
* placed in the core's netlist by the command testbench.
save all
op
let i_bias = i(v.xlna.xcore.vprobe)
let v_base = v(xlna.b)
let v_emitter = v(xlna.e)
let v_collector = v(rfout)
let v_gate = v(xlna.pgate)
let v_pd = v(xlna.pd)
let v_pdb = v(xlna.pdb)
let i_supply = -i(vsup)
let kelvin = @rs[temp] + 273.15
print i_bias v_base v_emitter v_collector v_gate v_pd v_pdb i_supply kelvin > model_op.txt

* spot noise at the centre, as the noise testbench
alter vsrc acmag = 1
noise v(rfout) vsrc lin 1 2.44g 2.44g 1
let excess = (onoise_spectrum^2 - onoise_rs^2)/onoise_rs^2
let nf_db = 10*log10(1 + excess*op1.kelvin/290)
print nf_db > model_noise.txt
alter vsrc acmag = 0

* what the input devices see, driven through the probe: baseband, carrier band, second harmonics
alter @v.xlna.xcore.vprobe[acmag] = 1
set wr_singlescale
set wr_vecnames
ac dec 10 0.5meg 500meg
ac lin 3 2.40g 2.48g
ac lin 3 4.80g 4.96g
* ac1, ac2 and ac3 are written to the files model_ac1 and so on
foreach band ac1 ac2 ac3
  setplot $band
  let node_re = real(v(xlna.e)/i(v.xlna.xcore.vprobe))
  let node_im = imag(v(xlna.e)/i(v.xlna.xcore.vprobe))
  let base_re = real(-v(xlna.b)/i(v.xlna.xcore.vprobe))
  let base_im = imag(-v(xlna.b)/i(v.xlna.xcore.vprobe))
  let source_re = real((v(rfin)/50)/(v(xlna.e) - v(rfin)))
  let source_im = imag((v(rfin)/50)/(v(xlna.e) - v(rfin)))
  let out_re = real(v(rfout)/i(v.xlna.xcore.vprobe))
  let out_im = imag(v(rfout)/i(v.xlna.xcore.vprobe))
  wrdata model_$band node_re node_im base_re base_im source_re source_im out_re out_im
end
alter @v.xlna.xcore.vprobe[acmag] = 0

* output impedance with the load, and the load alone
alter iout acmag = 1
alter vbare acmag = 1
ac lin 3 2.40g 2.48g
let zout_re = real(v(rfout))
let zout_im = imag(v(rfout))
let load_re = real(-i(vbare))
let load_im = imag(-i(vbare))
wrdata model_output.dat zout_re zout_im load_re load_im
alter iout acmag = 0
alter vbare acmag = 0

* wake from power-down through the kit's buffer
tran 1n 2.5u 0 2n
let i_in = i(v.xlna.xcore.vprobe)
let i_vdd = -i(vsup)
linearize i_in i_vdd v(en)
let en_level = v(en)
wrdata model_wake.dat i_in i_vdd en_level
.endc
.end
