# IIP3 at gm R_E = 1 sits above the exponential law because of the choke

The re_sweep testbench raises gm R_E to about 1 to compare the amplifier with the exponential law. The
first cut read -4.79 dBm there against the -4.7 dBm bound, 1.4 dB above the law's -6.2 dBm for the
model's gm at 0.562 mA. With six input devices, the 2 ps step and -30 dBm tones it reads -5.52 dBm
(re_sweep at tt on the schematic core), still about 0.7 dB above. We looked for the cause with copies
of the re_sweep deck at its gm R_E = 1.014 point (-5.58 dBm), each with one thing changed, and with an
ideal common-base stage. None of these decks is kept.

| Deck | IIP3, dBm |
|---|---|
| LNA at gm R_E = 1.014, as designed | -5.58 |
| reverse Early voltage 10 kV (no base-charge term) | -5.62 |
| the same and nf = 1 | -5.76 |
| no emitter junction capacitance (cje, cbeo, cjep near 0) | -5.62 |
| no base resistance | -5.57 |
| no self-heating (rth near 0) | -5.59 |
| all of the above but nf | -5.65 |
| mixer load cut off at RF | -5.50 |
| C_E removed | -5.56 |
| C_C with 7.5 times its area | -4.52 |
| ideal stage: six devices, base and collector on ideal sources, 50 ohm at every frequency | -6.21 |
| the ideal stage with the 13 nH choke shunting the emitter at RF | -5.43 |

So the transistors follow the law. The ideal stage reads -6.21 dBm, which is the law with the model's gm
and its ideality factor of 1.018. The excess comes from the emitter network. The choke shunts the
emitter with j199 ohm at 2.44 GHz and j398 ohm at 4.88 GHz, so the junction sees the source through a
reactance at the carrier and at the second harmonic, where the law assumes a real 50 ohm. C_C's series
reactance partly cancels it, so a larger C_C moves the figure further up. The row still holds with
0.8 dB of margin, and the datasheet states the figure as measured with the real emitter network.
