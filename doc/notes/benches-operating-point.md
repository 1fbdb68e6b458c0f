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
