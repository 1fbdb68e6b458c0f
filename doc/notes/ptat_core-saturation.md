# PTAT error amplifier in saturation

The error amplifier is an NMOS pair (xm1, xm2) on na and nb, with a PMOS mirror load (xml1, xml2) and a
tail of three units (xnt0 to xnt2) mirrored 2:3 from a pgate copy (xptail into xnb1, xnb2). Its output
is pgate itself, so xm2's drain sits at pgate's level. The saturation testbench asks every biased MOS for
50 mV or more of VDS - VDSsat at tt, slow and fast.

## Where the margin goes

The pair's margin is set by the node levels, not by the pair's size. With PSP's VDSsat near 0.86 times the
overdrive, the margin of xm2 comes to about pgate - na + VTH + 40 mV. Making the pair wider lifts the tail
by the overdrive it removes, but VDSsat falls by most of that amount, so the pair loses a little margin.
At ss, 1.08 V, -20 C, na sits at 0.77 V and pgate at 0.50 V, which left 20 mV for xm2.

The tail units have the opposite problem. At ff, 85 C, VDSsat does not fall much under 0.14 V however wide
the unit is, so the tail node itself must rise. That takes less pair overdrive at fast, and more
pgate at slow to pay for it.

We ran the saturation testbench (`signoff sim signoff/lna.toml saturation --corner tt,slow,fast
--schematic`) on variants of ptat_core, keeping every other block as it was. The least PTAT margins were:

| variant | slow, xm2 | fast, xnt0 | fast, xnb1 |
|---|---|---|---|
| as drawn before (pgate copies 80u/2u, pair 20u/10u) | 20.4 mV | -19.3 mV | 63.1 mV |
| pgate copies 1.5 times as wide | 54.0 mV | -18.9 mV | 63.1 mV |
| pgate copies 2.5 times as wide | 89.5 mV | -18.5 mV | 63.1 mV |
| 1.5 times, tail and bias units 2 times as wide | 53.6 mV | -1.2 mV | 34.1 mV |
| 1.5 times, tail and bias units 4 times as wide | 53.3 mV | 8.7 mV | 6.6 mV |
| 1.5 times, pair 40u/10u | 35.3 mV | 67.7 mV | 63.1 mV |

Wider tail units barely help, and they take the diode xnb1 towards triode, because its VGS falls
towards the same VDSsat floor. A wider pair is what lifts the tail at fast.

## First candidate, not applied

This candidate widens the pgate copies (xpa, xpb, xpref, xptail) to 200u/2u with 20 fingers, 2.5 times
the old unit, with the loads xml1 and xml2 at 150u/2u at the same density, so that the mirror node still
sits at pgate's level. The pair becomes 40u/10u with 4 fingers (400 um2 each). The tail and bias units
are unchanged. ptat_core.tcl still holds the old sizes, because the candidate fails the wake row at slow
(below).

