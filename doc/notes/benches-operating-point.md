# Enabled operating point failed at two crossings

The first runs of `make crossings` lost three mismatch samples: gm_re sample 2 at ss_cold_high, and wake
samples 2 at ss_cold_high and 9 at tt_rsil_high_hbt_slow. In each the operating point with en high went
through dynamic and true gmin stepping and source stepping without converging, and ngspice fell back to a
transient operating point. That fallback failed outright in gm_re and left the wake testbench's circuit
unsettled, so its final current was wrong and its gap measure found nothing. Every log shows the HBT
self-heating model's "temperature limiting function received NaN" during the first iterations.

Copies of the three decks converged once the iteration limits were raised to itl1=2000 and itl2=2000
(gm_re 0.339, wake 0.24 and 0.49 us), where 500 was not enough. Nodesets on the main bias nodes, or more
gmin and source steps, did not help. But `make crossings` with the raised limits set for every simulation
lost other samples instead (gm_re samples 21 at ff_hot_low and 30 at tt_rsil_high_hbt_slow, wake sample 5
at tt_rsil_high_hbt_slow, with gm_re sample 2 at ss_cold_high still failing), so the limits went back to
ngspice's defaults, under which every sample at tt, slow and fast converges in CI. The cases stay listed
in signoff/pending. A testbench that reaches the enabled state by a transient from power-down, rather
than by an operating point, would avoid the search, and is the likely fix.

## After the drawn core's redesign

With the rc extraction, the local base bypass, the buffer's input followers and a PTAT core with a
resistor tail and wider pgate copies, the enabled operating point failed in many more runs: at slow in
ac, noise and two_tone, at fast in loops, and in 2 to 3 of 10 mismatch samples of wake and ramp. ngspice's
fallback, a transient held at the final supplies from zero, either stopped on "timestep too small" or
finished with the PTAT core off: in a copy of wake's operating point at tt (sample 1) it returned pgate
at 1.2 V and the emitter at 0 V.

Three causes were found. The dummy HBTs around the Qa and Qb array made the matrix singular once gmin
stepping was needed, and they are gone (the note on the dummy HBTs). The rc extraction runs the rsil
units with zero contact resistance (the note on the rc extraction). A seed on pgate (a nodeset near its
enabled level) and retries from seeds 30 to 100 mV away helped, but which samples failed moved with the
seed's value, and some failed from every seed, so neither was kept. The PTAT core's redesign for the
saturation row made the remaining failures likely enough that it was not kept either (the note on the
PTAT amplifier in saturation).

## Retries

ngspice's search can also end on its transient fallback with the core off, and report no error: the
ramp testbench's slow sample 4, on the schematic core with the pgate copies twice as wide (the note on the
PTAT amplifier in saturation), returned the tank coil's current as 0 and then found no settling. For a
while the wake and ramp testbenches searched once more with node shunts of 10 Gohm when the current came
out under 0.1 mA, and gm_re and saturation reran a failed deck with such shunts. A failed operating point
in a deck that signoff runs itself cannot be retried, because any ngspice error voids the run.

## A transient from the supplies on

The search's own transient fallback starts from the state where gmin and source stepping gave up,
which in the failing runs held NaN from the HBTs' temperature limit, so it failed or ended anywhere.
`optran 0 0 0 10n 20u 0` skips the search and runs 20 us with the supplies on from zero, as the circuit
finds its operating point at power-on: the kick starts the PTAT core and the wake sequence runs. On
the rc extraction of a copy of 3ff22f5:

- gm_re's tt sample 1 (Newton converged) read the same gm R_E by either method to 3 parts in 10^7, and
  with 10 us instead of 20 us to 3 parts in 10^5;
