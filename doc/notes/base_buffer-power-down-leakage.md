# Power-down current at the fast corner

The replica-biased output stage raised the power-down current at ff, 1.32 V, 85 C from 157 nA to 554 nA
(wake testbench, pd_na). A copy of the testbench with a separate supply for each block put 49 nA in the
core, 360 nA in the base buffer and 69 nA in the startup block. In the buffer, 300 nA flows from the
pbias clamp through the replica's cascode and the replica (xrepcas, xrepout) to vss: at ff and 85 C
both NMOS devices conduct that much with their gates at 0 V, and the lower one needs only 41 mV across
it to pass what the upper one leaks, so the stack gives little.

We tried three changes in copies of the buffer, each checked with the wake testbench at fast:

| Change | pd_na at fast |
|---|---|
| as designed | 554 |
| the OTA's tail clamped to vss in power-down | 477 |
| the same, and a PMOS switch in the precharge feed opened in power-down | 461 |
| the same, and both cascodes at L = 2 um (four times W) | about 480, the stack's leakage rose to 365 nA |

None reaches the 100 nA of the stretch row, and the core and startup block alone draw 118 nA. Earlier
copies of the stage with footer or header switches (0.2 to 0.35 uA in all) made the operating point fail
in 1% to 3% of the gm_re mismatch samples. We kept the stage as designed, which converged in every run,
and the stretch row stands unmet at 554 nA.