The pgate copies outside ptat_core must follow the same density, or they carry 40% of their old current
(19.5 uA instead of 48.7 uA in base_buffer's xtail at tt). These are base_buffer's xtail and
xpre1 to xpre7, and startup's xpdetect and xsgref. Without them the operating point at slow did not
converge at all. The figures below were run with those copies widened 2.5 times in a copy of the
schematics (scratch configuration scratch/helper_ptat/lna_snap_m.toml).

| corner | least PTAT margin | device |
|---|---|---|
| tt | 127.3 mV | xnt0 to xnt2 |
| slow | 70.8 mV | xm2 (xm1 78.1 mV) |
| fast | 63.2 mV | xnb1, xnb2 (xnt0 to xnt2 68.2 mV) |

At slow the pair's VGS is then 0.47 V and pgate 0.57 V. The PTAT loop's phase margin from the loops
testbench on the same configuration is 61.1 deg at tt, 65.3 deg at slow and 57.3 deg at fast.

The wake testbench at slow (`signoff sim CONFIG wake --corner slow --schematic --samples 0`) settles in
0.959 us with the old core on the same copy of the other blocks, against a limit of 1.0 us. With the
candidate and the widened copies, the core current does not settle within 5% between 1 and 2.99 us,
so the row is not measured. Every pgate copy has 2.5 times its gate capacitance, while the kick and
the amplifier's tail that slew pgate are unchanged, which is the likely cause but was not checked.

## Reference copy

xpref carries 55.9 uA against xpa's 53.6 uA at slow (VDS 1.07 V against 0.31 V), 4.2% more, and the
widening did not change that. A longer L would reduce it, but at the same W/L a 4 um copy is 400 um wide,
and every pgate copy in the design would have to follow, so it was left for now.

## Operating point at slow

The operating point at slow is found by gmin stepping from zero, and it does not always converge. In
30 mismatch samples of gm_re at slow, both the old and the new ptat_core failed in 2 samples (the same
sample 4) on the same copy of the other blocks. On one failing sample of an earlier run, a nodeset of
pgate at 0.3 V or 0.57 V let it converge, while 0.8 V did not.

## Second candidate, not kept

The tail units were replaced by one rppd resistor (w = 1.2 um, l = 10.8 um, 9 squares) between the
pair's sources and the power-down switch, and every pgate copy in every block was made 1.5 times as
wide (xpa, xpb, xpref at 120u/2u, the loads at 90u/2u, and the copies in the base buffer and the
startup block). The saturation testbench on that tree, with the capacitance-only core (`signoff sim
signoff/lna.toml saturation --corner tt,slow,fast`), gave a least margin over every named device of
122 mV at tt, 53.2 mV at slow (xm1) and 66.2 mV at fast, and ac, noise and the wake at the nominal corners
held their rows.

It was not kept, because the whole LNA's operating point then failed in mismatch samples: gm_re's slow
sample 1 from every starting point tried, and 3 of 10 samples of wake and of ramp at slow (same run).

## Fourth attempt, not kept

The second candidate again, drawn (the tail resistor at the end of the amplifier's NMOS row) and run on
the rc extraction of a copy of a0eaddd, once the node shunts of 1 Gohm had made the operating points
converge (the note on the rc extraction's operating point). `signoff sim signoff/lna.toml saturation
--schematic` gave 121.8, 53.5 and 65.5 mV at tt, slow and fast, and the layout passed DRC and LVS. But
gm R_E over its 30 samples ran from 0.3051 to 0.3584 at tt, 0.3142 to 0.3747 at slow and 0.3000 to 0.3475
at fast. Slow's sample 20 is over the row's 0.37, and the whole spread, 0.0747, is wider than the row.

The MOS tail's 2:3 mirror had held the tail at 1.5 times the branch current at every corner, so the
mirror load ran at the pgate copies' density and the mirror node sat at pgate's level. The resistor's
current follows the tail node instead: 1.55, 1.67 and 1.35 times the branch current at tt, slow and fast.
The mirror node then sits -3.0, -7.1 and +7.5 mV from pgate, and the loads' output conductance turns that
into an offset, na - nb, of -0.08, -0.28 and +0.25 mV (the MOS tail gave +0.28, +0.65 and +0.28 mV;
`signoff sim ... saturation --schematic` decks of both trees, with an .op print added). Slow's PTAT current
rises 1.4% against fast's, and gm R_E's corners spread with it. Its standard deviation over the samples
also rose, from 0.0100 to 0.0115 at tt, with the base buffer's offset from 0.200 to 0.228 mV (the old tree
run with shunts of 1 Tohm, this one with 1 Gohm), a cause not isolated. A tail that follows the branch current and still needs no headroom at fast is what this
leaves to find. 

## Fifth attempt, not kept

Back to the MOS tail, whose 2:3 mirror tracks the branch current: every pgate copy in the design twice
as wide (the PTAT mirrors and the tail's copy 160u/2u, the loads 120u/2u, and in the base buffer and the
startup block each copy at the same density), and the pair 40u/10u (400 um2 each), on a copy of
commit 59f5595. The layout passed DRC and LVS.

- `signoff sim signoff/lna.toml saturation --schematic`: 121.8, 56.1 and 63.2 mV at tt, slow and fast.
- `signoff sim ... wake --schematic`: 0.23 to 0.61 us over the 30 mismatch samples.
- A signoff run of signoff/lna.toml on the capacitance-only extraction, stopped once it had failed:
  gm R_E from 0.3156 to 0.3538 at tt, 0.3265 to 0.3685 at slow and 0.3093 to 0.3447 at fast, inside the
  row, and the wake at 0.276, 0.605 and 0.230 us.

So the circuit meets the row. It was not kept because its enabled operating point failed where the
drawn core's does not. The nominal wake at slow failed on the schematic core, the ramp's slow sample 4
ended with the core off there, and in the signoff run the wake's tt sample 1 failed by every method
(the note on the enabled operating point). The PTAT core as drawn before keeps its 20 mV at slow and its
tail units in triode at fast, and the saturation row stays open in signoff/pending with these five
attempts. An operating point that does not depend on ngspice's search is what the next attempt needs
first.

## Sixth attempt, kept

The fifth attempt's circuit again, now that wake, ramp, gm_re and saturation find the enabled operating
point by a transient from the supplies on (the note on the enabled operating point), on the rc
extraction, with the base buffer's 7.4 pF inputs (the note on the buffer's local loop) and its feeds at
160u/4u, the same density as the other copies with four times a 40u/2u copy's area (the note on the
feeds' mismatch). `signoff sim` runs of signoff/lna.toml on a worktree of this change:

- saturation: 122.3, 50.6 and 60.6 mV at tt, slow and fast (xm2 at slow), so the row is met, with
  0.6 mV to spare at slow;
- gm_re: 0.3102 to 0.3415 at tt, 0.3167 to 0.3535 at slow and 0.3054 to 0.3335 at fast, all 90 samples
  inside the row;
- loops: the PTAT loop 69.0 to 75.6 deg and the buffer 47.3 to 50.4 deg.

A signoff run of the same tree was stopped once its ac and noise testbenches had failed at slow:
ngspice's search for their operating point failed, and those decks, which signoff runs itself and which
need the search's small-signal model, have no transient to fall back on. The current design's search
converges there. So this attempt waits for ac, noise and two_tone to seed their search as the model's
decks and loops do (`command::run_seeded`), which means running them as commands.

With ac, noise, two_tone and base_z seeded in that way (the note on the enabled operating point),
`signoff run signoff/lna.toml --only spec` on a worktree of this change, before it was committed as
35b0cd8, met every row, the saturation row with it: 122.2, 50.6 and 60.6 mV at tt, slow and fast, xm2
at slow again; gm R_E 0.3054 to 0.3535 over the 90 samples, the wake 0.50 to 0.66 us and the PTAT loop
69.0 to 75.6 deg. The CI run of 4c85f88 gave the same figures. The circuit is kept: every pgate copy in
the design twice as wide as before (the PTAT mirrors and the tail's copy 160u/2u, and each copy in the
base buffer and the startup block doubled, the buffer's feeds to 160u/4u), the loads xml1 and xml2 at
120u/2u and the pair at 40u/10u. The slow corner's margin is 0.6 mV over the row, so a change that
lowers pgate at ss, -20 C or raises na there will show in the saturation row first.

