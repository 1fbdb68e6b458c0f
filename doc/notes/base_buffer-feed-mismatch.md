# The followers' feeds set much of the buffer's offset

## Failure

Adding the 7.4 pF capacitors to the buffer's inputs (the note on the buffer's local loop) gave every
device after them in the netlist a new mismatch draw, since the kit's mismatch is drawn instance by
instance. In the new draws gm_re's sample 14 had a buffer offset (emitter minus V_REF) of 0.78, 0.72
and 0.86 mV at tt, slow and fast, and gm R_E read 0.3716 at slow, over the row's 0.37 (a signoff run of
signoff/lna.toml on the rc extraction, on this change's worktree before the fix below). Over the 30
samples at slow the offset had a standard deviation of 0.197 mV against V_REF's 7.15 mV.

## Cause

The input followers each carry half the tail's current from a pgate copy (xfeedin, xfeedref). A
difference between the two copies' currents moves the followers' VSG apart by n U_T times its ratio, in
weak inversion, and the pair sees that as offset. At 40u/2u the copies were the smallest matched pair
on the buffer's input.

## Fix

The feeds are drawn 80u/4u: the same W/L, so about the same current, with four times the area. Their
absolute current sets only a shift common to both inputs, so their length need not match the other
pgate copies. On the same 30 samples at slow (the draws do not move, since no instance is added), the
offset's standard deviation fell to 0.176 mV and sample 14's to 0.54 mV, with gm R_E from 0.320 to
0.363 (`signoff sim` of gm_re at slow on a copy of this change with the feeds alone changed).

## Test

gm_re at tt, slow and fast over its 30 mismatch samples, on the rc extraction.
