# Dummy HBTs that stopped gmin stepping

The Qa and Qb array had a ring of dummy npn13G2 (a column at each end of every row and a row above and
below), each with every terminal on vss. Extracted, they are ten devices at zero bias. Once the
enabled operating point needed gmin stepping, ngspice reported singular matrices at the dummies'
internal nodes (baseBI, collCI, the internal emitter) and both kinds of gmin stepping failed. In a copy
of gm_re's fast sample 2 that failed this way, taking the ten dummies out of the netlist let dynamic
gmin stepping converge in 27 s (gm R_E 0.321). Tying their collectors to vdd did not help.

The dummy places are now left empty, and the substrate ring is contacted along the real rows only.
The pattern of every row is unchanged, so each group's centroid stays at the array's centre. The
devices on the array's edges lose the outer neighbour that the dummies gave them.
