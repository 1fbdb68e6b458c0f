# suture-lna

suture-lna is a 2.4 GHz common-base low-noise amplifier for the duty-cycled radio of a wearable patient
monitor, built as IP on IHP SG13G2 with the npn13G2 HBT. It runs from 1.08 to 1.32 V over -20 to 85 C on
about 0.56 mA of core current at typical, and wakes from power-down within 1 us of its enable.

Its third-order intermodulation cancels by construction, following Klimovitch ("On Robust Suppression of
Third-Order Intermodulation Terms in Small-Signal Bipolar Amplifiers", the common-base case). The emitter of
the input device sees the 50 ohm source at the carrier and its second harmonic, and a small resistor R_E at
baseband. With L = gm R the IM3 terms cancel when 2 L_LF (1 + L_HF) / (1 + L_LF) = 1, which at gm R_S = 1 asks
for gm R_E = 1/3. A PTAT core sets gm = ln N / R_PTAT, and a slow loop holds the emitter's DC voltage at a
copy of the PTAT current in R_REF, so gm R_E is a ratio of rsil unit counts and holds over process and
temperature.

```
                   vdd                                        vdd
                    |                                          |
                  L_T (off-core, Q 10)                   ptat_core: Qa 10 x Nx 1, Qb 20 x Nx 10,
                    |    tank cap                        R_PTAT 57 rsil units, R_REF 6 units,
  rfout <-----------+----||---- vss                      PMOS mirrors, error amplifier
  (mixer_load)      |                                          | vref (about 8.5 mV)
                  Q_in, 3 x npn13G2 Nx 10                      v
                    |   base <------------------------ base_buffer: sense low-pass, OTA,
  rfin --| C_C |----+ emitter ---- sense ------------>  C_B 42 pF, replica precharge,
                    |                                  slow (77 kHz) and fast (2.3 MHz) modes
                  L_CH (off-core, 13 nH, Q 10)                 ^ pre, fast, pd
                    |                                          |
                  R_E (2 rsil units) || C_E 35 pF        startup: enable inverters, PTAT kick,
                    |                                    supply-good, wake timer  <---- en
                   vss
```

## Results

Every figure below comes from `signoff run signoff/lna.toml` on the sources of the commit that wrote this
table, simulated from the schematics with estimated wire loads (no block is drawn yet, so nothing is
extracted). Per-corner values are in `build/signoff/lna/spec/values.csv` after a run. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -20 C, rsil and cap_cmim at their low and high ends, HBT slow) and fast
(ff, 1.32 V, 85 C, the opposite passives, HBT fast).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| S11, worst 2.35 to 2.50 GHz | -10 dB or less | -27.1 dB | -14.9 dB | -18.0 dB | met |
| gain into the mixer load, least 2.40 to 2.48 GHz | 10 dB or more | 21.2 dB | 20.1 dB | 14.9 dB | met |
| NF at 2.44 GHz (.noise) | 5 dB or less | 3.09 dB | 2.33 dB | 4.23 dB | met |
| IIP3, worse IM3 product | -3 dBm or more | +4.82 dBm | +1.35 dBm | -0.07 dBm | met |
| gm R_E, 30 mismatch samples | 0.30 to 0.37 | 0.319 to 0.355 | 0.345 to 0.389 | 0.289 to 0.319 | met at tt, open at slow and fast |
| wake, en to I_in within 5% | 1 us or less | 0.81 us | 0.78 us | 0.90 us | met |
| supply power at tt | 1.6 mW or less | 1.17 mW | | | met |
| whole circuit from power-down, gain of a 2.44 GHz tone | 10 dB or more | 21.4 dB | 20.8 dB | 16.8 dB | met |
| IIP3 peak of an R_E sweep, gm R_E | 0.27 to 0.40 | 0.376 | | | met |
| IIP3 at gm R_E = 1 | -8.7 to -4.7 dBm | -4.79 dBm | | | met, 0.09 dB inside |
| PTAT loop phase margin | 45 deg or more | 82.9 deg | 86.5 deg | 81.9 deg | met |
| base-buffer loop phase margin, worse mode | 45 deg or more | 55.9 deg | 57.8 deg | 55.8 deg | met |
| Edwards-Sinsky mu, 0.1 to 20 GHz | 1 or more | 1.008 | 1.007 | 1.009 | met |
| start-up after a 10 us supply ramp, 10 samples | 1 us or less | 0 us | 0 to 0.05 us | 0 us | met |
| wake with 10 mismatch samples (own row) | 1 us or less | 0.80 to 0.83 us | 0.77 to 0.81 us | 0.90 to 0.92 us | met |
| wake after en low for 125 ns (own row) | 1 us or less | 0.82 us | 0.80 us | 0.91 us | met |
| model against transistors | 3 dB or less | | | | open, no model yet |
| wake sequencer bench, reset, slack, routing | | | | | open, no logic yet |
| IIP3, stretch | +1 dBm or more | +4.82 dBm | +1.35 dBm | -0.07 dBm | missed at fast |
| power-down current at fast, stretch | 100 nA or less | | | 157 nA | missed |

