# R_E sweep: a V-shaped fit put the IIP3 peak at the wrong grid point

The first peak finder of benches/re_sweep.tcl fitted a symmetric V through 10^(-IIP3/10) at the best point and
its neighbours, on the reasoning that abs(D) is linear in gm R_E near cancellation. On the first re_sweep run at
tt the best point was gm R_E 0.378 (+6.1 dBm) between 0.340 (+4.9 dBm) and 0.429 (+3.3 dBm), but the fit
returned 0.340: the residual IM3 from the emitter network and the buffer keeps the depth from reaching zero,
so the V does not fit and its clamp fell on the lower neighbour. The finder now takes the vertex of a parabola
through the same three points, which read 0.376 on the same files, and tests/test_re_sweep.tcl checks it on
known parabolas with the peak at, below and above a grid point, in both point orders.
