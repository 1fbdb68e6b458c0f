# Crossings

The corners of the sign-off pair the process with the supply and temperature that make it worst. The
crossings below pair them the other way, and set the passives against the transistors. Each block's
shortest testbench runs at each of them, outside CI, with `make crossings` (gm_re with 30 mismatch
samples, loops, wake with 10 samples for its own row, ac and two_tone). The figures below come from the
run of `make crossings` on commit 4c85f88, with the core extracted from its layout with its wiring
resistance, as in signoff/lna.toml, the other blocks from their schematics, and the wire inductances of
circuits/lna.spice. That run went at the lowest priority beside a CI run, and three of its runs, ac at
ss_hot_low and two_tone at ss_cold_high and ss_hot_low, reached signoff's 30 minute limit while the CI run
held the processor; they were run again with `signoff sim crossings/lna_crossings.toml` on the same
commit (marked *). Every operating point converged.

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
| S11, dB | -10 or less | -21.0 | -25.8* | -21.0 | -23.0 | -23.9 | -27.0 |
| gain, dB | 10 or more | 17.2 | 14.8* | 15.8 | 18.2 | 17.2 | 17.6 |
| IIP3, dBm | -3 or more | -1.15* | +1.25* | +0.03 | -0.97 | +0.56 | -0.66 |
| gm R_E, 30 samples | 0.30 to 0.37 | 0.314 to 0.351 | 0.308 to 0.336 | 0.306 to 0.334 | 0.309 to 0.346 | 0.307 to 0.338 | 0.312 to 0.344 |
| wake, us | 1.0 or less | 0.52 | 0.71 | 0.34 | 0.47 | 0.51 | 0.47 |
| wake, 10 samples, us | 1.0 or less | 0.30 to 0.59 | 0.69 to 0.72 | 0.33 to 0.61 | 0.33 to 0.65 | 0.34 to 0.60 | 0.38 to 0.57 |
| wake after a 125 ns gap, us | 1.0 or less | 0.53 | 0.73 | 0.61 | 0.48 | 0.53 | 0.41 |
| supply power, mW | | 1.53 | 1.43 | 1.19 | 1.30 | 1.53 | 1.22 |
| PTAT loop phase margin, deg | 45 or more | 74.1 | 74.0 | 70.5 | 71.1 | 73.6 | 70.4 |
| buffer loop phase margin, deg | 45 or more | 48.6 | 51.5 | 47.1 | **35.3** | 50.7 | **44.9** |
| mu, least to 100 GHz | 1 or more | 1.012 | 1.012* | 1.012 | 1.012 | 1.012 | 1.012 |
| power-down current, nA | | 10 | 66 | 481 | 31 | 30 | 29 |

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

The run on commit 1de7838, on the capacitance-only extraction and the base buffer before its local-loop
fix, found the base buffer's fast mode at 40.7 deg of phase margin at ff_cold_high, crossing over at 4.4
MHz, and the wake there at 1.91 to 1.99 us, twice its limit; the operating point did not converge in ac
and wake at tt_rsil_low_hbt_fast, in loops at ss_cold_high and in wake sample 1 at tt_rsil_high_hbt_slow.

The run on commit 4c85f88 converged everywhere, and the wake at ff_cold_high is 0.33 to 0.65 us. Its
loops testbench opens the buffer at the input pair's gate (the note on the buffer's local loop), which
also sees the local loop through C_I, and there the buffer keeps 35.3 deg at ff_cold_high (fast mode,
4.7 MHz; the slow mode 40.2 deg at 4.2 MHz) and 44.9 deg at tt_rsil_high_hbt_slow (fast mode, 3.5 MHz),
under the row's 45 deg. At tt, slow and fast its worse mode keeps 47.3 to 50.4 deg (CI run of 4c85f88). The two are listed in
signoff/pending; they were not run down in this change.
