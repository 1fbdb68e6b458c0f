Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and the
plan, and twice: once for ordinary operation, limits, mode changes and budgets, and once more for cases
that cross blocks. Both rounds worked by hand and from the kit's model files. Each finding below names
the testbench or run that covers it in this project. A finding marked *open* is listed in
``signoff/pending``. Rows 16 to 27 come from the review of the first cut, whose figures were measured on
it, and from drawing the core. Rows 32 to 40 come from the review of the drawn core with its wiring
resistance, and from the change that followed it, and rows 41 to 47 from simulating the whole LNA on
that extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With Q_in off the base buffer's OTA sees at most V_REF and slews C_B slowly: the base reaches 95%
       of its current only after 1.15 us (tt) to 2.6 us (slow, 2 MHz loop).
     - fatal
     - A replica npn precharges C_B from seven PTAT units (about 320 uA), then a fast-mode trim,
       then the handover to the slow loop, all timed by the startup block.
     - ``wake`` at every corner (``settle_us``); ``ramp`` with 10 mismatch samples; ``wake_mismatch``
       (row 12)
   * - 2
     - A buffer loop of 2 to 4 MHz reshapes L_LF at the 40 MHz tone spacing (the junction sees the loop
       divided by the follower gain of 0.25), costing IIP3 at the fast corner.
     - fatal
     - Slow-mode crossover of 150 kHz or less; the fast mode runs only during wake.
     - ``loops`` (both modes), ``two_tone`` at every corner
   * - 3
     - A loop with a 40 to 80 ns time constant removes the tones' rectified bias step inside the 25 ns
       window, and the ramp leaks into the IM3 bins.
     - serious
     - Slow steady-state loop; the measurement fails a run whose base moves over 0.05 mV across the
       window.
     - ``two_tone`` prints ``base_drift_mv``; the drift cases of ``make check``
   * - 4
     - C_E = L_CH/R_E^2 over-compensates the choke at the fast corner and costs 2 dB of IIP3.
     - serious
     - C_E sized over the corners for the emitter network's 40 MHz impedance.
     - ``two_tone`` at every corner
   * - 5
     - With all of R_PTAT in rsil, gm R_E moves against what the cancellation wants at the corners.
     - serious
     - The plan put a third of R_PTAT in rppd; that fix is withdrawn by case 13 below.
     - ``gm_re`` with 30 samples at every corner; ``two_tone``
   * - 6
     - A PMOS-input OTA cannot drive a PMOS common-source output near 0.85 V at 1.08 V.
     - serious
     - PMOS pair with long NMOS loads, NMOS common-source output with a PMOS current-source pull-up.
     - ``gm_re`` at slow and fast
   * - 7
     - Doubling R_E cannot fail ``gm_re``, because the loop holds I_in (R_E + R_DC) = V_REF.
     - serious
     - The R_E fault aims at S11; a second fault, R_REF one unit short, aims at ``gm_re``.
     - the faults check of ``signoff/lna.toml`` (``re_single_unit``, ``ref_unit_short``), each drawn
       into the core by ``make layout``
   * - 8
     - A plain sweep of R_E does not sweep gm R_E, because the loop holds the product.
     - serious
     - ``re_sweep`` scales R_REF with R_E so gm stays fixed.
     - ``re_sweep`` at tt
   * - 9
     - A model whose baseband term is a passive fit misses the loop and self-heating terms near
       cancellation, where IIP3 goes as 1/abs(D).
     - serious
     - Fit the junction's 40 MHz impedance from an .ac run of the whole amplifier with the loop closed.
     - ``model`` (``iip3_error_db``) at tt, slow and fast, whose fit takes the baseband impedance from
       the block runs; tests/test_model_fit.tcl
   * - 10
     - A 50 MHz sense low-pass into a large pair loads the emitter at baseband.
     - minor
     - Sense low-pass of 1 to 5 MHz from 20 kohm or more.
     - ``gm_re``, ``two_tone``
   * - 11
     - ``re_sweep`` is the longest run.
     - minor
     - A fixed grid of points, counted, not timed.
     - CI time in the README
   * - 12
     - The wake row has no mismatch, so a slow or short fast-mode trim can pass it while a 2-sigma part
       settles only after 2 us.
     - serious
     - The project's own row ``wake_mismatch`` runs the wake testbench with 10 fixed-seed samples at
       every corner to the same 1 us; the final current is taken from the enabled operating point.
     - ``wake_mismatch``
   * - 13
     - An rppd share of R_PTAT ties gm R_E to two unrelated sheet resistances; rsil low with rppd
       typical puts a 2-sigma part under 0.30.
     - serious
     - R_PTAT is rsil alone, as the specification asks, and gm R_E is centred near 0.33.
     - ``gm_re`` with 30 samples at every corner
   * - 14
     - A short drop of en could restart the LNA in slow mode with C_B discharged, if the startup timer
       kept its state.
     - serious
     - The startup timer resets within 100 ns of en falling; lna_wake will hold en low for at least
       four clocks (125 ns).
     - ``wake`` prints ``settle_gap_us`` after a 125 ns drop, held to 1 us by the row ``wake_gap``
   * - 15
     - A model fitted at 40 MHz alone keeps the cancellation at close tone spacings, where the slow
       loop spoils it.
     - serious
     - The model's baseband impedance is to be fitted across the spacing range, with its lowest valid
       spacing stated.
     - ``model`` fits the baseband network within 1% over the spacings and prints its lowest valid
       spacing; the datasheet's curve of IIP3 against tone spacing (``make sweeps``)
   * - 16
     - gm R_E missed its window at slow (0.345 to 0.389) and fast (0.289 to 0.319). The base buffer's
       output device did not track its NMOS loads, so its offset was +0.40 mV at slow and -0.77 mV at fast
       (+5% and -8%), and the input devices' own re added 6% at tt, 12% at slow and 3% at fast on top of the
       loop's ratio. The PTAT amplifier's offset adds 0.29 mV at tt and 0.69 mV at slow.
     - serious
     - Six input devices halve re's share. The buffer's pull-up is biased from a cascoded replica of its
       output device, so the stage balances at the load's VGS, and its offset is within 0.05 mV at tt, slow
       and fast. The PTAT amplifier's offset is left: it moves gm R_E by under 0.8% between corners, and a
       pair of four times the area made slow worse (1.02 mV) because its drain has only 0.25 V there.
     - ``gm_re`` with 30 samples at tt, slow and fast on the extracted core; ``make crossings``
   * - 17
     - The gm_re and re_sweep testbenches added re from a typed formula without the kit's corner factor.
     - minor
     - re is taken from each input device's model card at the run's corner and at its junction
       temperature, and printed as ``re_ohm``.
     - ``gm_re``, ``re_sweep``
   * - 18
     - The two-tone IIP3 fell at low tone levels (IM3 growing about 2.2 dB/dB at tt and slow).
     - serious
     - The 5 ps step cap let the step control follow the 40 MHz beat, which left a floor 75 to 80 dB under
       the tones. The step is now held at 2 ps, and the testbench measures -40 and -30 dBm per tone, prints
       both IIP3 figures and the IM3 slope, and judges the worse.
     - ``two_tone`` at every corner; the slope cases of ``tests/test_iip3.tcl``
   * - 19
     - The handover from precharge to the fast mode kicked I_in by +49% and -38% at fast, so the wake took
       0.90 us there and 1.04 us at ss, 1.08 V, 85 C.
     - serious
     - The precharge feed is switched at its gates, the replica sits at the input devices' current density,
       the output stage is held at the load node, and the precharge ends after the PTAT current has settled.
       The steps are now 2% to 4% of I_in into the fast mode and under 0.5% into the slow mode.
     - ``wake``, ``wake_mismatch`` and ``wake_gap`` at every corner; ``make crossings``
   * - 20
     - mu was 1.007 to 1.009, at the top of the band, where the tank capacitor leaves the magnitude of S22 at 0.99.
     - minor
     - About 1.2 ohm of rsil in series with the tank capacitor damps the output above the band.
     - ``ac`` (``mu_min``) at every corner on the extracted core
   * - 21
     - IIP3 at gm R_E = 1 sat 1.4 dB above the exponential law, 0.09 dB inside its bound.
     - minor
     - No change: an ideal stage follows the law, and the excess comes from the choke's reactance at the
       carrier and the second harmonic. The note on the exponential-law point gives the runs.
     - ``re_sweep`` (``exponential_law``)
   * - 22
     - The R_E units were reported over the rsil current density.
     - minor
     - The warning comes from unconverged iterations. The kit limits rsil by its contacts (0.3 mA each),
       and a 2 um unit's contact bar holds six contacts' width against 0.33 mA at slow. Each R_E pad now
       has two vias of each level.
     - the note on rsil current density; DRC and LVS of ``lna_core``
   * - 23
     - The wake testbench read power-down current 0.8 us after powering down, with discharge currents.
     - minor
     - It is read 9 us after en falls from the enabled state, with a reading 3 us earlier to show it has
       settled.
     - ``wake`` (``pd_na``, ``pd_early_na``)
   * - 24
     - On the extracted core, the ten single-emitter Qa units came back as one Nx=10 device, so the
       delta-VBE mismatch was that of one instance and gm R_E spread to 0.304 to 0.367 at tt.
     - serious
     - Qa is twelve units and Qb 24, which no Nx of the design can absorb, in six rows of the array.
     - ``gm_re`` with 30 samples on the extracted core
   * - 25
     - The crossings of the ranges were not run.
     - serious
     - Each block's shortest testbench runs at the six crossings with ``make crossings``, outside CI;
       doc/crossings.md holds the table.
     - ``make crossings``
   * - 26
     - Nothing showed that the gm_re, s11 and wake rows catch a designer's slip.
     - serious
     - Three planted faults: R_E as one unit, R_REF one unit short, and the start-up kick device's gate
       on its own drain. The first two change the schematic, and the layout script follows.
     - the faults check of ``signoff/lna.toml``
   * - 27
     - Nothing showed that LVS of the drawn core catches an open device.
     - serious
     - A planted layout fault leaves one Qb emitter unconnected.
     - the faults check of ``signoff/lna_core.toml``
   * - 28
     - lna_wake released its reset straight into the state flops, so a release near a clock edge could
       leave en and ready unknown.
     - serious
     - A two-flop synchroniser, asserted asynchronously, releases the internal reset; the flow takes
       rst_n as a false path.
     - ``reset`` (``unknown_outputs``) and ``logic`` in Icarus; ``flow`` slack at slow and fast
   * - 29
     - The function testbench drove en from an ideal source, so the wake sequencer never met the analog
       core.
     - serious
     - lna_wake runs in d_cosim (Verilator through vlnggen), its clock through 1 kohm and a kit buffer
       with 1 ns edges, and drives en through a kit buffer.
     - ``function`` and ``function_ready`` at tt, slow and fast
   * - 30
     - The first model read IIP3 up to 3.1 dB from the transistors with a wrong IM3 slope: the junction's
       charge, its fourth and fifth orders and the base side's series resistance were missing.
     - serious
     - All three are fitted from block simulations at each corner (the note on the model's junction
       charge).
     - ``model`` (``iip3_error_db``) at tt, slow and fast; tests/test_model_fit.tcl
   * - 31
     - Nothing showed that the model follows a slip in the circuit.
     - minor
     - The R_REF fault is planted a second time, and an own check holds the model's fitted gm R_E to the
       gm_re limits.
     - the faults check of ``signoff/lna.toml`` (``ref_unit_short_model``, ``make check-model-gm``)
   * - 32
     - Extracted with its wiring resistance, the drawn core read R_E 51.2 ohm against 14.4, R_REF 544
       against 173 and R_PTAT 2878 against 1639, so gm R_E went to 0.568 to 0.619 and IIP3 to
       -6.29 dBm at tt. Single vias at every junction set the ratios, and the labels sat far from the
       resistors.
     - fatal
     - Units joined pad to pad on Metal1 in columns, R_REF one column, R_E and R_REF's foot on one
       star where vss is labelled, vref and ch labelled on their resistors' pads, the amplifier's na
       and nb read on lines of their own, and na and nq labelled where Qa and Qb take their current
       (the note on the resistor arrays). ``signoff/lna_core.toml`` extracts the core with
       ``parasitics = "rc"``.
     - ``resistors`` and ``core_loop`` in ``signoff/lna_core.toml`` (R_REF over R_PTAT -0.47%, R_E's
       wiring 1.04%, CI run of 643cf29). The whole LNA's rows run on the capacitance-only extraction, a tool item
       in ``signoff/pending`` (row 38)
   * - 33
     - Wiring cannot stay under 1% of each unit once the contacts count: Magic's 15 ohm a cut gives a
       unit about 0.6 ohm more than the model's own contact term.
     - minor
     - The rsil units are written with postsim=1, so contacts count once. What is held is R_REF over
       R_PTAT within 0.5% and R_E's wiring within 2%, the latter against R_REF's mean unit on the same
       extraction.
     - ``resistors`` prints both, and each value against its schematic
   * - 34
     - The base reached RF ground only through C_B in the buffer; 0.3 nH of base wire took mu to
       -0.91 near 21 GHz, and a small local bypass would resonate with C_B near the band (5 pF and
       0.5 nH peak at 3.4 GHz with abs(Z_B) about 180 ohm).
     - serious
     - 20 pF beside the input devices on a 2 um base bus, fed from the b pin through one 20 ohm rsil
       unit that damps it against the wire. The wires between the core and the other blocks are lumped
       in circuits/lna.spice at 1 nH/mm, in every testbench that includes it.
     - the project's row ``rf_stability_wide``, mu of 1 or more from 10 MHz to 100 GHz at tt, slow
       and fast; ``base_z`` at half and twice the wire inductance (the note on the base bypass)
   * - 35
     - With the ground wire between the core and the bench's ground, where the RF source returns, the
       core's schematic oscillated through the ground and supply wires: re_sweep's base moved 71 to
       83 mV across its window.
     - serious
     - The core holds the input and so the LNA's ground pin; the ground and supply wires run from it
       to the base buffer and the startup block.
     - ``re_sweep`` fails a run whose base moves over 0.05 mV; ``two_tone`` prints ``base_drift_mv``
   * - 36
     - At fast the PTAT amplifier's tail units sat at VDS 0.156 V against VDSsat 0.175 V and the
       buffer's input pair at 0.160 V against 0.167 V; at slow the PTAT pair kept 20 mV.
     - serious
     - The buffer's inputs are lifted by matched PMOS followers and its output stage takes its cascode
       bias from a PMOS diode (the note on the buffer in saturation). In the PTAT core every pgate copy
       is twice as wide (160u/2u, and the copies in the base buffer and startup block at the same
       density), with the loads at 120u/2u and the pair at 40u/10u, the sixth attempt: 122.2, 50.6 and
       60.6 mV at tt, slow and fast on the rc extraction. Five earlier attempts failed gm_re, the wake
       or the operating point (the note on the PTAT amplifier in saturation).
     - the project's row ``saturation``, 50 mV or more at tt, slow and fast, on the rc extraction
   * - 37
     - Qb ran at 0.18 uA per emitter at fast, VBE 0.520 V, under the 0.63 uA per emitter that the
       model card's 0.65 V floor means.
     - serious
     - Weighed: Qb at 24 units of Nx 2 (N = 4) nearly doubles V_REF's spread and puts gm R_E outside
       its row at slow, so Qb stays at N = 20 (the note on Qb's density). The datasheet states the
       densities over which its figures hold.
     - ``gm_re`` prints each group's current per emitter at every corner
   * - 38
     - During the redesign the enabled operating point failed at slow and fast in several testbenches,
       and ngspice's fallback, a transient from zero, either failed or finished with the PTAT core off.
     - serious
     - The dummy HBTs around the Qa and Qb array, whose internal nodes made the matrix singular in gmin
       stepping, are gone. The rc extraction runs the rsil units with zero contact resistance, which
       row 43 answers, and the PTAT redesign was not kept (the notes on the operating point, the dummy
       HBTs and the rc extraction).
     - every row at tt, slow and fast and every mismatch sample in CI
   * - 39
     - The rc core takes a two-tone run from 180 to 290 s, and re_sweep ran its eight points one
       after another, so CI would go over 30 minutes.
     - serious
     - Resistance is extracted for lna_core alone; re_sweep runs its points as eight ngspice runs at
       once, one thread each, on the core's schematic.
     - ``.ci/run`` on a clean clone, its time and each testbench's recorded in the README
   * - 40
     - ``make`` stopped on a fresh clone until ``make layout`` had been run, and the README did not
       say so.
     - minor
     - Every target that simulates the core depends on the layout, and the README says how to run
       each command and what it needs.
     - ``.ci/run`` on a clean clone
   * - 41
     - The base bypass's bottom plates returned to the star along the 3 um Metal4 vss track and a
       0.7 um Metal3 riser, 31.7 ohm on the rc extraction, which capacitance alone had hidden. The
       noise figure rose by about 0.7 dB at every corner against the capacitance-only extraction.
     - serious
     - A 20 um TopMetal2 strap from the bottom plates to the star, with full via arrays at both ends:
       2.0 ohm (the note on the base bypass).
     - ``resistors`` in ``signoff/lna_core.toml`` prints ``bypass_return_ohm`` on the rc extraction; the
       noise figures of the note come from a signoff run on a copy, since ``signoff/lna.toml`` runs the
       capacitance-only extraction (row 43)
   * - 42
     - C_E's plates sat 8 to 34 ohm from the star and from ch, through Via1 and Via2 taps of three
       9 ohm cuts and a 1.5 um ch track; the model's baseband fit, which takes C_E as a capacitor,
       missed by 3.3% against its 1%.
     - serious
     - C_E's feet join the TopMetal2 strap; the ch track is 5 um wide and R_E's ch bar carries a 9 by 3
       array at each via level: 2.5 to 3.0 ohm and 7.7 to 12.9 ohm (the note on the base bypass). The
       model's C_LF gains a fitted series resistance, 6.9 ohm at tt on the rc data of a copy, 0 on the
       capacitance-only extraction (the note on the model's baseband network).
     - ``resistors`` in ``signoff/lna_core.toml`` prints ``ce_return_ohm`` and ``ce_feed_ohm``; the
       model's fit with r_s was run on the rc data of a copy (the note on the model's baseband network)
   * - 43
     - On the rc extraction every rsil unit runs the kit's model with zero contact resistance, whose
       zero-ohm branches made the whole LNA's operating point fail in about one mismatch sample in ten.
     - serious
     - ngspice's search still fails in some samples, and its own transient fallback starts from the
       failed search's NaN. The enabled operating point of wake, ramp and saturation is now found by a
       transient of 20 us from the supplies on (``optran 0 0 0``), as the circuit finds it. gm_re seeds
       the search from the circuit's wake out of power-down, and runs that transient where the seed fails.
       ngspice linearises wrongly after such an operating point, so the model's decks, loops, ac, noise,
       two_tone, base_z and the core's own core_loop hand it to the search as nodesets (the note on the
       enabled operating point).
       The whole LNA is judged on the rc extraction.
     - every row of ``signoff/lna.toml`` at tt, slow and fast and every mismatch sample, on the rc
       extraction
   * - 44
     - The base buffer's slow mode had under 3 deg of phase margin, in a local loop that C_I closes
       around the OTA and output stage near 6 MHz; on the rc extraction it oscillated in gm_re's tt
       sample 30. ``loops`` opened the buffer at its sense input, which leaves that loop closed, and
       printed 88 deg.
     - fatal
     - 7.4 pF from nin and from nref to vss: 53 to 55 deg in the slow mode and 49 to 51 deg in the fast
       mode on the rc extraction (the note on the buffer's local loop).
     - ``loops``, opened at the input pair's gate, least margin over every 0 dB crossing, at tt, slow
       and fast
   * - 45
     - A transient operating point in ngspice 45 holds every source at its waveform's first value, not
       its DC value (shown on a three-element deck), so in wake and ramp, whose enable and supply have
       waveforms, it would give the circuit powered down or unpowered.
     - minor
     - wake and ramp hold the waveform at its DC value for their operating point (``alter @ven[pwl]``)
       and put it back for the transient (the note on the enabled operating point).
     - ``wake`` and ``ramp``: the settling of every sample is measured against this operating point
   * - 46
     - The buffer's offset comes largely from its followers' two 40u/2u feeds: in a new mismatch draw,
       gm_re's sample 14 had 0.72 mV of offset at slow against V_REF's 7.15 mV, and gm R_E read 0.3716,
       over the row's 0.37.
     - serious
     - The feeds are 80u/4u, the same W/L with four times the area: the offset's standard deviation fell
       from 0.197 to 0.176 mV at slow, and sample 14's to 0.54 mV (the note on the feeds' mismatch).
       With every pgate copy doubled for the saturation row (row 36) they are 160u/4u.
     - ``gm_re`` over its 30 mismatch samples at tt, slow and fast, on the rc extraction
   * - 47
     - Opened at its input pair's gate, the base buffer keeps 35.3 deg of phase margin at ff_cold_high
       (fast mode, 4.7 MHz) and 44.9 deg at tt_rsil_high_hbt_slow, two crossings outside the sign-off
       corners, where it keeps 47.3 to 50.4 deg.
     - serious
     - The followers and loads enlarged for gm R_E's spread (row 48) give 48.0 and 51.0 deg there, and
       46.6 deg at least over the crossings (doc/crossings.md).
     - ``loops`` in ``make crossings``, run on commit 38d68f9
   * - 48
     - gm R_E's spread: mean less three sigma 0.291 to 0.298 at tt, slow, fast over 60 samples.
     - serious
     - Buffer followers and loads enlarged, Qa and Qb doubled, R_PTAT 55 units (the note on gm R_E's
       spread).
     - ``gm_re_spread``; ``gm_re_spread_crossings``
