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
