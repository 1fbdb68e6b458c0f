# Crossings

The corners of the sign-off pair the process with the supply and temperature that make it worst. The
crossings below pair them the other way, and set the passives against the transistors. Each block's
shortest testbench runs at each of them, outside CI, with `make crossings` (gm_re with 30 mismatch
samples, loops, wake with 10 samples for its own row, ac and two_tone), and gm_re alone runs at six more
crossings of supply against temperature. The figures below come from the two `signoff sim` commands of
`make crossings`, the first on commit 38d68f9 and the second on 9dfa249, which adds only signoff's
patience, with the core extracted from its layout with its wiring resistance, as in signoff/lna.toml,
the other blocks from their schematics, and the wire inductances of circuits/lna.spice. Both ran at the
lowest priority beside a CI run. In the first, every operating point converged, and one wake run, sample
1 at ss_cold_high, stalled at trtol 4 and ran with trtol 3 (the note on HBT timesteps). In the second,
four gm_re samples at ss_hot_high gave no figure, so that crossing's row comes from `signoff sim
crossings/lna_crossings.toml gm_re --corner ss_hot_high` on commit 7615a82, whose gm_re testbench seeds
its operating point from the wake (below).

| Crossing | Process | vdd | Temperature | rsil | cap_cmim | HBT |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | bcs | wcs | wcs |
| ss_hot_low | ss | 1.08 V | 85 C | bcs | wcs | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | wcs | bcs | bcs |
| ff_cold_high | ff | 1.32 V | -20 C | wcs | bcs | bcs |
| tt_rsil_low_hbt_fast | tt | 1.20 V | 27 C | bcs | wcs | bcs |
| tt_rsil_high_hbt_slow | tt | 1.20 V | 27 C | wcs | bcs | wcs |
| tt_cold_low | tt | 1.08 V | -20 C | typical | typical | typical |
| tt_cold_high | tt | 1.32 V | -20 C | typical | typical | typical |
| tt_hot_low | tt | 1.08 V | 85 C | typical | typical | typical |
| tt_hot_high | tt | 1.32 V | 85 C | typical | typical | typical |
| ss_hot_high | ss | 1.32 V | 85 C | bcs | wcs | wcs |
| ff_cold_low | ff | 1.08 V | -20 C | wcs | bcs | bcs |

## Results

IIP3 is the worse of -40 and -30 dBm per tone. gm R_E's mean less and plus three standard deviations are
held by the row gm_re_spread_crossings.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | tt_rsil_low_hbt_fast | tt_rsil_high_hbt_slow |
|---|---|---|---|---|---|---|---|
| S11, dB | -10 or less | -19.7 | -27.4 | -22.7 | -21.2 | -22.2 | -30.6 |
| gain, dB | 10 or more | 17.5 | 15.1 | 16.1 | 18.4 | 17.5 | 17.9 |
| IIP3, dBm | -3 or more | -1.06 | +1.66 | +0.74 | -0.70 | +0.73 | -0.20 |
| gm R_E, 30 samples | 0.30 to 0.37 | 0.319 to 0.352 | 0.315 to 0.342 | 0.313 to 0.339 | 0.314 to 0.347 | 0.313 to 0.342 | 0.318 to 0.348 |
| gm R_E, mean less and plus 3 sigma | 0.30 to 0.37 | 0.317 to 0.362 | 0.313 to 0.350 | 0.311 to 0.347 | 0.312 to 0.357 | 0.311 to 0.350 | 0.316 to 0.357 |
| wake, us | 1.0 or less | 0.51 | 0.48 | 0.34 | 0.47 | 0.51 | 0.52 |
| wake, 10 samples, us | 1.0 or less | 0.36 to 0.54 | 0.50 to 0.75 | 0.34 to 0.54 | 0.27 to 0.56 | 0.32 to 0.54 | 0.51 to 0.53 |
| wake after a 125 ns gap, us | 1.0 or less | 0.51 | 0.75 | 0.59 | 0.48 | 0.51 | 0.51 |
| supply power, mW | | 1.56 | 1.47 | 1.22 | 1.33 | 1.57 | 1.25 |
| PTAT loop phase margin, deg | 45 or more | 73.0 | 72.9 | 69.1 | 69.8 | 72.5 | 70.4 |
| buffer loop phase margin, deg | 45 or more | 49.2 | 46.6 | 50.8 | 48.0 | 49.9 | 51.0 |
| mu, least to 100 GHz | 1 or more | 1.012 | 1.012 | 1.012 | 1.012 | 1.012 | 1.012 |
| power-down current, nA | | 11 | 72 | 483 | 37 | 35 | 35 |

gm R_E over 30 mismatch samples at the crossings of supply against temperature:

| Crossing | Samples with a figure | gm R_E | Mean less and plus 3 sigma |
|---|---|---|---|
| tt_cold_low | 30 | 0.3194 to 0.3521 | 0.3175 to 0.3623 |
| tt_cold_high | 30 | 0.3167 to 0.3494 | 0.3148 to 0.3595 |
| tt_hot_low | 30 | 0.3143 to 0.3408 | 0.3123 to 0.3487 |
| tt_hot_high | 30 | 0.3136 to 0.3400 | 0.3116 to 0.3479 |
| ss_hot_high | 30 | 0.3146 to 0.3413 | 0.3126 to 0.3490 |
| ff_cold_low | 30 | 0.3172 to 0.3494 | 0.3152 to 0.3598 |

At ss_hot_high on 9dfa249, samples 8, 14, 16 and 17 gave no figure: the testbench's 20 us transient
from the supplies on, which then stood in for ngspice's operating point search (the note on the enabled
operating point), stopped on 'timestep too small'. On 7615a82 the search seeded from the wake converged
in 21 of the 30 samples, those four among them. In the other nine the seeded search, or in one the
search with en low, failed, and the 20 us transient that the testbench then runs converged in each.

## The base buffer's loop

The loops testbench opens the buffer at its input pair's gate (the note on the buffer's local loop), and
reads the worse of its slow and fast modes. Its least margin, 46.6 deg at ss_hot_low, is in the fast
mode at 2.1 MHz. The zero resistor of the fast mode's compensation is l = 3.3 um (rhigh, w = 0.5 um):
above the zero the loop gain is set by that resistor, so a larger Miller capacitor does not raise the
margin, and at l = 5 um the fast mode had 16 deg at ff_cold_high. The enlarged followers and loads of
the fix for gm R_E's spread (the note on gm R_E's spread) raised the margin at ff_cold_high from 35.3 to
48.0 deg and at tt_rsil_high_hbt_slow from 44.9 to 51.0 deg (against make crossings on commit 4c85f88);
which of the two did so was not isolated.
