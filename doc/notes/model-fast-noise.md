# Model: the noise run aborted at the fast corner

At fast the fitted shunt conductance of the emitter node, what the node loses beyond the choke model's
own loss, came out negative, and the model's parameter range (g_x from 0) made ngspice abort the noise
run with 'Parameter g_x is out of bounds'. Fix: g_x may take either sign as a fit residual, and only
its positive part makes noise. The model testbench then ran at fast (1.55 dB from the transistors).
