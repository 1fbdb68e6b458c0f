# Crossings

The corners of the sign-off pair the process with the supply and temperature that make it worst. The
crossings below pair them the other way, and set the passives against the transistors. Each block's
shortest testbench runs at each of them, outside CI, with `make crossings` (gm_re with 30 mismatch
samples, loops, wake with 10 samples for its own row, ac and two_tone). The figures below come from the
run of `make crossings` on commit 02f563b, with the core extracted from its layout.

| Crossing | Process | vdd | Temperature | rsil | cap_cmim | HBT |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | bcs | wcs | wcs |
| ss_hot_low | ss | 1.08 V | 85 C | bcs | wcs | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | wcs | bcs | bcs |
| ff_cold_high | ff | 1.32 V | -20 C | wcs | bcs | bcs |
| tt_rsil_low_hbt_fast | tt | 1.20 V | 27 C | bcs | wcs | bcs |
| tt_rsil_high_hbt_slow | tt | 1.20 V | 27 C | wcs | bcs | wcs |

## Results

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | tt_rsil_low_hbt_fast | tt_rsil_high_hbt_slow |
|---|---|---|---|---|---|---|---|
| S11, dB | -10 or less | -16.8 | -27.1 | -22.4 | -20.0 | -20.7 | -28.8 |
| gain, dB | 10 or more | 18.4 | 15.4 | 15.9 | 18.6 | 18.1 | 18.0 |
| IIP3, dBm | -3 or more | -1.15 | +1.45 | +0.62 | -0.40 | +0.63 | +0.04 |
| gm R_E, 30 samples | 0.30 to 0.37 | 0.317 to 0.361 (29) | 0.311 to 0.342 | 0.308 to 0.339 | 0.309 to 0.353 | 0.310 to 0.347 | 0.314 to 0.351 |
| gm R_E, mean | | 0.339 | 0.325 | 0.324 | 0.332 | 0.328 | 0.332 |
| wake, us | 1.0 or less | 0.25 | 0.52 | 0.22 | 0.19 | 0.20 | 0.20 |
| wake, 10 samples, us | 1.0 or less | 0.19 to 0.52 (9) | 0.31 to 0.57 | 0.21 to 0.49 | 0.14 to 0.62 | 0.20 to 0.50 | 0.20 to 0.50 (9) |
| wake after a 125 ns gap, us | 1.0 or less | 0.26 | 0.55 | 0.20 | 0.21 | 0.27 | 0.24 |
| supply power, mW | | 1.51 | 1.31 | 1.09 | 1.26 | 1.46 | 1.15 |
| PTAT loop phase margin, deg | 45 or more | 66.1 | 71.6 | 63.1 | 62.4 | 65.6 | 62.5 |
| buffer loop phase margin, deg | 45 or more | 78.5 | 76.5 | 77.1 | 53.3 | 79.5 | 73.0 |
| mu, least | 1 or more | 1.012 | 1.012 | 1.012 | 1.012 | 1.012 | 1.012 |
| power-down current, nA | | 10 | 77 | 525 | 33 | 35 | 36 |

## Cases found here

The first run of the crossings found the base buffer's fast mode at 16 deg of phase margin at
ff_cold_high and 41 deg at tt_rsil_high_hbt_slow, where the fast loop crossed over at 6.0 and 4.5 MHz.
Above the compensation zero the loop gain is set by the zero resistor, so a larger Miller capacitor
did not help. The zero resistor cut from l = 5 um to 3.3 um (rhigh, w = 0.5 um) brought the worst margin to 53 deg and the
fast-mode crossover to 1.6 to 4.6 MHz over the crossings, and the table above is from that design.

The operating point does not converge in a few mismatch samples at two crossings: gm_re sample 2 at
ss_cold_high, and wake samples 2 at ss_cold_high and 9 at tt_rsil_high_hbt_slow. There ngspice's
gmin and source stepping fail and its transient fallback leaves the enabled circuit unsettled, so the
wake testbench's final current is wrong and its gap measure finds nothing. Every sample at tt, slow and fast converges. Raised iteration limits
converged these three but lost others in a second run (see the note on the enabled operating point),
so the limits stay at ngspice's defaults and the cases are listed in signoff/pending.
