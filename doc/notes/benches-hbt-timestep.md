# Transients stalled in the input devices at 85 C

At the fast corner the wake testbench stopped with 'timestep too small' in Q_in, once at the first time point
(waking from zero current) and once during the fast trim, and the ramp testbench did the same in one sample at
tt. The kit's npn13G2 model carries self-heating, which is known to stall at zero current. Adding
rshunt=1e12 (1 Tohm from every node to ground) cured the start from zero current, and trtol=1 cured the stall
during the wake; both are set once for every simulation in signoff/lna.toml. The shunts add at most about 1.3 pA per
node (1.32 V across 1 Tohm), far below any figure, power-down current included.