Other figures of the same run at tt: I_in is 0.562 mA; gm R_E over the 30 samples has a mean of 0.337 and a
standard deviation of 0.0093; the base moves by -0.026 mV across the 25 ns two-tone window (the measurement
fails a run over 0.05 mV); the base buffer's loop crosses over at 77 kHz in slow mode and 2.30 MHz in fast mode;
the PTAT loop crosses over at 1.13 MHz.

A ramp or mismatch row that is not met, and every part not yet built, is listed in `signoff/pending`, which CI
prints. The drawn core, the Verilog-A model, the wake sequencer and the planted faults are among them.

## Use

    make          # the ac, noise and two-tone testbenches at tt, printing S11, gain, NF and IIP3
    make check    # the measurement tests, then signoff run on every configuration, then signoff/pending

`make check` is the test command, and `.ci/run` calls it on a clean clone after installing what it needs.

The project needs these tools, found on the machine image: ngspice 45 with the kit's OSDI models, the IHP
SG13G2 kit under `$PDK_ROOT`, tclsh, and `signoff`, the project's sign-off command. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed
stands in `signoff/pending`. In the run that made the table, the spec check took 253 s on 8 cores.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: cb_input, ptat_core (typed out by `ptat_core.tcl`), lna_core, base_buffer, startup, tank, coils, mixer_load, and the top level lna |
| `benches/` | plain ngspice testbenches, one a figure group; `two_tone.tcl` is the IIP3 and base-drift measurement, `iip3.tcl` and `re_sweep.tcl` its front ends |
| `signoff/` | `lna.limits.toml` (the locked rows and corners), `lna.toml` (cells, benches and the project's own rows), `pending` |
| `tests/` | tests of the measurement; `tests/cases/` holds the synthetic two-tone cases they write |
| `doc/design_review.rst` | the design review's findings, their fixes and the runs that cover them |
| `doc/notes/` | one short note for each design failure met, with its cause and fix |

## Design notes

The emitter network splits carrier from baseband. C_C (8 pF) passes the carrier from the pin, the 13 nH choke
isolates R_E at 2.44 and 4.88 GHz, and C_E (35 pF) across R_E trims the choke's reactance at the 40 MHz tone
spacing. A block testbench of the input stage with its base held by an ideal source (run at tt while
the block was designed, and not kept in the project) read 15.0 + j1.0 ohm there against 15.2 ohm at DC.

The base buffer's loop is slow on purpose. The junction sees the loop's response divided by the emitter
follower's gain, so a loop of a few MHz would reshape R_E at 40 MHz and let the bias drift inside the two-tone
window. In the run of the table above it crosses over at 77 kHz in steady state (loops testbench, tt). On wake the startup block first precharges the base from
a diode-connected replica npn fed by seven PTAT units, then runs the loop in a fast mode that trims the
replica's mismatch, then hands over to the slow mode. The timer waits until vdd exceeds 1.3 VBE, so on a slow
supply ramp the sequence runs once the buffer can hold the base.

The two coils are lumped models of off-core parts, L in series with its DC resistance and shunted for Q = 10
at 2.44 GHz; the kit has no inductor model for ngspice. Every simulation runs with rshunt=1e12 and trtol=1,
because the kit's self-heating HBT model otherwise stalls the time step when the input devices start from zero
current at 85 C.
