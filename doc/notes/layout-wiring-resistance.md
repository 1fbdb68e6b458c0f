# Resistor arrays that carried their via counts

With `parasitics = "rc"` on lna_core the drawn core read R_E 51.2 ohm against 14.4, R_REF 544 ohm against
173 and R_PTAT 2878 ohm against 1639 (review of the drawn core, commit 6577364). gm R_E went to 0.568 to
0.619 and IIP3 to -6.29 dBm at tt. The capacitance-only extraction that CI ran had hidden all of it.

## Cause

Each R_PTAT junction went up to Metal2 through one Via1 at each pad, about 24 ohm, as much as a unit's
body. R_REF's joins had four to six single cuts, and R_E's current left through one Via3 at each end. The
vref, ch and vss labels sat far from the resistors, at the amplifier and on the routing channel, so the
tracks to them were in series with R_REF and R_E. The amplifier also read na and nb on the same wires that
carried the branch currents, about 60 to 100 ohm of them.

## Fix

The array was redrawn as columns of rsil units joined pad to pad on Metal1:

- R_REF is one column in the middle, its six units joined by one Metal1 bar each.
- R_PTAT snakes up and down the columns on both sides, with one Metal2 bridge over R_REF's top on
  via arrays.
- R_E lies under R_REF's foot. R_REF's foot and R_E's vss ends share one Metal1 plate, the star where
  vss is labelled, and ch is labelled on R_E's own bar, so R_E's current never leaves Metal1.
- vref is labelled on R_REF's top pad, and the amplifier reads nb on a line of its own from R_PTAT's top
  pad and na on a line of its own from the first Qa column.
- nq, whose wire adds straight to R_PTAT, rises on a 3 um riser with via arrays to a 4 um track.

Magic ties an npn13G2's terminals to one point of the net, without the wire between. Without a label that
point was the drain of the na clamp, 47 ohm down its single contact, and R_PTAT as the loop saw it read
1620 ohm where the chain was 1675. The nets na and nq are now labelled where Qa and Qb take their current,
so the extraction places them there.

## Figures

The CI run named in the README runs `resistors` on signoff/lna_core.toml at tt. It forces a current where the circuit forces it and
reads the voltage where the circuit reads it (benches/resistors.tcl):

| | extracted | schematic | difference |
|---|---|---|---|
| R_E | 14.85 ohm | 14.38 ohm | +3.24% |
| R_REF | 176.3 ohm | 172.5 ohm | +2.18% |
| R_PTAT, between the amplifier's gates | 1682.7 ohm | 1639.2 ohm | +2.65% |
| R_REF / R_PTAT | | | -0.47% |

Magic counts the rsil contacts itself (the units are written with postsim=1), and its 15 ohm a cut gives
every unit about 0.6 ohm more than the model's own contact term. That offset is common to all three, so
R_E's wiring is taken against R_REF's mean unit on the same extraction: 1.04%.

The whole LNA's rows run on the capacitance-only extraction, because the rc netlist's rsil units stop the
operating point in some mismatch samples (the note on the rc extraction). The resistors testbench above
runs on the rc extraction in signoff/lna_core.toml.
