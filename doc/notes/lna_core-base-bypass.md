# The input devices' base grounded inside the core

The input devices' base reached RF ground only through C_B in the base buffer, over a 0.24 um Metal1 bus.
The mu row could not fail, because its minimum, 1.0125 at every corner, sat at 0.1 GHz, the passive limit of
C_C and the coils. With 0.3 nH between the core's base pin and C_B, mu fell to -0.91 near 21 GHz, and with
1 nH to -0.94 near 11.2 GHz (review of the drawn core, commit 6577364).

## Fix

The base is now grounded beside the input devices: four 58 um MIM units, 20 pF, on a 2 um base bus
stacked to Metal5, their top plates joined on TopMetal1 and their bottom plates on the vss track that also
takes C_E. One rsil unit (w = 2 um, l = 5 um, about 20 ohm) feeds the bus from the b pin. A small bypass
joined to C_B by an undamped wire would resonate with it near the band, so the resistor is there to damp
the pair, and the local capacitor is large enough to be the RF ground on its own.

Magic extracts no inductance, so circuits/lna.spice lumps the wires between the core and the other blocks
at 1 nH/mm: 200 um from the base pin to C_B, and 300 um of ground and of supply to the buffer and the startup
block. Every testbench that includes lna.spice carries them. The ac testbench sweeps mu from 10 MHz to
100 GHz, and the project's row rf_stability_wide holds its minimum to 1 or more.

## Figures

From the CI run of commit 643cf29 (ac testbench, capacitance-only core):

| | tt | slow | fast |
|---|---|---|---|
| mu, least from 10 MHz to 100 GHz | 1.012 at 10 MHz | 1.012 at 10 MHz | 1.012 at 10 MHz |
| S11, worst 2.35 to 2.50 GHz | -26.45 dB | -17.10 dB | -21.24 dB |

`signoff sim signoff/lna.toml base_z --corner tt,slow,fast` on the same commit drives the core's base
pin with the wires at half and twice the estimate. abs(Z) into the pin, tt / slow / fast:

| wires | largest from 0.1 to 20 GHz | at 2.44 GHz | at 4.88 GHz |
|---|---|---|---|
| half | 25.4 / 23.0 / 28.4 ohm | 2.4 / 2.5 / 2.2 ohm | 7.0 / 6.9 / 7.0 ohm |
| twice | 25.2 / 22.8 / 28.2 ohm | 12.8 / 11.9 / 13.3 ohm | 21.3 / 16.8 / 25.9 ohm |

The largest values sit at the sweep's low end, where the buffer's output and C_B set the pin; nothing
peaks near the band at either inductance.

## A ground wire in the input loop

The first placement put the ground wire between the core and the bench's ground, where the RF source
returns. With the core's schematic, which has none of the extraction's wiring resistance, the re_sweep
testbench then saw its base move 71 to 83 mV across its window, a loop oscillating through the ground and
supply wires. Removing either wire stopped it. The core holds the input, and so the LNA's ground pin; the
ground and supply wires now run from there to the buffer and the startup block, and the base moved
0.006 mV in the same run.

## Its return, as the extraction with wiring resistance found it

The bottom plates returned on the vss track, a 3 um Metal4 line some 300 um long, and reached the star at
R_E's foot through the 0.7 um Metal3 riser up the resistor array. Capacitance alone makes all of vss one
node, so it hid this. On the rc extraction the plates sat 31.7 ohm from the vss label at the star, and
the top plates 1.35 ohm from the input devices' base. That resistance sits in the base at RF, and the
whole LNA with the core extracted with "rc" had a noise figure of 3.80, 3.01 and 4.80 dB at tt, slow and
fast (a signoff run of a copy of a0eaddd with "rc" on lna_core in signoff/lna.toml). The capacitance-only extraction gave 3.10, 2.36 and 4.10 dB (CI run of a0eaddd).

### Fix

The bypass now has a return of its own. The bottom plates' Metal5 strip is widened to 7.8 um, and its
outer 5 um rise to TopMetal2 through TopMetal1, with full TopVia1 and TopVia2 arrays. A 20 um TopMetal2
strap runs over the caps, C_C and the input stage to the resistor array, and 12 um of it drops over the
star. There Metal3 to TopMetal2 plates with full via arrays join the star's plate and the first 14 um of
its vss riser. No other wire of the core uses TopMetal2.

The resistance from the bottom plates to the star is now 1.98 to 2.07 ohm. It was computed from Magic's
rc netlist in signoff/lna_core.toml's extraction, with the vss pieces' resistors alone, by driving 1 A into
each plate's node with the star at 0 V. The top plates' 1.35 ohm is unchanged. The resistors testbench
of signoff/lna_core.toml now prints it as bypass_return_ohm: 1 mA shared among the four bottom plates and
returned from the star, read as the plates' mean voltage.

## C_E's wiring, found the same way

C_E, the five 68 um units on ch that set the emitter network's baseband impedance, had the same flaw. On
the rc extraction their bottom plates sat 8.4 to 17.0 ohm from the star and their top plates 16.7 to 33.9
ohm from the ch label on R_E's bar. Via1 to Via4 are 9 ohm a cut in Magic's rules, and the ch tap at the
bar had three cuts at each level. The model testbench's baseband fit, which takes C_E as a capacitor,
then missed by 3.3% at 100 MHz and up (tt, copy of a0eaddd extracted with "rc"), against its 1% limit.

The feet of the bottom plates now rise to a TopMetal2 bar along the row, joined to the bypass's strap
over the star. The ch track is 5 um wide instead of 1.5 um, and the vss track now runs above it, next to
the caps, so that the input stage's base stack stays clear of it. R_E's ch bar is 2 um deep, with a
9 by 3 array at Via1 and at Via2 under the whole bar. On the rc extraction the bottom plates now sit 2.45
to 3.04 ohm from the star, and the top plates 7.7 to 12.9 ohm from ch; the rest of the latter is the ch
track's length and the Metal3 riser at R_E. The resistors testbench prints both as ce_return_ohm and
ce_feed_ohm, with 1 mA shared among the five units (`signoff sim signoff/lna_core.toml resistors
--corner tt` on the change: 2.10 and 7.64 ohm, with bypass_return_ohm 1.96 ohm).

The noise figure with the rc extraction, once the bypass's return was redrawn and before C_E's was, came
to 3.40, 2.67 and 4.36 dB at tt, slow and fast (a signoff run of signoff/lna.toml with "rc" on a copy of
a0eaddd). signoff/lna.toml itself still runs the capacitance-only extraction (the note on the rc
extraction's operating point), so CI does not measure this.
