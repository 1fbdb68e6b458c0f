# gm R_E moved with the input devices' own emitter resistance

The loop holds I_in (R_E + R_DC) at V_REF, so the part of gm R_E that it sets is a ratio of rsil units.
The devices' own emitter resistance re sits outside the loop and adds re / (R_E + R_DC) on top. With three
Nx=10 devices re is 0.95 ohm at tt, and the kit's corner factor on it (1.27 slow, 0.73 fast) and its
temperature law (T^-0.42) pull the opposite way to rsil, which falls 27% at the slow corner. The share was
6% at tt, 12% at slow and 3% at fast, a spread of 0.03 in gm R_E before any mismatch (gm_re at tt, slow and
fast without mismatch, with re from the model).

The input device is now six Nx=10 instances. re is 0.475 ohm at tt, 0.648 ohm at slow and 0.322 ohm at
fast (printed as re_ohm), and the share falls to 3.1%, 5.7% and 1.5%. The larger device adds about 70 fF
to the emitter and some collector capacitance. The tank capacitor went from 25 to 24.2 um a side to put
the gain peak back at 2.44 GHz, and the two-tone IIP3 at tt fell by about 0.4 dB (+1.22 dBm with three
devices against +0.83 dBm with six, at -40 dBm per tone with a 2 ps step).