- all 90 gm_re samples converged (5.7 minutes for the 90, 29 s a run), where ngspice's search failed in 2;
- the one sample that read differently, tt sample 30, was a real fault that the search had hidden: the
  base buffer oscillated there (the note on the buffer's local loop).

Three things limit where it can be used:

- The transient runs each source's waveform from its start, whatever the source's DC value: a deck
  whose enable or supply has a waveform holds it at its DC value for this operating point
  (`alter @ven[pwl]`) and puts the waveform back after.
- ngspice 45 linearises wrongly after it. In a copy of loops opened at the buffer's input pair, at tt
  on the capacitance-only extraction with the buffer as it was, the slow mode's margin read 1.0 deg
  after ngspice's search, 45 deg after a transient of 20 or 40 us in 10 ns steps and 6 deg after one in
  2 ns steps. The operating points agree (node voltages within a few parts in a million in a like
  comparison on the rc extraction), and a kicked transient from the searched one on the rc extraction
  grew as its -3 deg predicts (the note on the buffer's local loop). So ac, noise and loops keep
  ngspice's search, which converges at tt, slow and fast on the rc extraction (dynamic gmin stepping in
  each), and a failure there fails the run.
- A search that fails is not rescued by a transient begun afterwards in the same circuit, nor does a
  search started after a transient operating point begin from it: ngspice starts each operating point
  afresh.

So wake, ramp, gm_re and saturation find their enabled operating point this way every time; wake and
ramp then restore ngspice's default search (`optran 1 1 1 100n 10u 0`) for the transient's own start,
powered down or at 0 V. A first version kept the search for gm_re and saturation and reran a failed deck
from the transient, but in one sample the search's own fallback was still running after 8 minutes. The
model's circuit decks and loops, which need the search's small-signal model, seed it instead
(`command::run_seeded`): the transient's operating point goes to the search as a .nodeset on every node,
and the search then converges at once.

A 50 ns cap on the transient's step, in place of 10 ns, read gm R_E at slow without mismatch (a gm_re
deck of the sixth PTAT attempt on the rc extraction, run by hand) 2.5 parts in 10^8 from the 10 ns run,
in 24.4 s instead of 31.7 s, but the ac testbench's seed transient at tt then stopped with 'timestep too
small' (a signoff run of that tree, stopped there), so the cap stays at 10 ns. 5 us in place of 20 us
moved gm R_E by 4 parts in 10^4, which the HBTs' thermal settling would explain (not checked further), so
the 20 us stay too. Newton's iteration first, with the transient only where it fails (`optran 1 0 0 10n
20u 0`), would spare most runs the transient, but in that deck Newton failed from zero and the transient
that followed it stopped with 'timestep too small' after 104 s; with gmin stepping too (`optran 1 1 0`),
the deck of gm_re's slow sample 1 from the CI run of 35b0cd8 failed both gmin steppings and then the
transient, after 84 s. These transients, about 25 s a run in
some 170 runs of gm_re, wake, ramp and saturation at every corner and sample, are much of what puts CI over
30 minutes (the README's testbench times).

## The RF testbenches seeded too

The sixth PTAT attempt (the note on the PTAT amplifier in saturation) left ngspice's search failing at
slow in ac and noise, which signoff ran as decks, so a failure voided them. ac, noise, two_tone and
base_z now run as commands (`tclsh benches/seeded.tcl NAME`), which write the same deck with signoff's
header and netlist and run it through `command::run_seeded`; two_tone's IIP3 script runs on the command's
folder afterwards, as signoff ran it after the deck. The decks are unchanged. The function testbench
starts powered down, where the search converges, and stays a deck.

signoff/lna_core.toml's core_loop, the PTAT loop with the base buffer and startup block from their
schematics, ran as a deck too. In the CI run of 35b0cd8 its search failed at fast after seven minutes, and
the lna_core configuration ended SIGNOFF FAIL, though a signoff run of the same circuit on a worktree had
passed (the difference was not found). It is seeded in the same way now, and its deck at fast from that
run, seeded by hand, read 70.1 deg in 36 s.

## The 20 us transient stalls at ss_hot_high

`make crossings` on commit 9dfa249 ran gm_re at the crossing of ss with 1.32 V and 85 C for the first
time. Samples 8, 14, 16 and 17 of 30 stopped on 'timestep too small' inside `optran 0 0 0 10n 20u 0`,
after six to seven minutes (the samples that converged took about 2.5 minutes, both at the lowest
priority beside a CI run), so the testbench gave no figure. The cause was not found; the wake testbench's
stall at slow (the note on HBT timesteps) is the nearest case. Copies of sample 8's deck with
trtol 2 or 3, or with gmin 1e-11, were started and stopped unfinished to give a CI run the processor.
On commit 7615a82, where gm_re seeds its operating point from the wake (below), all 30 samples at
ss_hot_high gave a figure, those four from the wake's seed (the Crossings document).

## gm_re from the wake

The project's CI stopped commit bca7a99 at its limit of two hours, in signoff/lna.toml's planted faults:
the rows had taken 3282 s, and ref_unit_short runs the gm_re row's 90 samples one at a time. A copy of
gm_re's tt sample 1 from the CI run of 9dfa249 took 57 s alone on this machine, 56 of them in the 20 us
transient. Of that transient's 2368 accepted steps, 1938 fall in the first 50 ns, where every node starts
at 0 V with the supplies already up. Shorter transients saved little (1 us still took about 30 s). A
supply and en ramped together over 300 ns inside that transient ended it with the core off, although
the ramp testbench with a 300 ns supply ramp, run by hand, settled 0.44 us after the ramp, so no ramp
was kept.

The circuit's own wake is cheaper to simulate. ngspice's search converges with en low, a 2 ns edge on
en then wakes the core, and the node voltages 1 us later seed the search with en high, which converges
at once and settles the HBTs' self-heating (`command::run_woken`). KLU in place of Sparse saved 5 to
23% in copies run by hand, several at once, and read the same gm R_E. With KLU, tt sample 1 took about 20 s and read gm R_E within 3 parts in 10^7 of the 20 us transient. By hand, on the
90 samples of that run, gm R_E agreed within 4 parts in 10^6 wherever it converged. Five samples did
not: the search with en low failed in tt samples 5 and 18 (its own transient stopped on 'timestep too
small'), and the seeded search failed in fast samples 7, 24 and 28, where raising itl1 to 300 or 1000
did not help. gm_re.tcl then runs the deck as written, with the 20 us transient from the supplies on,
and prints `op_from_wake = 0` beside the figures; the failed attempt's reason is in the run folder as
gm_re.woken.failed.

In the CI run of 7615a82 here the row's 90 gm_re runs fell back in 5, ref_unit_short's in 9, and
signoff/lna.toml's planted faults took 35 minutes, against 88 in the run of 9dfa249.
