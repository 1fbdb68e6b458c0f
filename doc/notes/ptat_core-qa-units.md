# Extraction merged the ten Qa units into one device

Qa was ten npn13G2 instances of Nx=1, so that ten area draws average out in delta-VBE. Magic extracts
one device a emitter, and signoff groups the emitters of parallel devices back into instances by the Nx
values that the schematic uses. Ten emitters matched the Nx=10 of the input devices and Qb, so the
extracted core held Qa as one Nx=10 device with one draw. The gm_re testbench with 30 samples at tt on
the extracted core read a vref sigma of 0.30 mV and gm R_E from 0.304 to 0.367, against 0.12 mV and 0.315
to 0.354 on the schematic.

Qa is now twelve Nx=1 units and Qb 24 of Nx=10 (N stays 20), in six rows of the common-centroid array.
Twelve emitters match no Nx of the design, so the extraction keeps twelve devices, and the extra pair of
units averages the draws a little further. The same run on the extracted core then read a vref sigma of
0.15 mV and gm R_E from 0.315 to 0.352 at tt.

Qa and Qb have since been doubled to 24 and 48 units and R_PTAT cut to 55 (the note on gm R_E's spread).
