# suture-lna

suture-lna is a 2.4 GHz common-base low-noise amplifier for the duty-cycled radio of a wearable patient
monitor, built as IP on IHP SG13G2 with the npn13G2 HBT. It runs from 1.08 to 1.32 V over -20 to 85 C and
wakes from power-down within 1 us of its enable.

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
                  L_T (off-core, Q 10)                   ptat_core: Qa 24 x Nx 1, Qb 48 x Nx 10,
                    |    tank cap + 1.2 ohm              R_PTAT 55 rsil units, R_REF 6 units,
  rfout <-----------+----||--/\/\-- vss                  PMOS mirrors, error amplifier
  (mixer_load)      |                                          | vref
                  Q_in, 6 x Nx 10, base bypass 20 pF           v
                    |   base <------------------------ base_buffer: sense low-pass, OTA with a
  rfin --| C_C |----+ emitter ---- sense ------------>  follower-shifted inputs, replica-biased
                    |                                  output, C_B 42 pF, replica
                    |                                  precharge, slow and fast modes
                  L_CH (off-core, 13 nH, Q 10)                 ^ pre, fast, pd
                    |                                          |
                  R_E (2 rsil units) || C_E 35 pF        startup: enable inverters, PTAT kick,
                    |                                    supply-good, wake timer  <---- en
                   vss                                                              ^
                                                        lna_wake (32 MHz) ----------+--> ready
```

The base buffer's loop is slow on purpose. The junction sees the loop's response divided by the emitter
follower's gain, so a fast loop would reshape R_E at the 40 MHz tone spacing and let the bias drift inside
the two-tone window. On wake the startup block kicks the PTAT core, precharges the base from a replica npn
and runs the loop in a fast mode until its timer ends, then hands over to the slow mode. The timer waits
until vdd exceeds 1.3 VBE, so on a slow supply ramp the sequence runs only once the buffer can hold the
base. The wake sequencer lna_wake raises en on a synchronised wake and raises ready once the LNA has
settled at its slowest corner.

The drawn core, lna_core, holds the input devices with their 20 pF base bypass, C_C, R_E, C_E and the
PTAT core with its error amplifier (picture in `doc/lna_core_layout.png`). Its resistor arrays are drawn
so that R_REF over R_PTAT holds within 0.5% on the extraction with wiring resistance. The base buffer, the startup block and the tank
capacitor are not drawn yet, and a later change draws them. Until then they are simulated from their
schematics with estimated wire loads, and the wires that join them to the core are lumped at 1 nH/mm in
`circuits/lna.spice`.

## Running it

The project needs these tools, all on the project's machine image: GNU make, tclsh (with tcllib for
`make datasheet`), ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), a Python with KLayout's `klayout` module named by `$PYTHON_EXE` (default `python3`), Magic
and Netgen, OpenVAF, Verilator and g++, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`), and `signoff`, the sign-off command. `.ci/run` installs Debian's
tcl, make, rsync, Verilator and g++ where they are missing, makes a venv with `klayout` from PyPI when
`$PYTHON_EXE` has no such module, and stops if any of the others or the kit is missing. On a fresh clone,
for example:

    export PDK_ROOT=/opt/pdk PYTHON_EXE=python3
    make            # S11, gain, NF and IIP3 at tt
    make check      # every test and every configuration, as CI runs it

Every target that simulates or checks the core builds its layout first (half a second), so no step has
to be run by hand beforehand.

| Command | What it runs | Needs, beyond make and tclsh |
|---|---|---|
| `make` | the layout, then the ac, noise and two-tone testbenches at tt on the whole LNA | ngspice, Magic, kit, `$PYTHON_EXE`, signoff |
| `make check` | the measurement and rule-check tests, the layout and its rule check, lna_wake for d_cosim, `signoff run` on every configuration, then `signoff/pending` | all of the tools above |
| `make layout` | `build/layout/lna_core.gds` from the kit's PCells | kit, `$PYTHON_EXE` |
| `make layout-png` | the picture of the drawn core | kit, `$PYTHON_EXE` |
| `make cosim` | lna_wake built by Verilator for ngspice's d_cosim | ngspice, Verilator, g++ |
| `make logic` | lna_wake's self-checking testbench and reset test in Icarus | Icarus Verilog |
| `make flow` | lna_wake through OpenROAD-flow-scripts into `build/flow`, with its slack | OpenROAD, Yosys, `$FLOW_HOME` |
| `make crossings` | each block's shortest testbench at the crossing corners (outside CI) | as `make` |
| `make sweeps` | IIP3 of the model and the transistors against tone spacing, input power and gm R_E (outside CI) | as `make` |
| `make plots` | the datasheet's curves from `build/sweeps` | gnuplot (installed if missing) |
| `make datasheet` | the datasheet and the headline table below, from a whole run (`FROM=` a clone that `.ci/run` ran in) | tcllib (installed if missing) |

