# Wake at ff_cold_high after the input followers

`make crossings` on commit 1de7838 found the wake at ff, 1.32 V, -20 C taking 1.91 to 1.99 us over
10 mismatch samples, twice its limit, and 1.84 us after a 125 ns gap. The base buffer's fast mode there
crosses over at 4.4 MHz with 40.7 deg of phase margin, where it had 53 deg before the input followers
went in (the note on the buffer in saturation). At tt, slow and fast the fast mode keeps 52 to 54 deg
and the wake 0.2 to 0.65 us, so no row of the sign-off fails.

The cause was not run down: the followers' output pole and the lower margin are the first suspects. The
case is listed in signoff/pending and in doc/crossings.md.

`make crossings` on commit 4c85f88, with the buffer's 7.4 pF inputs (the note on the buffer's local
loop), the PTAT core's wider pgate copies and the core extracted with its wiring resistance, found the
wake at ff_cold_high at 0.33 to 0.65 us over its 10 samples and 0.48 us after the gap, inside the row.
Which change cured it was not isolated. The buffer's margin there, now read at the input pair's gate,
is 35.3 deg in the fast mode and 40.2 deg in the slow mode, under the row's 45 deg. With the followers and
loads enlarged for gm R_E's spread (the note on gm R_E's spread) it is 48.0 deg, and the wake there 0.27
to 0.56 us over the 10 samples (make crossings on commit 38d68f9, doc/crossings.md).
