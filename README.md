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
                  L_T (off-core, Q 10)                   ptat_core: Qa 12 x Nx 1, Qb 24 x Nx 10,
                    |    tank cap + 1.2 ohm              R_PTAT 57 rsil units, R_REF 6 units,
  rfout <-----------+----||--/\/\-- vss                  PMOS mirrors, error amplifier
  (mixer_load)      |                                          | vref (about 8.5 mV)
                  Q_in, 6 x npn13G2 Nx 10                      v
                    |   base <------------------------ base_buffer: sense low-pass, OTA with a
  rfin --| C_C |----+ emitter ---- sense ------------>  replica-biased output, C_B 42 pF, replica
                    |                                  precharge, slow (78 kHz) and fast modes
                  L_CH (off-core, 13 nH, Q 10)                 ^ pre, fast, pd
                    |                                          |
                  R_E (2 rsil units) || C_E 35 pF        startup: enable inverters, PTAT kick,
                    |                                    supply-good, wake timer  <---- en
                   vss
```

The drawn core, lna_core, holds the input devices, C_C, R_E, C_E and the PTAT core with its error
amplifier. The base buffer, the startup block and the tank capacitor are simulated from their schematics
with estimated wire loads, and the two coils and the mixer load are models of parts outside the IP.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row at tt, slow and fast with its source
and the run that made it, and the curves of IIP3 against input power, tone spacing and gm R_E. It is
typed out by `make datasheet` from a whole run's values.

Every figure below comes from `signoff run` in `make check`, run by `.ci/run` on a clean clone of commit
4637262, whose circuits, layout script and testbenches are those of this commit. In both configurations
lna_core is the netlist extracted from its layout (Magic, capacitance only), and the base buffer, startup
block and tank capacitor are simulated from their schematics. The R_E sweep alone runs on the core's
schematic, as the specification's schematic sweep. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V,
-20 C, rsil low, cap_cmim high, HBT slow) and fast (ff, 1.32 V, 85 C, the opposite passives, HBT fast).
Per-corner values are in `build/signoff/lna/spec/values.csv` after a run.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| S11, worst 2.35 to 2.50 GHz | -10 dB or less | -24.6 dB | -16.7 dB | -22.7 dB | met |
| gain into the mixer load, least 2.40 to 2.48 GHz | 10 dB or more | 19.5 dB | 18.3 dB | 15.9 dB | met |
| NF at 2.44 GHz (.noise) | 5 dB or less | 3.07 dB | 2.32 dB | 4.05 dB | met |
| IIP3, worse of -40 and -30 dBm per tone | -3 dBm or more | +0.20 dBm | -1.30 dBm | +0.69 dBm | met |
| gm R_E, 30 mismatch samples | 0.30 to 0.37 | 0.312 to 0.349 | 0.318 to 0.362 | 0.309 to 0.341 | met |
| gm R_E, mean of the 30 samples | | 0.330 | 0.340 | 0.325 | |
| wake, en to I_in within 5% | 1 us or less | 0.20 us | 0.55 us | 0.18 us | met |
| supply power at tt | 1.6 mW or less | 1.29 mW | | | met |
| whole circuit from power-down, gain of a 2.44 GHz tone | 10 dB or more | 19.8 dB | 18.9 dB | 17.2 dB | met |
| IIP3 peak of an R_E sweep, gm R_E (core schematic) | 0.27 to 0.40 | 0.364 | | | met |
| IIP3 at gm R_E = 1 (core schematic) | -8.7 to -4.7 dBm | -5.54 dBm | | | met |
| PTAT loop phase margin | 45 deg or more | 64.0 deg | 69.5 deg | 61.9 deg | met |
| base-buffer loop phase margin, worse mode | 45 deg or more | 77.9 deg | 78.4 deg | 77.0 deg | met |
| Edwards-Sinsky mu, 0.1 to 20 GHz | 1 or more | 1.012 | 1.012 | 1.012 | met |
| start-up after a 10 us supply ramp, 10 samples | 1 us or less | 0 us | 0 us | 0 us | met |
| wake with 10 mismatch samples (own row) | 1 us or less | 0.20 to 0.50 us | 0.54 to 0.56 us | 0.18 to 0.52 us | met |
| wake after en low for 125 ns (own row) | 1 us or less | 0.26 us | 0.55 us | 0.22 us | met |
| PTAT loop on the extracted core alone (lna_core) | 45 deg or more | 64.0 deg | 69.5 deg | 61.9 deg | met |
| model IIP3 against transistors (from the model) | 3 dB or less | 1.76 dB | 0.73 dB | 1.55 dB | met |
| whole circuit woken by lna_wake in d_cosim, wake to ready | 1.25 to 1.41 us | 1.392 us | 1.392 us | 1.392 us | met |
| lna_wake testbench failures, unknown outputs after reset (Icarus) | 0 | 0, 0 | | | met |
| lna_wake flow: setup and hold slack at slow and fast, 5% derate, route violations | 0 ns or more, 0 | 22.40, 0.419 ns (slow); 22.88, 0.146 ns (fast); 0 | | | met |
| IIP3, stretch | +1 dBm or more | +0.20 dBm | -1.30 dBm | +0.69 dBm | missed |
| power-down current at fast, stretch | 100 nA or less | | | 554 nA | missed |

signoff/lna_core.toml ends SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, an LVS match,
1277 fF of extracted wiring, and the PTAT loop row at every corner. Both configurations end SIGNOFF PASS.
`signoff/pending`, which CI prints, lists the stretch rows that are missed and the cases found at the
crossings (doc/crossings.md). In the same run the IM3 product that sets the IIP3 grew 2.94, 2.97 and 2.99
dB/dB between the two levels at tt, slow and fast, and the base moved by under 0.01 mV across the window.
The whole of `.ci/run` took 35 minutes on 8 cores (its spec check 22 minutes, its faults 12), over the
30-minute aim. The function testbench's step is capped at 1 ns, in place of 20 ps at f652594, which
halved its time and moved its gains by 0.002 dB or less.

`make sweeps` on commit 1ea275e ran the two-tone test over tone spacing at every corner and over input
power and gm R_E at tt, on the model and on the transistors (41 minutes). Over the in-band spacings of
13.3 to 80 MHz the transistors' worst IIP3 is -0.33, -2.58 and +0.24 dBm at tt, slow and fast. With the
lower tone out of band at 2.28 GHz (160 MHz apart) the slow corner reads -4.04 dBm. The model reads 0.3 to
2.1 dB under the transistors at every spacing and level.

## Layout

![lna_core layout](doc/lna_core_layout.png)

`make layout` runs `layout/lna_core.py`, which places the kit's PCells one at a time and joins them with
straight wires into build/layout/lna_core.gds (453 by 148 um). The six input devices sit in two rows under
C_C, with the emitter taken straight up to C_C's top plate. Qa and Qb share one common-centroid array of
six rows, each Qb Qa Qb Qb Qa Qb, with a row of dummies above and below and a dummy at each end. R_E, R_REF
and R_PTAT are rsil units of one size (w = 2 um, l = 7 um) in one array, R_E in its middle column and R_REF
in two columns of its even rows, with dummies at the row ends. The error amplifier's pair is drawn ABBA.
Substrate ties run under every block, and every port is labelled on metal in the top cell. The script reads
its unit counts and device sizes from the schematics, so a change to a count there reaches the layout.
The PNG is written by `make layout-png` (layout/png.py).

signoff checks the layout with the kit's DRC deck and by LVS, extracts it and simulates the extracted core
in both configurations. `make rules` measures two of the kit's rules on the same GDS with
`layout/check_rules.py`: the distance from every part of an N+ area outside an NWell to a substrate tie
(LU.b, 20 um) and the space beside wide lines on Metal1 to Metal5 and TopMetal2. On the drawn core the
farthest N+ lies 11.2 um from a tie, and no wide-line space is short (make rules, same commit).

## Use

    make               # the ac, noise and two-tone testbenches at tt, printing S11, gain, NF and IIP3
    make layout        # the drawn core, build/layout/lna_core.gds
    make cosim         # lna_wake built by Verilator for ngspice's d_cosim, build/cosim/lna_wake_cosim.so
    make check         # the measurement and rule-check tests, the layout and its rule check, the
                       # co-simulated lna_wake, then signoff run on every configuration, then signoff/pending
    make crossings     # each block's shortest testbench at the crossings (outside CI, doc/crossings.md)
    make layout-png    # doc/lna_core_layout.png
    make flow          # lna_wake through OpenROAD-flow-scripts into build/flow, printing its slack at
                       # the slow and fast corners and the detailed-route violations
    make logic         # lna_wake's self-checking testbench in Icarus (make logic, then the reset test
                       # with tclsh benches/logic.tcl reset)
    make sweeps        # datasheet sweeps outside CI, about 40 minutes on 8 cores: IIP3 of the model and the
                       # transistors against tone spacing at every corner, and against input power
                       # and gm R_E at tt, into build/sweeps
    make plots         # the datasheet's PNGs and sweep tables from build/sweeps into doc/plots (gnuplot)
    make datasheet     # doc/datasheet.md typed out from the values of a whole signoff run (make check
                       # first, or FROM=a clone that .ci/run ran in)

`make check` is the test command, and `.ci/run` calls it on a clean clone after installing what it needs.

The project needs these tools, found on the machine image: ngspice 45 with the kit's OSDI models, the IHP
SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module (`$PYTHON_EXE`, or `klayout` from PyPI, which
`.ci/run` installs when the module is missing), Magic and Netgen, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh, Verilator and g++ (`.ci/run` installs Debian's packages
when they are missing), and `signoff`, the project's sign-off command. The last line of a `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
`signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: cb_input, ptat_core (typed out by `ptat_core.tcl`), lna_core, base_buffer, startup, tank, coils, mixer_load, and the top level lna |
| `layout/` | `lna_core.py` (the drawn core), `png.py` (its picture), `check_rules.py` (LU.b and wide-line spacing) |
| `rtl/` | `lna_wake.sv`, the wake sequencer |
| `model/` | `lna.va`, the Verilog-A model of the LNA, compiled by OpenVAF |
| `benches/` | plain ngspice testbenches, one a figure group; `model.tcl` fits the model at the corner (`model_fit.tcl`, with the decks `model_fit.sp`, `model_junction.sp`, `model_noise.sp`, `model_two_tone.sp`) and runs the same two-tone test on it and on the transistors; `sweeps.tcl` runs the datasheet sweeps; `limits.tcl` reads the rows of a configuration for the datasheet and `make check-model-gm`; `lna_wake_tb.sv`, `lna_wake_reset_tb.sv` and `logic.tcl` are lna_wake's testbenches; `two_tone.tcl` is the IIP3 and base-drift measurement with `iip3.tcl` and `re_sweep.tcl` its front ends; `gm_re.tcl` and `re_sweep_run.tcl` run gm_re and re_sweep as signoff commands, with `command.tcl` and `netlist.tcl`; `lna_wake_cosim.sv` gives lna_wake the single input and output vectors that the function testbench's d_cosim instance needs |
| `signoff/` | `lna.limits.toml` and `lna_core.limits.toml` (the locked rows and corners), `lna.toml` (the whole LNA), `lna_core.toml` (the drawn core alone), `pending` |
| `flow/` | the ORFS configuration of lna_wake (`config.mk`, `constraint.sdc` and the step scripts it names) and `run.tcl`, which runs it and reports the flow's figures |
| `crossings/` | the crossing corners, a configuration for `make crossings` only |
| `tests/` | tests of the measurements, the command helpers and the rule check; `tests/cases/` holds the cases they write, `tests/faults/` the planted faults |
| `doc/design_review.rst` | the design review's findings, their fixes and the runs that cover them |
| `doc/crossings.md` | the crossings and their figures |
| `doc/datasheet.tcl`, `doc/plots.tcl` | the datasheet's generator (from a whole run's values) and its plots' (gnuplot, from build/sweeps) |
| `doc/datasheet.md`, `doc/plots/` | the datasheet, its PNGs and the sweep tables that it reads, all generated by the scripts above |
| `doc/notes/` | one short note for each design failure met, with its cause and fix |

## Design notes

The emitter network splits carrier from baseband. C_C (8 pF) passes the carrier from the pin, the 13 nH choke
isolates R_E at 2.44 and 4.88 GHz, and C_E (35 pF) across R_E trims the choke's reactance at the 40 MHz tone
spacing. A block testbench of the input stage with its base held by an ideal source (run at tt while
the block was designed, and not kept in the project) read 15.0 + j1.0 ohm there against 15.2 ohm at DC.

The base buffer's loop is slow on purpose. The junction sees the loop's response divided by the emitter
follower's gain, so a loop of a few MHz would reshape R_E at 40 MHz and let the bias drift inside the two-tone
window. In the run of the table above it crosses over at 78 kHz in steady state (loops testbench, tt). On
wake the startup block first precharges the base from a diode-connected replica npn fed by seven PTAT
copies, then runs the loop in a fast mode that trims the replica's mismatch, then hands over to the slow
mode. The precharge feed is switched at its gates, and its replica sits at the input devices' current
density, so the base arrives within a few mV and the wake is set by the precharge. The timer waits until
vdd exceeds 1.3 VBE, so on a slow supply ramp the sequence runs once the buffer can hold the base.

The buffer's output stage is biased from a cascoded replica of its output device whose gate sits on the
first stage's load, so the stage balances at the load's VGS at every corner. That keeps the buffer's
systematic offset within 0.05 mV at tt, slow and fast (the note on the systematic offset), against 8.5 mV
across R_E, and gm R_E is then set by
rsil unit counts and the input devices' own emitter resistance, whose share the six devices keep to 1.5% to
5.7% (the note on the R_E share). The random offset of the 1000 um2 input pair, 0.22 mV, is the largest single
term of gm R_E's spread; the run that gave that figure is not recorded.

The two coils are lumped models of off-core parts, L in series with its DC resistance and shunted for Q = 10
at 2.44 GHz; the kit has no inductor model for ngspice. Every simulation runs with rshunt=1e12 and trtol=1,
because the kit's self-heating HBT model otherwise stalls the time step when the input devices start from zero
current at 85 C.

The two-tone testbench measures at -40 and -30 dBm per tone with a 2 ps step and judges the worse IIP3.
The IM3 products grew 2.9 to 3.0 dB/dB at every corner in the run of 099eaa2, so the figure is the
small-signal intercept. A 5 ps
step left a floor in the IM3 bins that grew with the tones (see the note on the step floor).

The extracted core gives its parallel input devices new names, so testbenches that need their currents take
I_in from the tank coil, and gm_re runs as a command that finds the input devices in the netlist. The R_E
sweep alters R_E and R_REF unit by unit, so it runs on the core's schematic, as the specification's
schematic sweep.
