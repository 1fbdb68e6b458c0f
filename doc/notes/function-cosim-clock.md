# Function testbench: 'timestep too small' at the clock buffer at slow

The first co-simulated function testbench fed the 32 MHz clock to the kit buffer through 50 ohm with
0.5 ns edges. At the slow corner ngspice stopped with 'timestep too small' in the clock buffer at the
fourth edge (`signoff sim signoff/lna.toml function --corner slow`, on the working tree of the
co-simulation before commit b25f0da). Cause: the fast edge into the buffer's input, with a low source
impedance, forced steps that the HBT models beside it could not take. Either 1 kohm or 1 ns edges alone
cured it; the testbench takes both, still a real source impedance with real edges. At tt a stop time of
1.56 us later failed the same way on the last point, in the startup block's supply-good npn, so the
run stops 10 ns after the gain window (see the note on the function window).
