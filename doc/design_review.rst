Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and the
plan, and twice: once for ordinary operation, limits, mode changes and budgets, and once more for cases
that cross blocks. Both rounds worked by hand and from the kit's model files. Each finding below names
the testbench or run that covers it in this project. A finding marked *open* is listed in
``signoff/pending``.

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
     - the faults, *open* (not built yet)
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
     - the model, *open* (not built yet)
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
     - the model, *open* (not built yet)
