suture-lna function: the whole circuit, woken by lna_wake from power-down, amplifies a 2.44 GHz tone into the mixer load
.include ../circuits/lna.spice
.include ../circuits/mixer_load.spice

vsup vdd 0 {vdd}
xlna rfin rfout en vdd 0 lna
xload rfout vdd 0 mixer_load

* 32 MHz clock, rising edges from 10 ns
* With 50 ohm and 0.5 ns edges the slow corner stopped with 'timestep too small' in the clock buffer at
* the fourth edge. Either 1 kohm or 1 ns edges cured it, and the testbench takes both.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 14.625n 31.25n)
rclk clk_source clk_pad 1k
xclkbuf clk clk_pad vdd 0 sg13g2_buf_1

* reset released after three clock edges, wake between the fifth and sixth
vrst rst_n 0 pwl(0 0 88n 0 89n {vdd})
vwake wake 0 pwl(0 0 150n 0 151n {vdd})

* lna_wake from build/cosim (make cosim)
* The bridges and d_cosim default to 1 ns delays, so every delay here is set on purpose.
abridge_in [clk rst_n wake] [clk_d rst_n_d wake_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asequencer [clk_d rst_n_d wake_d] [en_d ready_d] lna_wake
.model lna_wake d_cosim(simulation="$ROOT/build/cosim/lna_wake_cosim.so" delay=100p)
abridge_out [en_d ready_d] [en_drive ready] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
xenbuf en en_drive vdd 0 sg13g2_buf_1

* -30 dBm available, switched on about 130 ns before ready
vtone emf 0 dc 0 sin(0 20m 2.44g 1.41u)
rs emf rfin 50

.control
save vdd rfin rfout en wake ready
* lna_wake raises ready at about 1.54 us. With ready near 1.48 us a stop time of 1.56 us once failed at
* tt with 'timestep too small' on the last point, in the startup block's supply-good npn; the run
* stops 10 ns after the window.
* The step is capped at 1 ns, not at 20 ps: the truncation-error control (trtol=1) keeps it short once
* the tone runs, and the run takes half the time. Gains moved by 0.002 dB or less at tt, slow and fast.
tran 10p 1.62u 0 1n
let half = v(vdd)[0]/2

* If ready never rises, every figure below fails with it and the run is void.
meas tran wake_rise when v(wake)=half rise=1
meas tran ready_rise when v(ready)=half rise=1
let wake_ready_us = (ready_rise - wake_rise)*1e6

* 122 whole periods, from 20 ns after ready
let window_start = ready_rise + 20n
let window_end = window_start + 50n
meas tran out_pp pp v(rfout) from=$&window_start to=$&window_end
meas tran in_pp pp v(rfin) from=$&window_start to=$&window_end
let gain_db = 20*log10(out_pp/in_pp)
print gain_db wake_ready_us
.endc
.end
