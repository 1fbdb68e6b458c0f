# The base buffer's local loop through C_I had no phase margin

## Failure

With the whole LNA on the rc extraction and each operating point found by a transient from the
supplies on (the note on the enabled operating point), gm_re's tt sample 30 read 0.164 against
0.323 from ngspice's search. A transient of that sample from its DC operating point, kicked by a
0.1 V, 200 ns step on the source, showed why: the emitter rang at about 6 MHz, and the ringing grew
into a limit cycle of 0.02 to 1.8 mA in I_in with a period of about 7 us. The capacitance-only
extraction settled, barely. The loops testbench had printed 88 deg for the buffer's slow mode, at
tt, slow and fast.

## Cause

The loops testbench opened the buffer at its sense input, the emitter. That opens the loop through
the core, but not a second one inside the buffer: C_I, from b to nin, closes the OTA and the output
stage on themselves, with C_I over nin's whole capacitance as the feedback factor. The follower's
gate was nin's only other load, so the factor was high, and that local loop crossed 0 dB near 6 MHz,
where the output stage's pole on C_B (42 pF) and the core's base bypass had already turned the phase
by 180 deg. A loop gain opened where the measured loop is not the only one reads the margin of the
outer loop alone, with the inner one closed, and says nothing about an inner loop that is unstable.

Opened instead at the input pair's gate (xin1), where both loops pass, the slow mode had -0.6, -0.5
and +1.2 deg at tt, slow and fast on the capacitance-only extraction, crossing at 5.3 to 7.1 MHz, and
-0.4 and +2.2 deg at tt and fast on the rc extraction (a `signoff sim` of loops on copies of
signoff/lna.toml at this issue's loops testbench with the buffer as it was; the slow corner's
operating point failed on rc). The fast mode, whose switch ties nin to the emitter, kept 49.8 to 53.7 deg.

## Fix

A 7.4 pF MIM from nin to vss lowers the local loop's feedback factor and its crossing; nref gets
the same, so the two inputs stay alike at the precharge and the handover.

| buffer (loops testbench opened at xin1, rc extraction) | slow mode | fast mode |
|---|---|---|
| as it was, tt / fast | -0.4 deg at 6.3 MHz / 2.2 deg at 5.3 MHz | 52.6 / 51.0 deg |
| 7.4 pF on nin and on nref, tt / slow / fast | 53.5 / 54.7 / 54.4 deg at 2.4 to 2.8 MHz | 49.7 / 50.8 / 48.6 deg |

(`signoff sim` of loops on a copy of signoff/lna.toml with "rc", on the worktree of this change.)
Trials in copies of the deck, on the capacitance-only extraction at tt, slow and fast, opened at xin1:
3.75 pF gave 37 to 38 deg in the slow mode, 12 pF 68 to 69 deg with the fast mode at 48 deg. Opened at
the output device's gate (which leaves the pull-up mirror's path closed): a gate resistor of about
13 kohm on each follower made the slow mode worse (-29 to -24 deg), and twice the Miller capacitor
gave 7 to 10 deg.

## Test

The loops testbench (`benches/loops.tcl`) now writes a copy of the netlist with the break in xin1's
gate, and its row reads the least margin over every 0 dB crossing of each loop. With the buffer as it
was it prints under 3 deg in the slow mode, so the buffer_loop row (45 deg or more) fails.
