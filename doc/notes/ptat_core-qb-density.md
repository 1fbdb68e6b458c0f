# Qb's current density against gm R_E's spread

Qb is 24 units of Nx = 10 against Qa's 12 units of Nx = 1, so N = 20 and delta-VBE is about 77 mV. At fast
each of Qb's 240 emitters carries about 0.18 uA at a VBE of 0.52 V. The npn13G2 model card states 0.65
to 0.96 V as its valid VBE range at 27 C, which is about 0.63 uA per emitter (IS = 1.2e-17 A per Nx,
nf = 1.018). Qb therefore runs below the model's stated range, and gm R_E's ratio rests on the model's
extrapolation there.

The layout draws Qa and Qb in rows of D Qb Qa Qb Qb Qa Qb D, so the counts stay at 12 and 24 and only
Qb's Nx can change. Nx = 2 is the only choice that brings Qb into range: it gives 48 emitters, N = 4 and a
delta-VBE of about 36 mV, with R_PTAT cut from 57 to 26 units to keep the same current. Every mismatch
term of the core (the error amplifier's offset, the HBT area draws) then stands against half the
delta-VBE.

## Figures

Both options were run with the gm_re testbench, 30 mismatch samples, on the schematics, with ptat_core's
MOS devices as drawn. The testbench prints each group's current per
emitter (input_ua_per_nx, qa_ua_per_nx, qb_ua_per_nx).

| | N = 20 (24 x Nx 10, 57 units) | N = 4 (24 x Nx 2, 26 units) |
|---|---|---|
| Qb per emitter, slow | 0.214 to 0.230 uA | 1.07 to 1.20 uA |
| Qb per emitter, fast | 0.177 to 0.190 uA | about 0.9 uA (from 44 uA over 48, not run) |
| gm R_E, slow | 0.311 to 0.384 (28 of 30 samples converged) | 0.281 to 0.405, 5 of 30 outside 0.30 to 0.37 |
| sigma of gm R_E, slow | 0.0186 | 0.0277 |
| sigma of V_REF, slow | 0.137 mV of 7.1 mV | 0.253 mV of 7.3 mV |
| gm R_E, tt | 0.308 to 0.366 | 0.315 to 0.370 in the 7 samples that finished |
| gm R_E, fast | 0.307 to 0.352 | not run |

The N = 20 rows come from `signoff sim scratch/helper_ptat/lna_snap.toml gm_re --corner tt,slow,fast
--schematic --samples 30`, a configuration that holds a fixed copy of the other blocks. The N = 4 slow
row comes from `signoff sim signoff/lna.toml gm_re --corner slow --schematic --samples 30`, run a few
minutes before the same command on N = 20 gave the same slow figures as the copy. The N = 4 run at tt on
the copy was stopped after two of its samples had spent 15 minutes in the operating point.

## Decision

Qb stays at 24 units of Nx = 10 (N = 20). At N = 4 the spread of V_REF nearly doubles, and gm R_E's
spread at slow no longer fits the row's window. The model's extrapolation at 0.2 uA per emitter is a
smaller risk than that, and the N = 20 spread is already set mostly by the base buffer's offset (sigma
0.37 mV on the emitter against 0.14 mV from V_REF at slow).

## Centring

gm R_E moves by about -0.0057 for each unit added to R_PTAT (about 1.7% a unit at 57 units), the same
at every corner within 0.0001. Nominal runs (`--samples 0`) on the copy gave:

| R_PTAT units | tt | slow | fast |
|---|---|---|---|
| 55 | 0.3404 | 0.3485 | 0.3355 |
| 57 | 0.3286 | 0.3366 | 0.3240 |
| 59 | 0.3176 | 0.3254 | 0.3132 |

R_PTAT stays at 57 units. The lowest and highest mismatch samples over all three corners (0.307 and
0.384) sit 7 mV inside and 14 mV outside the window, so fewer units would push the slow samples
further out, and the slow spread is the base buffer's to narrow.

Qa and Qb have since been doubled to 24 and 48 units and R_PTAT cut to 55 (the note on gm R_E's spread).
