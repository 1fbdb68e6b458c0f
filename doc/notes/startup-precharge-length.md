# The precharge ended while the PTAT current was still rising

With the precharge feed switched at its gates, the PTAT loop settles more slowly during precharge, and at tt
pgate was still 4 mV from its final value when pre fell at 0.36 us. The tail current of the buffer's OTA was
still rising, and the 1000 um2 load node lagged it. At release the stage node took about 0.5 uA of that lag,
and I_in dipped by 18% (a copy of benches/wake.sp with node traces, which the project does not keep). We
lengthened the precharge by making the first ramp capacitor 50u x 50u in place of 42u x 42u, so pre now ends
near 0.5 us at tt and 0.55 us at ss, 1.08 V, 85 C. The fast interval still ends at the same time, about
0.83 us at tt. With the final buffer the wake testbench reads 0.54 us at slow and 0.18 us at fast with the
longer precharge, and 0.80 us and 0.35 us with the old one.
