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
PTAT amplifier in saturation), returned the tank coil's current as 0 and then found no settling. The
wake and ramp testbenches now check the enabled operating point's current, and below 0.1 mA search once
more with node shunts of 10 Gohm before the transient, whose own operating point is unchanged. A second
miss still fails the run at its settling measure. gm_re and saturation, which run their decks from Tcl,
rerun a deck whose operating point failed once with 10 Gohm shunts (`command::run_retrying`). A failed
operating point in a deck that signoff runs itself cannot be retried, because any ngspice error voids the
run.
