<!-- Typed out by doc/datasheet.tcl from a whole signoff run's values; do not edit by hand. -->

# suture-lna

suture-lna is a 2.4 GHz low-noise amplifier for the duty-cycled radio of a wearable monitor, on IHP
SG13G2 with the npn13G2 HBT. It is a common-base stage whose third-order intermodulation cancels by
construction (Klimovitch, "On Robust Suppression of Third-Order Intermodulation Terms in Small-Signal
Bipolar Amplifiers"). The emitter of the input device sees the 50 ohm source at the carrier and its
second harmonic, and a small resistor R_E at baseband. The IM3 terms then cancel when gm R_E is near
1/3. A PTAT core sets gm = ln N / R_PTAT, and a slow loop holds the emitter's DC voltage at a copy of
the PTAT current in R_REF, so gm R_E is a ratio of rsil unit counts and holds over process and
temperature. The input device is biased for about 0.5 mA.

```
                   vdd                                        vdd
                    |                                          |
                  L_T (off-core, Q 10)                   ptat_core: Qa 12 x Nx 1, Qb 24 x Nx 10,
                    |    tank cap + 1.2 ohm              R_PTAT 57 rsil units, R_REF 6 units,
  rfout <-----------+----||--/\/\-- vss                  PMOS mirrors, error amplifier
  (mixer_load)      |                                          | vref
                  Q_in, 6 x npn13G2 Nx 10                      v
                    |   base <------------------------ base_buffer: sense low-pass, OTA with a
  rfin --| C_C |----+ emitter ---- sense ------------>  replica-biased output, C_B 42 pF, replica
                    |                                  precharge, slow and fast modes
                  L_CH (off-core, 13 nH, Q 10)                 ^ pre, fast, pd
                    |                                          |
                  R_E (2 rsil units) || C_E 35 pF        startup: enable inverters, PTAT kick,
                    |                                    supply-good, wake timer  <---- en
                   vss                                                              ^
                                                        lna_wake (32 MHz) ----------+--> ready
```

A replica-biased buffer holds the base quiet at baseband. From power-down, the startup block kicks the
PTAT core, precharges the buffer's capacitor and runs the buffer in its fast mode until a timer ends,
so the core current settles within 1 us of en. The wake sequencer lna_wake raises en on a synchronised
wake and raises ready once the LNA has settled at its slowest corner.

The drawn core (lna_core) holds the input devices, C_C, R_E, C_E and the PTAT core with its error
amplifier.

![layout of the core](lna_core_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC blocked inside |
| rfout | output | tank node, to the mixer input through the mixer's own coupling |
| en | input | enable, CMOS level, high is on |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

lna_wake is clocked at 32 MHz.

| port | direction | description |
|---|---|---|
| clk | input | 32 MHz clock |
| rst_n | input | reset, asserted low asynchronously, released through a synchroniser |
| wake | input | asynchronous request, synchronised inside |
| en | output | to the LNA's en, follows wake, held low for at least four clocks after wake drops |
| ready | output | rises 40 clocks (1.25 us) after en, falls with en |

## Operating conditions

The LNA runs from 1.08 to 1.32 V over -20 to 85 C. The rows below are run at these corners, except where a row gives one value:

| corner | process | supply | temperature | rsil | MIM cap | HBT |
|---|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical | typical | typical |
| slow | ss | 1.08 V | -20 C | bcs | wcs | wcs |
| fast | ff | 1.32 V | 85 C | wcs | bcs | bcs |

bcs and wcs are the kit's best- and worst-case model sections. The tank and choke coils are off-core parts, modelled as lumped coils with a Q of 10, and the mixer
input as its load. Emitter inductance is omitted: no bond wire or package inductance is modelled at
rfin or at the input device's emitter. NF comes from .noise at 2.44 GHz, because ngspice has no
periodic noise analysis.

## Results

Every figure below is from the signoff run on commit ff16e50, finished 2026-12-24 19:58 UTC, which ended SIGNOFF PASS on signoff/lna.toml and SIGNOFF PASS on signoff/lna_core.toml. 'Extracted core' means that lna_core was simulated from its
layout's extraction (Magic, capacitance only) with the base buffer, startup block and tank capacitor
from their schematics. 'Model' is the Verilog-A model (model/lna.va) fitted at that corner from the
same extracted core. Where a row ran on mismatch samples, the range over all samples is given. A row with
one value ran at one corner only, as its limits give.

### the whole LNA (`signoff/lna.toml`)

| row | what | limit | tt | slow | fast | status | source |
|---|---|---|---|---|---|---|---|
| s11 | S11, worst from 2.35 to 2.50 GHz | at most -10 dB | -24.62 | -16.66 | -22.74 | met | extracted core, other blocks schematic |
| gain | voltage gain from the input pin into the mixer load, least from 2.40 to 2.48 GHz | at least 10 dB | 19.47 | 18.3 | 15.88 | met | extracted core, other blocks schematic |
| nf | noise figure at 2.44 GHz, from .noise | at most 5 dB | 3.068 | 2.324 | 4.051 | met | extracted core, other blocks schematic |
| iip3 | IIP3 from 2.40 and 2.44 GHz, worse IM3 product, each referred through the gain at its own frequency | at least -3 dBm | 0.195 | -1.295 | 0.694 | met | extracted core, other blocks schematic |
| gm_re | gm R_E of the input device from transistors at DC, every mismatch sample (30 mismatch samples) | 0.30 to 0.37 | 0.3124 to 0.3491 | 0.3183 to 0.362 | 0.3093 to 0.3405 | met | extracted core, other blocks schematic |
| wake | core current within 5% of final after a real-edged enable | 0 to 1.0 us | 0.1977 | 0.5487 | 0.1756 | met | extracted core, other blocks schematic |
| power | supply power, enabled, from a transient | 0 to 1.6 mW | 1.287 |  |  | met | extracted core, other blocks schematic |
| function_tt | whole circuit from power-down, large-signal gain of a 2.44 GHz tone into the mixer load | at least 10 dB | 19.81 |  |  | met | extracted core, other blocks schematic |
| function | whole circuit from power-down, large-signal gain of a 2.44 GHz tone into the mixer load | at least 10 dB | 19.81 | 18.92 | 17.19 | met | extracted core, other blocks schematic |
| re_sweep_peak | gm R_E at the IIP3 peak of a schematic sweep of R_E | 0.27 to 0.40 | 0.3644 |  |  | met | core schematic (the sweep alters R_E unit by unit), other blocks schematic |
| exponential_law | IIP3 with gm R_E raised to 1, within 2 dB of -6.7 dBm | -8.7 to -4.7 dBm | -5.544 |  |  | met | core schematic (the sweep alters R_E unit by unit), other blocks schematic |
| ptat_loop | phase margin of the PTAT core's error-amplifier loop | at least 45 deg | 63.97 | 69.47 | 61.91 | met | extracted core, other blocks schematic |
| buffer_loop | phase margin of the base-buffer loop | at least 45 deg | 77.89 | 78.36 | 77.02 | met | extracted core, other blocks schematic |
| rf_stability | Edwards-Sinsky mu of the amplifier, least from 0.1 to 20 GHz | at least 1 | 1.012 | 1.012 | 1.012 | met | extracted core, other blocks schematic |
| startup | PTAT start-up: core current within 5% of final after a 10 us supply ramp ends, every mismatch sample (10 mismatch samples) | 0 to 1.0 us | 0 to 0 | 0 to 0 | 0 to 0 | met | extracted core, other blocks schematic |
| model | IIP3 of the Verilog-A model against the transistors, same corner, magnitude of the difference | 0 to 3 dB | 1.764 | 0.73 | 1.546 | met | model against transistors (extracted core) |
| logic_bench | failed checks of the wake sequencer's self-checking bench | 0 to 0 | 0 |  |  | met | RTL in Icarus |
| logic_reset | outputs unknown after reset in Icarus | 0 to 0 | 0 |  |  | met | RTL in Icarus |
| setup_slow | worst setup slack, slow corner | at least 0 ns | 22.4 |  |  | met | gate level, OpenROAD flow timed at its own slow and fast corners |
| hold_slow | worst hold slack, slow corner | at least 0 ns | 0.4185 |  |  | met | gate level, OpenROAD flow timed at its own slow and fast corners |
| setup_fast | worst setup slack, fast corner | at least 0 ns | 22.88 |  |  | met | gate level, OpenROAD flow timed at its own slow and fast corners |
| hold_fast | worst hold slack, fast corner | at least 0 ns | 0.1459 |  |  | met | gate level, OpenROAD flow timed at its own slow and fast corners |
| routing | detailed-route violations | 0 to 0 | 0 |  |  | met | gate level, OpenROAD flow timed at its own slow and fast corners |
| iip3_stretch | IIP3, stretch | at least 1 dBm | 0.195 | -1.295 | 0.694 | missed (stretch) | extracted core, other blocks schematic |
| pd_current | supply current in power-down, from a transient, stretch | 0 to 100 nA |  |  | 553.7 | missed (stretch) | extracted core, other blocks schematic |
| wake_mismatch | core current within 5% of final after a real-edged enable, every mismatch sample, so the fast-mode trim is seen (10 mismatch samples) | 0 to 1.0 us | 0.1972 to 0.5048 | 0.5431 to 0.5639 | 0.1754 to 0.5204 | met | extracted core, other blocks schematic |
| wake_gap | core current within 5% of final after en returns from a 125 ns low, the shortest that lna_wake gives | 0 to 1.0 us | 0.2564 | 0.5474 | 0.2226 | met | extracted core, other blocks schematic |
| function_ready | wake to ready in the function bench, lna_wake in d_cosim: 40 clocks at 32 MHz after en, and en within five clocks of wake | 1.25 to 1.41 us | 1.392 | 1.392 | 1.392 | met | extracted core, other blocks schematic |

### the drawn core alone (`signoff/lna_core.toml`)

| row | what | limit | tt | slow | fast | status | source |
|---|---|---|---|---|---|---|---|
| core_ptat_loop | phase margin of the PTAT core's loop, measured on the extracted core with the mirror gates of the base buffer and startup block as its load | at least 45 deg | 63.97 | 69.47 | 61.91 | met | extracted core alone |

## Curves

The tables and curves below come from `make sweeps` and `make plots`. The model was fitted by its
testbench at each corner and driven with the same tones, levels and window as the transistors. The sweeps
of input power and gm R_E are at tt. Drawn by doc/plots.tcl from the tables of: make sweeps on commit 1ea275e, started 2026-12-24 17:25 UTC.

![S11 and gain against frequency](plots/ac.png)

IM3 grows at 3 dB/dB at the levels of the iip3 row and departs from that slope at the loudest levels.
From -40 to -25 dBm per tone at tt, the transistors' IIP3 runs from 0.18 to 2.02 dBm.

![IM3 and IIP3 against input power](plots/iip3_power.png)

IIP3 falls as the tones move apart beyond 20 MHz. The band is 2.40 to 2.48 GHz, so 80 MHz is the widest pair in band,
and at 160 MHz the lower tone is out of band at 2.28 GHz. The figure is the worse of -40 and -30 dBm per
tone, as in the iip3 row, over 13.3, 20, 40 and 80 MHz in band. The model runs only at or above its
fit's lowest valid spacing at that corner.

| corner | transistors, worst in band | transistors, 160 MHz | model, worst in band | model, 160 MHz |
|---|---|---|---|---|
| tt | -0.33 dBm | -2.17 dBm | -1.67 dBm | -3.02 dBm |
| slow | -2.58 dBm | -4.04 dBm | -3.06 dBm | -4.41 dBm |
| fast | 0.24 dBm | -1.83 dBm | -1.16 dBm | -2.73 dBm |

The transistors' IIP3 in band holds -3 dBm or more at every corner. The transistors' IIP3 at 160 MHz falls below the iip3 row's -3 dBm at slow. 

![IIP3 against tone spacing](plots/iip3_spacing.png)

IIP3 against gm R_E at -30 dBm per tone, with the transistors' points from the schematic R_E sweep:

![IIP3 against gm R_E](plots/iip3_re.png)

![wake current against time](plots/wake.png)

