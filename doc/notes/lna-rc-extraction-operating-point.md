# The whole LNA on the extraction with wiring resistance

With `parasitics = "rc"` on lna_core, Magic writes every rsil unit with postsim=1, so that the kit's
model leaves out the contact resistance that the extraction already holds. The kit's rsil subcircuit
does this by setting its contact resistance rz = rzspec/w - rqrc/w, with rzspec and rqrc both 4.5e-6,
so the r3_cmc model runs with a contact resistance of exactly zero. The operating points of the whole
LNA then failed in about one mismatch sample in ten at slow and fast (gm_re, wake, ramp). Every failing
log reports NaN from the HBTs' temperature limiting function, and then failed gmin stepping, source
stepping and ngspice's transient fallback ("timestep too small").

## Cause

r3_cmc (the kit's Verilog-A source) switches a contact branch to a V = R I form, with a branch current of
its own, when its resistance is at or under its threshold rthresh. With rc = 0 every rsil unit adds two
such zero-ohm branches, which put zero pivots into the matrix. One failing deck shows it:
core_loop at fast on a copy of a0eaddd with the PTAT amplifier's resistor tail (the note on the PTAT
amplifier in saturation). It failed by every method with postsim=1 as extracted. It converged by
dynamic gmin stepping in 3.6 s with postsim=0, and in 4.8 s with postsim=1 and rzspec raised to 4.6e-6
(0.05 ohm a contact), on Sparse 1.3 both times.

## What was tried

| change, on the decks of failing runs | result |
|---|---|
| KLU instead of Sparse 1.3 | the core_loop deck and gm_re's tt sample 19 (a0eaddd) converge, but 18 of 90 gm_re samples on the resistor-tail tree fail, against 9 with Sparse, and ngspice 45 runs no .noise with KLU |
| `noopiter` | 6 of the 9 failing gm_re samples converge |
| `pivrel=1e-2` | 7 of 9 |
| `rshunt=1e11`, `rshunt=1e10` | 8 of 9, 6 of 9 |
| `rshunt=1e9` | 9 of 9, and all 90 gm_re samples at tt, slow and fast |
| a second `op` after one at 1 Gohm, with `option rshunt=1e12` | ngspice starts every operating point afresh, so it fails as the first did |

Neither the extraction nor the kit model is the project's to change.

## Full runs with 1 Gohm shunts

Two full runs of signoff/lna.toml with "rc" on lna_core and `rshunt=1e9` were made on copies of a0eaddd
(one with the PTAT amplifier's resistor tail, one without), and single testbenches after the base
bypass's and C_E's returns were redrawn. Every gm_re sample converged, and every wake sample of the first
two. But operating points still failed:

- ramp, tt sample 5: every method failed, and ngspice's transient fallback returned the core off, so the
  settling measure found nothing. The same deck converged with shunts of 10, 100 or 1000 Gohm, with KLU,
  with `noopiter` and with `pivrel=1e-2`, and with the redrawn layout it converged as it was.
- wake, fast sample 9, with the redrawn layout: every method failed and the transient fallback ran for
  over 11 minutes before the run was stopped.
- the faults: ref_unit_short lost gm_re's fast sample 21, and kick_gate_drain lost the wake at fast, to
  failed operating points, so neither fault counted as caught.

The 1 Gohm shunts also cost accuracy. In the 81 gm_re samples that converged both ways on the
resistor-tail tree, vref rose 0.44% and gm R_E up to 0.46%, and they add about 270 nA to the power-down
current: 669 nA against 398 nA for wake's fast sample 1 on a DC operating point with en low.

So signoff/lna.toml still simulates the core on its capacitance-only extraction with 1 Tohm shunts, and
the whole LNA on the rc extraction stays in signoff/pending as a tool item. Two parts of the trial are
kept, because they help with either extraction. gm_re and saturation retried a failed operating point
once, with 10 Gohm shunts (since replaced, below). The resistors testbench of signoff/lna_core.toml reads
the wiring that the rc extraction showed to matter (the note on the base bypass).

## Without the search

The zero-ohm branches stay, since neither the extraction nor the kit model is the project's to change,
and the shunts went back to 1 Tohm. What changed is how each testbench reaches the enabled operating
point (the note on the enabled operating point):

- wake, ramp, gm_re and saturation find it by a transient of 20 us from the supplies on, with no search;
- the model's circuit decks and loops first find it that way, then hand every node's voltage to
  ngspice's search as a .nodeset, which then converges at once and gives the small-signal model that
  their ac and noise analyses need. The model's deck at fast, whose search had failed after 16
  minutes, ran whole in 79 s with its noise figure equal to the noise testbench's;
- ac, noise and two_tone kept the search alone at first, which converged at tt, slow and fast; with the
  sixth PTAT attempt it failed at slow in ac and noise, and they, two_tone and base_z are now seeded in
  the same way, run as commands (the note on the enabled operating point).

With these, signoff/lna.toml simulates lna_core on its rc extraction, and every row of the whole LNA is
judged with the wiring resistance.
