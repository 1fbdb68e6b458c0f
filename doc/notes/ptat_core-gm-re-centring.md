# gm R_E sat low with 61 units of R_PTAT

The PTAT core was first tuned for vref of 8.0 mV with 61 rsil units in R_PTAT. The gm_re testbench, which takes
gm from the transistor model rather than from I_C/VT, read 0.318 at tt and a mismatch mean of 0.326, with
one of 30 samples under 0.30. The model's gm of npn13G2 is about 3.5% below I_C/(n VT) at this current.
We cut R_PTAT to 57 units, which raises I_PTAT, V_REF and I_in by 7%. The 30 samples at tt now have a mean
of 0.337 and lie from 0.319 to 0.356.

Qa and Qb have since been doubled to 24 and 48 units and R_PTAT cut to 55 (the note on gm R_E's spread).
