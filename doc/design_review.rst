Design review
=============

The plan was reviewed twice, by reading it against the specification and the locked limits, before
the circuits were designed. Each finding below is the failing case that the review showed, the fix
that was built, the run that covers it, and that run's result on the schematic. Results name the
``signoff sim`` runs (``signoff sim signoff/alec.toml BENCH --corner C``) and, where stated, the
whole ``signoff run signoff/alec.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Result now
   * - R1
     - At fast_hot a 17.8 kHz gate-filter corner lets the reference noise and the filter resistor
       reach 27 to 31 pA/rtHz at 1 MHz.
     - high
     - R_f of 1.87 MOhm rhigh with 101 pF of cap_cmim, a corner of 787 Hz at typical, 495 Hz at
       slow_cold and 1322 Hz at fast_hot, and 275 kOhm of rhigh ahead of the ``vcn`` decoupling, so
       the bias noise does not reach the cascodes either. The ``noise`` bench prints the R_f and
       reference shares.
     - ``noise`` row at every corner, with ``rf_share_pct`` and ``reference_share_pct``
     - RESULT_R1
   * - R2
     - At slow_cold an unbypassed 26 us filter needs about 190 us to settle to 1%, against 200 us.
     - high
     - An sg13_hv switch across R_f closes while ``byp`` is high; the start-up holds ``byp`` for about
       40 us after the core's release.
     - ``settle`` row at every corner
     - RESULT_R2
   * - R3
     - A fixed threshold on the top of branch A can neither exceed the -40 C resistor-only state nor
       stay below the 85 C running top.
     - high
     - The start-up compares ``ta`` with two npn13G2 diodes biased from ``vdd``, with 36 mV of
       hysteresis, and injects into ``ng`` while ``ta`` is below them.
     - ``settle``, ``loop``, ``restart_dead`` and ``restart_low`` rows at every corner
     - RESULT_R3
   * - R4
     - With ``vddl`` absent or before reset the level-shifter latches land at random and the laser
       can see full scale.
     - high
     - ``alec_vddlok`` holds every level shifter on ``dump`` while ``vddl`` is below about 0.9 V; the
       decoder clears its outputs on an asynchronous reset.
     - project rows ``vddl_absent``, ``vddl_late``, ``vddl_first`` on the startup bench
     - RESULT_R4
   * - R5
     - The core loop gain reaches -3.0 dB with the NMOS pair at gm/ID of 8, against the 3 dB row.
     - medium
     - NMOS pair 160/2 um at gm/ID of 19 to 26; 2.4 pF on the PMOS gate line sets the dominant pole.
     - ``loop`` row at every corner
     - RESULT_R5
   * - R6
     - A 0 to 255 step dips ``vcn`` by about 0.16 V through the cascodes' gate-drain capacitance.
     - medium
     - 12.7 pF of cap_cmim on ``vcn``, fed through 275 kOhm; level shifters make before break.
     - project row ``step_settle`` on the system bench
     - RESULT_R6
   * - R7
     - A unit of 4.5 um2 gives 2.4% sigma at slow_cold, and 30 DNL samples pass only about 90% of
       the time.
     - medium
     - Unit sink 4/2 um, 8 um2.
     - ``dnl`` and ``inl`` rows over 30 samples at three corners
     - RESULT_R7
   * - R8
     - A laser model of a diode in series with 50 Ohm and 1 pF has no DC path.
     - medium
     - The bench laser is a diode in series with 50 Ohm from ``vdd`` to ``out``, with 1 pF from
       ``out`` to ``vdd``.
     - ``function_typical`` row
     - RESULT_R8
   * - R9
     - Integrated noise at fast_hot reaches about 0.22 uA with the 10 to 18 kHz corner.
     - low
     - As R1.
     - ``noise_integrated`` stretch row
     - RESULT_R9
   * - R10
     - An operating point or dc sweep can land on the core's unstable intermediate solution and
       nothing flags it.
     - medium
     - Every deck with an operating point or a sweep checks that the drop across R1 lies between 0.6
       and 1.6 times VT ln 4 at its temperature, that ``ta`` is above 0.4 V, and, where code 255 is
       applied, that full scale lies between 1.8 and 3.3 mA, and otherwise prints an error line,
       which voids the run. The whole-circuit decks start the solver from the running state with
       ``benches/core_nodeset.inc``.
     - the check in the linearity, noise, tempco, compliance, startup, restart, system, iq and loop
       decks
     - RESULT_R10
   * - R11
     - The start-up record ended before the gate filter settled, so a settling error measured
       against the record's last value could pass unseen.
     - medium
     - The startup bench takes the final value from an operating point at the same corner, with the
       core running and ``byp`` low, runs 300 us, and reports the whole record when full scale is
       still outside 1% at its end.
     - ``settle`` row at every corner
     - RESULT_R11
   * - R12
     - A start-up detector biased from the core sees nothing at zero current, and the 10 us ramp can
       start the core unaided, so start-up from the dead states was not shown.
     - medium
     - The detector and its comparison diodes take an always-on bias of about 1 uA from ``vdd``. The
       restart bench holds the core in each dead state at steady supply and releases it.
     - project rows ``restart_dead`` and ``restart_low`` at every corner
     - RESULT_R12
