# The whole LNA on the extraction with wiring resistance

With `parasitics = "rc"` on lna_core, Magic writes every rsil unit with postsim=1, so that the kit's
model leaves out the contact resistance that the extraction already holds. The kit's rsil subcircuit
does this by setting its contact resistance rz = rzspec/w - rqrc/w, with rzspec and rqrc both 4.5e-6,
so the r3_cmc model runs with a contact resistance of exactly zero. The operating points of the whole
LNA then failed in about one mismatch sample in ten at slow and fast (gm_re, wake, ramp), every failing
log reporting NaN from the HBTs' temperature limiting function, and retries from other starting points
did not always help.

One sample pins it down, on the tree that still held the PTAT core's resistor tail (the note on the
PTAT amplifier in saturation). gm_re's slow sample 9 failed from six starting points (pgate seeded at its
fitted level and 30, 60 and 100 mV either side). The same deck converged in 1.8 s with the core's
capacitance-only extraction, and in 1.2 s with the rc extraction and only postsim=1 changed to 0 on the
rsil lines. Replacing the five resistors under 0.05 ohm in the rc netlist did not help.

Neither the extraction nor the kit model is the project's to change, so signoff/lna.toml simulates the
core with capacitance only, and signoff/pending holds the rc requirement as a tool item. What the
wiring resistance does to the core is checked on signoff/lna_core.toml, which extracts with "rc": its
resistors testbench prints R_E, R_REF and R_PTAT as the circuit sees them, and core_loop runs on it.
