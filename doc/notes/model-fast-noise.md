# Model: the noise run aborted at the fast corner

At fast the fitted shunt conductance of the emitter node, what the node loses beyond the choke model's
own loss, came out negative, and the model's parameter range (g_x from 0) made ngspice abort the noise
run with 'Parameter g_x is out of bounds'. Fix: g_x may take either sign as a fit residual, and only
its positive part makes noise. `signoff sim signoff/lna.toml model --corner fast`, on the working tree before commit 05b9141, then
ran (2.81 dB from the transistors, before the fourth- and fifth-order terms; 1.55 dB with them in the
run of 6dbd80c).
