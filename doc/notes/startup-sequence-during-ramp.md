# Wake sequence ran during the supply ramp

With en tied high and a 10 us supply ramp, the first startup block ran its precharge and fast trim as
soon as the PTAT copy carried current, at 5 to 6.5 us (vdd 0.6 to 0.78 V). The PTAT core reached its final
current only at about 8 us, so the buffer entered slow mode with a large error and its 74 kHz loop took
until 12.6 us to bring I_in within 5%: the ramp testbench read 2.6 us after the ramp's end at tt
(benches/ramp.sp, with extra measures in a copy that the project does not keep).

We added a supply-good condition to the timer. The timer is held in reset until vdd exceeds 1.3 VBE,
sensed by an npn on a divider of 13 equal rhigh units, and once the timer has run a supply dip does not
restart it. The same testbench then settled before the ramp ended at tt, slow and fast, and a copy of it with extra
measures showed the timer arming at 0.91 V (tt), 1.01 V (slow) and 0.80 V (fast), 74 mV under the lowest
supply at the slow corner.
