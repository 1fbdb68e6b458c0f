# The model's baseband network on the extraction with wiring resistance

The model testbench fits the junction's baseband termination with R_LF in parallel with C_LF behind the
choke, and the fit must hold what the junction sees within 1% from 200 MHz down. With the core extracted
with "rc", no range held it: the worst error was 3.3% from 100 MHz down on a copy of a0eaddd, and still
4.6% after the base bypass's and C_E's returns were redrawn (the note on the base bypass). The fit was
right about the topology for the capacitance-only extraction (0.85% from 10 MHz, CI run of a0eaddd), so
the difference is the wiring: C_E's plates reach ch and the star through several ohms, which puts a
resistance in series with C_LF.

## Fix

The model's C_LF sits behind a series resistance r_s, with its thermal noise. The fit searches r_s from 0 to
20 ohm, and for each r_s the loop capacitance as before, with R_LF and C_LF fitted at every step; a
network without r_s is kept where it fits as well. On the tt data of the same run the fit then holds 0.39%
from 19.9 MHz, with r_s = 6.93 ohm, R_LF = 14.33 ohm and C_LF = 37.2 pF. On the capacitance-only data
of the CI run of a0eaddd it finds r_s = 0 and the same 0.85% from 10 MHz as before. The fit's tests
(`tclsh tests/test_model_fit.tcl`) pass unchanged.

signoff/lna.toml still runs the capacitance-only extraction (the note on the rc extraction's operating
point), where the fit finds r_s = 0, so the model in CI is the one fitted before; r_s is there for the
extraction with resistance.
