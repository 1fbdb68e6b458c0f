# Function testbench: no gain measured after the reset synchroniser went in

The function testbench, written against lna_wake before its reset synchroniser, read gain in a window
20 ns after ready, with the run stopping at 1.555 us. The synchroniser holds the core in reset two more
clocks, so ready rose at 1.542 us and the window fell past the end of the run: out_pp read 0 and the
gain could not be taken (`signoff sim signoff/lna.toml function --corner tt`, on the working tree before commit b25f0da). Fix: the tone starts at
1.41 us and the run stops at 1.62 us. In the run of 6dbd80c the gain read 19.8, 18.9 and 17.2 dB at tt,
slow and fast, and wake to ready 1.392 us.
