# Base buffer: the stronger output stage needed new compensation

With the output stage at about 107 uA, the fast mode kept the 15 kohm and 3.5 pF of the old design but its
phase margin fell to 46 deg at tt, with the crossover at 3.7 MHz (benches/loops.sp at tt, slow and fast).
Above the compensation zero the Miller path is resistive, so a larger R_Z raised the crossover and cost margin
(9 deg at 30 kohm). A larger C_C did the opposite. With 15 kohm and a 64u x 64u cmim (about 6.1 pF) the fast
mode reads 57 to 67 deg and 3.0 to 4.0 MHz, and the slow mode is unchanged at 78 to 84 kHz.
