# First supply-good detector compared two currents that both fell with the supply

The first supply-good detector compared a pgate copy that needed VBE + 0.1 V of headroom with half of a
second copy. At low supply the PTAT current itself was small, so the headroom it needed was small too, and the
detector declared the supply good at 0.63 V on the ramp (a copy of benches/ramp.sp with extra measures, at tt). Its npn mirror was one
Nx=1 instance a side, and in one of 30 gm_re mismatch samples the area draws alone tipped the ratio: the timer
never armed, pre stayed high at the operating point, the OTA inputs were tied to vref and gm R_E read 0.279
(sample 30 of the gm_re testbench at tt).

The detector now compares vdd with a fixed multiple of VBE through a resistor divider, an absolute test that
does not scale with the PTAT current, and the gm_re samples at tt all lie from 0.319 to 0.356.
