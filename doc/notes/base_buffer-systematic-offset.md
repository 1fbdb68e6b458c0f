# Base buffer: systematic offset from the output stage

The first stage has a gain of only 13 to 32, because the PMOS pair and the NMOS loads sit close to the edge
of saturation with the inputs near 8 mV. The old output device (54u/2u, fed by a pgate copy) did not track the
1000 um2 loads, so the stage node had to sit 12 mV above the load node at slow and 11 mV below it at fast.
At the operating point with no mismatch the input-referred offset v(nin) - v(nref) read +0.41 mV at slow and
-0.73 mV at fast, +6% and -7% of V_REF (benches/gm_re.sp with extra prints, which the project does not keep).

We now bias the pull-up from a replica of the output device. A third-size copy of the output device has its
gate on the load node, and a PMOS mirror (L = 4 um) returns three times its current as the pull-up. The stage
then balances at the load's VGS whatever the NMOS corner. We found three more terms on the way and treated
each one:

| Term | Cause | Fix |
|---|---|---|
| replica and output device at different drain voltages | DIBL of the L = 2 um devices | both cascoded, gates on the tail node |
| pull-up and its diode at different VSD | channel-length modulation of the PMOS mirror | L = 4 um |
| the input device's base current (0.3% to 1.7% of the output current) | drawn from the pull-up | output stage raised to about 107 uA, copy drawn 0.2% wide |

The offset at the operating point then reads as follows (mV, v(nin) - v(nref)):

| tt | slow | fast | ss, 1.32 V, -20 C | ff, 1.08 V, 85 C | ss, 1.08 V, 85 C |
|---|---|---|---|---|---|
| -0.022 | -0.049 | +0.047 | -0.017 | -0.040 | -0.098 |

The gm_re row (30 samples) now has means of 0.328, 0.333 and 0.325 at tt, slow and fast, against 0.330,
0.354 and 0.300 before. Only the ss, 1.08 V, 85 C crossing stays over 0.05 mV, where the base current is
largest. More first-stage gain would shrink what is left, but the pair has no headroom for cascodes at 1.08 V.
