# Base buffer: the input pair's wells coupled a supply ramp into the loop

With the input pair's bodies on vdd, the ramp testbench at tt with 10 mismatch samples left one sample 1.24 us
past the ramp's end before I_in was within 5%, although the same sample at fixed supply settled and its DC
offset moved by under 0.05 mV from 0.95 to 1.3 V. Each 1000 um2 input device has several pF from gate to body,
so by estimate a 0.12 V/us ramp drove the order of 1 uA into each 210 kohm input network. The two sides cancel only as far as
their resistors and capacitors match, and the slow loop then took microseconds to remove the difference. With
the bodies on the common source node, which does not follow vdd, all 10 samples settled before the ramp ended
(benches/ramp.sp at tt, before and after). The change moved the offset at the fast corner, where the gm R_E
samples now run from 0.289 to 0.319 against 0.302 to 0.332 before; that row is open with the corners.