`make check` is the test command, and `.ci/run` calls it on a clean clone. The project's CI stopped
commit bca7a99 at its limit of two hours, in the planted faults of signoff/lna.toml, after 3282 s on
that configuration's rows. On 8 cores here, with nothing beside it, `.ci/run` took 76 minutes for
commit 7615a82: 39 for signoff/lna.toml's rows, 35 for its planted faults and 2 for the rest.
That is far over the 30 minutes that CI should take, and it is not met. Most of the faults' time is
ref_unit_short, which runs the gm_re row's 90 samples again one at a time, about 23 s each, and
signoff/lna.toml doubles signoff's time-outs (`patience = 2`) for it. gm_re seeds ngspice's search
from the circuit's wake out of power-down, and in 5 of its 90 runs, where that seed failed, fell back
on a 20 us transient from the supplies on. wake, ramp and saturation find their operating point by
that transient in every run, because ngspice's search fails in some samples of the extraction with
wiring resistance (the note on the enabled operating point). `make` took 7.6 minutes on a fresh clone
of 4c85f88, and one testbench at one corner, such as `signoff sim signoff/lna.toml ac --corner tt`,
from seconds to a few minutes. `make sweeps` took 41 minutes at commit 1ea275e. The testbenches of
signoff/lna.toml's rows in that run of 7615a82, every corner and sample added up from the run folders'
file times, with signoff running eight at once:

| Testbench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| wake | 33 | 74 | 3.6 |
| function | 3 | 56 | 22.8 |
| ramp | 30 | 44 | 2.2 |
| two_tone | 3 | 38 | 13.4 |
| model | 3 | 38 | 12.8 |
| gm_re | 90 | 37 | 1.4 |
| loops | 3 | 7.3 | 2.8 |
| re_sweep (eight points at once) | 1 | 4.3 | 4.3 |
| ac, noise, saturation | 9 | 9.3 | 1.3 |
| flow | 1 | 1.2 | 1.2 |
| logic, reset | 2 | under 0.1 | under 0.1 |

The figures come from these netlists:

| Part | Netlist |
|---|---|
| lna_core | extracted from its layout by Magic with its wiring resistance, in `signoff/lna.toml` and `signoff/lna_core.toml` |
| base buffer, startup block, tank capacitor | their schematics in `circuits/`, with estimated wire loads and the wire inductances of `circuits/lna.spice` |
| tank and choke coils, mixer load | models of parts outside the IP (lumped coils with a Q of 10, the mixer input as a load) |
| R_E sweep | the core's schematic, because the sweep alters R_E and R_REF unit by unit |
| model rows | the Verilog-A model, fitted at each corner to the extracted core |

Results land in these places:

| Where | What |
|---|---|
| `build/signoff/NAME/report.json` | the verdict and every item of `signoff run signoff/NAME.toml` |
| `build/signoff/NAME/spec/values.csv` | each row's value at each corner and sample |
| `build/sweeps` | the tables of `make sweeps` |
| `build/crossings` | the figures of `make crossings`, in `spec/values.csv` |

The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in `signoff/pending`.

## Results

The specification's gain and function rows, and every figure below, are for the design as built: lna_core
extracted from its layout, and the other three blocks from their schematics. Each of those three has a
configuration of its own whose row stays open in `signoff/pending` until the block is drawn. The corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), each with its passives and
HBT section as the datasheet lists them.

<!-- headline table: typed out by make datasheet -->

From the CI run of 7615a82 on a clean clone (finished 2026-12-26 22:44 UTC), which ended SIGNOFF PASS on signoff/lna.toml and SIGNOFF PASS on signoff/lna_core.toml.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| S11, worst 2.35 to 2.50 GHz | at most -10 dB | -24.98 | -19.52 | -22.79 | met |
| gain into the mixer load, least 2.40 to 2.48 GHz | at least 10 dB | 18.94 | 17.4 | 16.03 | met |
| NF at 2.44 GHz | at most 5 dB | 3.321 | 2.609 | 4.255 | met |
| IIP3, worse of -40 and -30 dBm per tone | at least -3 dBm | 0.188 | -1.179 | 0.677 | met |
| gm R_E, every mismatch sample | 0.30 to 0.37 | 0.3157 to 0.3451 | 0.3218 to 0.355 | 0.3123 to 0.3386 | met |
| gm R_E, mean less and plus 3 sigma over the samples | 0.30 to 0.37 | 0.3139 to 0.3539 | 0.32 to 0.365 | 0.3103 to 0.3468 | met |
| wake, en to core current within 5% | at most 1.0 us | 0.5212 | 0.7089 | 0.5382 | met |
| supply power, enabled | at most 1.6 mW | 1.391 |  |  | met |
| power-down current, stretch | at most 100 nA |  |  | 511.7 | missed (stretch) |

<!-- end of headline table -->

## Further reading

- [The datasheet](doc/datasheet.md) has every row at every corner with its source, the ports, the corners
  and the curves of IIP3 against input power, tone spacing and gm R_E. It names the same run as the table
  above.
- [Design review](doc/design_review.rst) lists the review's findings, their fixes and the runs that cover
  them.
- The notes in `doc/notes/` describe each design failure met, with its cause and fix.
- [Crossings](doc/crossings.md) gives the corners run outside CI and their figures.
- `signoff/pending` lists every row, cell and case that is still open, with its figures and run.
