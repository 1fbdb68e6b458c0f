# Base buffer: a large pull-up mirror settled too slowly at wake

The first replica-biased pull-up used a 160u/8u diode and a 480u/8u pull-up, which matched best in current
(offset within about 0.05 mV at every corner but ss, 1.08 V, 85 C). Its gate node carried about 40 pF against a
replica current of about 40 uA, so at wake it was still 40 mV from its final value when the precharge ended at
tt. The output stage was then far out of balance, the replica had to carry the difference through the
precharge switch, and the base stayed 23 mV low (a copy of benches/wake.sp with node traces, which the
project does not keep). An 80u/4u diode with a 240u/4u pull-up has a quarter of the gate area and settles
within the precharge, for slightly more offset at fast.
