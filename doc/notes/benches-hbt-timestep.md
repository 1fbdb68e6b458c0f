# Transients stalled in the input devices at 85 C

At the fast corner the wake testbench stopped with 'timestep too small' in Q_in, once at the first time point
(waking from zero current) and once during the fast trim, and the ramp testbench did the same in one sample at
tt. The kit's npn13G2 model carries self-heating, which is known to stall at zero current. Adding
rshunt=1e12 (1 Tohm from every node to ground) cured the start from zero current, and trtol=1 cured the stall
during the wake; both are set once for every simulation in signoff/lna.toml. The shunts add at most about 1.3 pA per
node (1.32 V across 1 Tohm), far below any figure, power-down current included.

A stall of the same kind appeared with the new mismatch draws of a resized PTAT core and base buffer: the
wake testbench stopped at fast in one mismatch sample (7) as en fell at 3 us, with the step at 1e-20 s in the
startup block's supply-good npn, which sits in hard saturation while the supply is good. A 2 ns step cap,
maxord=2, itl4=100, trtol=2 and that npn without self-heating all stopped at the same point. ngspice's own
trtol=7 ran through it, but stopped in tt sample 7 at the fast mode's end, in the buffer's replica npn, as
in the first case above. trtol=3, 4 and 5 ran both samples through, with settling times within 0.3 ns of
each other. The wake testbench now sets trtol=4 for its transient alone, after its enabled operating point
is found with trtol=1. Over the 29 samples that ran through with trtol=1 as well, the first wake's settling
time moved by at most 1.3 ns (signoff sim of wake at tt, slow and fast, both ways, on the same circuit).

trtol=4 alone did not hold. The CI run of commit 9e8defa failed in signoff/lna.toml's rows (the part of
its output on record begins below the failing row's line, so the row is not known), and a run of the same
rows on this machine with the processor's FMA and AVX paths turned off in glibc (`GLIBC_TUNABLES`),
which changes the last digits of the models' arithmetic as another host does, stopped wake slow sample 7
with the step at 1.25e-20 s in the input device at 1.44 us, as pre fell and the fast mode took over. The
same sample ran through with trtol 3, 3.55 to 4.45, 5, and with trtol=4 on this machine's own arithmetic
for 16 us, but stalled with it when the transient was cut to 3 us; running it as a command (a new deck
text) stalled slow sample 4 at 1.43 us instead. The stall thus comes and goes with round-off, at a rate
of a few percent of runs at slow. Loosening abstol, vntol or gmin, or trapezoidal integration, ran
sample 7 through, while chgtol=1e-13 and itl4=40 did not; one sample cannot rank them. The wake
testbench now runs through benches/wake_run.tcl, which runs the deck again, whole, with trtol 3 and
then 5 where the transient stalls, and fails on any other error or a stall with all three. It prints
the factor that ran as wake_trtol. At slow over 8 samples with the glibc paths off, sample 4 stalled at
4 and ran with 3 (settling 0.702 us); the others ran with 4.
