# Crossings

The corners of the sign-off pair the process with the supply and temperature that make it worst. The
crossings below pair them the other way, and set the passives against the transistors. Each block's
shortest testbench runs at each of them, outside CI, with `make crossings` (gm_re with 30 mismatch
samples, loops, wake with 10 samples for its own row, ac and two_tone). The figures below come from the
run of `make crossings` on commit 1de7838, with the core extracted from its layout (capacitance only, as then
in signoff/lna.toml), the base buffer with its input followers, and the wire inductances of
circuits/lna.spice. "void" marks a run whose operating point did not converge. They have not been rerun
since signoff/lna.toml moved to the rc extraction and the base buffer gained its 7.4 pF inputs (the note
on the buffer's local loop), so they describe that earlier design (signoff/pending, crossings_rerun).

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
| S11, dB | -10 or less | -17.3 | -25.6 | -21.2 | -20.6 | void | -29.2 |
| gain, dB | 10 or more | 18.1 | 15.2 | 15.8 | 18.5 | void | 17.8 |
| IIP3, dBm | -3 or more | -1.06 | +1.51 | +0.68 | -0.44 | +0.64 | +0.11 |
| gm R_E, 30 samples | 0.30 to 0.37 | 0.318 to 0.361 | 0.310 to 0.346 | 0.309 to 0.344 | 0.312 to 0.353 | 0.310 to 0.349 | 0.314 to 0.353 |
| wake, us | 1.0 or less | 0.31 | 0.39 | 0.27 | **1.97** | void | 0.24 |
| wake, 10 samples, us | 1.0 or less | 0.29 to 0.49 | 0.37 to 0.56 | 0.26 to 0.47 | **1.91 to 1.99** | 0.25 to 0.48 | 9 of 10, one void |
| wake after a 125 ns gap, us | 1.0 or less | 0.31 | 0.40 | 0.26 | **1.84** | void | 0.24 |
| supply power, mW | | 1.63 | 1.42 | 1.18 | 1.35 | void | 1.25 |
| PTAT loop phase margin, deg | 45 or more | void | 75.5 | 68.5 | 68.0 | 70.6 | 68.9 |
| buffer loop phase margin, deg | 45 or more | void | 54.0 | 52.3 | **40.7** | 54.5 | 49.4 |
| mu, least to 100 GHz | 1 or more | 1.012 | 1.012 | 1.012 | 1.012 | void | 1.012 |
| power-down current, nA | | 8 | 52 | 387 | 24 | void | 24 |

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

The run on commit 1de7838 found the base buffer's fast mode at 40.7 deg of phase margin at
ff_cold_high, crossing over at 4.4 MHz (53 deg before the buffer's input followers went in), and the
wake there at 1.91 to 1.99 us, twice its limit. Over the crossings the fast mode now crosses over at 2.1
to 4.4 MHz. At tt, slow and fast it keeps 52 to 54 deg and the wake 0.2 to 0.65 us. Why the wake at
ff_cold_high takes 2 us was not run down; it is listed in signoff/pending. The operating point did not
converge in ac and in wake at tt_rsil_low_hbt_fast, in loops at ss_cold_high, and in wake sample 1 at
tt_rsil_high_hbt_slow (the note on the enabled operating point).
