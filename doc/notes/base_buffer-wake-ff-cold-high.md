# Wake at ff_cold_high after the input followers

`make crossings` on commit 1de7838 found the wake at ff, 1.32 V, -20 C taking 1.91 to 1.99 us over
10 mismatch samples, twice its limit, and 1.84 us after a 125 ns gap. The base buffer's fast mode there
crosses over at 4.4 MHz with 40.7 deg of phase margin, where it had 53 deg before the input followers
went in (the note on the buffer in saturation). At tt, slow and fast the fast mode keeps 52 to 54 deg
and the wake 0.2 to 0.65 us, so no row of the sign-off fails.

The cause was not run down: the followers' output pole and the lower margin are the first suspects. The
case is listed in signoff/pending and in doc/crossings.md.
