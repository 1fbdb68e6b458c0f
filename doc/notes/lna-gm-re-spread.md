# gm R_E's spread over mismatch

## Failure

Every one of the gm_re row's 30 mismatch samples passed, but the row's tail did not. Over 60 samples
(`signoff sim` of gm_re on commit 382b6c9, core extracted with its wiring resistance) the lowest
samples read 0.2988 at tt and 0.2951 at fast, and the mean less three standard deviations was 0.293
at tt, 0.298 at slow and 0.291 at fast. The standard deviation was 2.6% to 3.1% of the mean, and the
mean at fast sat only 5% above the limit of 0.30.

## Cause

With the base buffer holding V(e) at V_REF, gm R_E is close to V(e)/U_T plus re's share, and V(e) is
only 7 to 10 mV. Everything that moves V(e) by 0.1 mV moves gm R_E by 1% to 1.4%. We split the spread
on the schematic with 100 samples at tt, printing the buffer's offset (V(e) less V_REF), delta-VBE, the
PTAT amplifier's offset and the copy of the PTAT current into R_REF:

| Term | Standard deviation | Share of gm R_E |
|---|---|---|
| buffer offset | 0.20 mV | 2.3% |
| delta-VBE of Qa and Qb | 1.04 mV of 79.5 mV | 1.3% |
| PTAT amplifier offset | 0.45 mV | 0.56% |
| xpref against xpb | 0.3% | 0.3% |
| R_REF against R_PTAT | 0.14% | 0.14% |

Two properties of the kit's mismatch models set the largest terms. Each npn13G2 instance gets its own
10% spread of area, whatever its Nx, so delta-VBE matches only as the square root of the unit counts
(12 Qa, 24 Qb). Each MOS device's length is spread by 2 nm, whatever its area, which at L = 1 um moves a
current by 0.2%. Altering each device's threshold by 1 mV on the operating point gave the offset's
sensitivities: 1.0 for the followers and the input pair, 0.51 for the loads, 0.47 for the followers'
feeds. With the kit's spreads that is, per input side, 0.098 mV from the follower (1000u/1u, threshold
and length alike), 0.080 mV from the pair, 0.064 mV from the load and 0.045 mV from the feed.

## Fix

- Base buffer followers 2000u/2u (four times the area, twice the length) and loads 100u/20u (twice
  the area, the same W/L). The followers' gates see little of their area, because source and well
  follow them.
- Qa and Qb doubled to 24 and 48 units. The layout script draws twelve rows in place of six.
- Qa's lower current density drops its VBE by about 18 mV, and with it the PTAT amplifier's tail
  node. The pair went from 40u/10u to 44u/10u, so its VGS falls a little: on the rc extraction the
  saturation testbench's least margin is 57 mV at slow (xm2) and 59 mV at fast (the tail units).
- R_PTAT from 57 to 55 units, which raises I_PTAT and gm R_E by 3.6% and centres the spread between
  fast (lowest, where re's share is smallest) and slow (highest).

Over the gm_re row's 30 samples of the CI run of commit c3c6057 (core extracted with its wiring
resistance), gm R_E reads:

| Corner | Mean | Standard deviation | Mean less 3 sigma | Mean plus 3 sigma | Samples |
|---|---|---|---|---|---|
| tt | 0.3339 | 0.0067 | 0.3139 | 0.3539 | 0.3157 to 0.3451 |
| slow | 0.3425 | 0.0075 | 0.3200 | 0.3650 | 0.3218 to 0.3550 |
| fast | 0.3286 | 0.0061 | 0.3103 | 0.3468 | 0.3123 to 0.3386 |

The buffer's offset has a standard deviation of 0.146 to 0.164 mV there, and V_REF one of 0.94% to
1.02%. The margin is least at slow, 0.005 under 0.37. R_PTAT at 56 units would scale gm R_E by 55/56 and
leave fast about 0.005 over 0.30, an estimate by that scaling that was not run, so the count stays at 55.

## Attempts not kept

Each was a copy of the design in a worktree of its own, judged by `signoff sim` of loops, wake or
saturation. The buffer's offset is from 100 schematic samples at tt on the old PTAT core, with the same
draws in each copy.

| Change | On top of | Offset at tt, schematic | What failed |
|---|---|---|---|
| input pair 800u/5u | followers | 0.148 mV | buffer loop margin 24 deg at tt and slow |
| feeds 320u/8u | followers | 0.165 mV | wake 0.86 us at slow without mismatch, from 0.66 |
| input pair 400u/5u | followers, loads 140u/28u | 0.136 mV | 40.6 deg at slow |
| input pair 400u/5u, 14.7 pF at nin and nref | followers, loads 140u/28u | | fast mode 42.4 deg at slow, wake 1.39 us at slow |
| input pair 560u/3.5u, feeds 320u/4u | followers, loads 140u/28u | 0.128 mV | 44.9 deg at slow |
| followers 2000u/4u | followers, loads 140u/28u | 0.132 mV | 43.6 deg at slow |
| loads 140u/28u | followers, Qa and Qb doubled, R_PTAT 55 | 0.153 mV (on the old PTAT core) | wake 0.78 to 1.06 us at slow over 10 samples: the fast mode ends before it settles |
| PTAT tail units 40u/2u, pair 40u/10u | followers, loads 140u/28u, Qa and Qb doubled | | saturation 33 mV at fast, the tail's bias diodes |

The input pair's gate capacitance hangs on the followers' sources, whose pole then falls into the
loop's crossover, so the pair stays at 400u/2.5u and is now the buffer's largest term.

## Test

`gm_re_spread` in signoff/lna.toml holds the mean less and plus three standard deviations of the gm_re
row's 30 samples to 0.30 and 0.37 at tt, slow and fast, and `gm_re_spread_crossings` does so at every
crossing of `make crossings`, including supply against temperature at each process.

At the twelve crossings of `make crossings` (run on commits 38d68f9 and 9dfa249, whose circuits are
those of c3c6057, with ss_hot_high run again on 7615a82, where all 30 samples gave a figure) the mean
less and plus three sigma lie between 0.311 and 0.362 (the Crossings document).
