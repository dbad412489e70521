Design review
=============

The plan was reviewed twice, by reading it against the specification and the locked limits, before
the circuits were designed. Each finding below is the failing case that the review showed, the fix
that was built, the run that covers it, and that run's result, on the schematic or, where stated,
with the extracted unit array and core. Results name the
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
       slow_cold and 1322 Hz at fast_hot, and 140 kOhm of rhigh ahead of the ``vcn`` decoupling, so
       the bias noise does not reach the cascodes either. The ``noise`` bench prints the R_f and
       reference shares.
     - ``noise`` row at every corner, project rows ``noise_rf_share`` and ``noise_reference_share``
       (each at most 10% of the noise power at 1 MHz), ``model_noise``, and the planted fault
       ``one_filter_cap``
     - met: 16.1 / 14.2 / 17.7 pA/rtHz at typical / slow_cold / fast_hot, R_f share 1.6 / 0.98 / 2.8% and reference share 1.0 / 0.51 / 2.4% of the noise power, model within 1.01 / 1.18 / 0.62% of the transistors, and the fault caught by ``noise_rf_share`` (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R2
     - At slow_cold an unbypassed 26 us filter needs about 190 us to settle to 1%, against 200 us.
     - high
     - An sg13_hv switch across R_f closes while ``byp`` is high; the start-up holds ``byp`` for about
       385 us after the core's release at slow_cold, which also covers a 1 ms supply ramp.
     - ``settle`` row at every corner
     - met: settle 18.0 / 22.5 / 14.6 us (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R3
     - A fixed threshold on the top of branch A can neither exceed the -40 C resistor-only state nor
       stay below the 85 C running top.
     - high
     - The start-up compares ``ta`` with two npn13G2 diodes biased from ``vdd``, with 36 mV of
       hysteresis, and injects into ``ng`` while ``ta`` is below them.
     - ``settle``, ``loop``, ``restart_dead`` and ``restart_low`` rows at every corner
     - met: settle 18.0 / 22.5 / 14.6 us, loop 5.24 / 5.34 / 5.10 dB, restart from zero current 11.4 / 15.4 / 8.55 us and from the resistor-only state 8.05 / 12.0 / 6.52 us (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R4
     - With ``vddl`` absent or before reset the level-shifter latches land at random and the laser
       can see full scale.
     - high
     - ``alec_vddlok`` holds every level shifter on ``dump`` while ``vddl`` is below about 0.9 V; the
       decoder clears its outputs on an asynchronous reset.
     - project rows ``vddl_absent``, ``vddl_late``, ``vddl_first`` on the power_off bench, and the
       ``decoder_reset`` row (Icarus reset test from power-up)
     - met: at most 0.46 uA over the three cases and corners (extracted array), and no unknown output bit after reset (.ci/run on a clean clone of commit 37b6395)
   * - R5
     - The core loop gain reaches -3.0 dB with the NMOS pair at gm/ID of 8, against the 3 dB row.
     - medium
     - NMOS pair 160/2 um at gm/ID of 19 to 26; 2.4 pF on the PMOS gate line sets the dominant pole.
     - ``loop`` row at every corner
     - met: 5.31 / 5.45 / 5.15 dB (extracted core and array, .ci/run on a clean clone of commit 8cd14b0); 5.24 / 5.34 / 5.10 dB with the schematic core (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R6
     - A 0 to 255 step dips ``vcn`` by about 0.16 V through the cascodes' gate-drain capacitance.
     - medium
     - 12.7 pF of cap_cmim on ``vcn``, fed through 140 kOhm; level shifters make before break.
     - project row ``step_settle`` on the system bench
     - met: 0.0248 / 0.0253 / 0.0245 us (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R7
     - A unit of 4.5 um2 gives 2.4% sigma at slow_cold, and 30 DNL samples pass only about 90% of
       the time.
     - medium
     - Unit sink 4/2 um, 8 um2.
     - ``dnl`` and ``inl`` rows over 30 samples at three corners, and the ``model_yield`` stretch row
     - met: worst DNL 0.213 / 0.242 / 0.190 LSB and worst INL 0.404 / 0.485 / 0.346 LSB over 30 samples at each corner, and a model yield of 100% in each of two samples at each corner (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R8
     - A laser model of a diode in series with 50 Ohm and 1 pF has no DC path.
     - medium
     - The bench laser is a diode in series with 50 Ohm from ``vdd`` to ``out``, with 1 pF from
       ``out`` to ``vdd``.
     - ``function_typical`` row
     - met: 2.551 mA at typical (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R9
     - Integrated noise at fast_hot reaches about 0.22 uA with the 10 to 18 kHz corner.
     - low
     - As R1.
     - ``noise_integrated`` stretch row
     - met (stretch): 0.133 / 0.0950 / 0.188 uA rms (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R10
     - An operating point or dc sweep can land on the core's unstable intermediate solution and
       nothing flags it.
     - medium
     - Every deck with an operating point or a sweep checks that the drop across R1 lies between 0.6
       and 1.6 times VT ln 4 at its temperature, that ``ta`` is above 0.4 V, and, where code 255 is
       applied, that full scale lies between 1.8 and 3.3 mA, and otherwise prints an error line,
       which voids the run. The whole-circuit decks start the solver from the running state with
       ``benches/core_nodeset.inc``.
     - the check in the linearity, noise, compliance, startup, restart, system, iq and loop decks,
       and the project row ``core_window`` (points of the tempco sweep outside the window, at most
       0); the planted fault ``q2_as_q1`` (Q2 drawn with Q1's four units)
     - met: every run passed the check, ``core_window`` read 0 at every corner, and the fault, now drawn with thirty-two Q2 units in the schematic and the layout, was caught by it (extracted core and array, .ci/run on a clean clone of commit 8cd14b0)
   * - R11
     - The start-up record ended before the gate filter settled, so a settling error measured
       against the record's last value could pass unseen.
     - medium
     - The startup bench takes the final value from an operating point at the same corner, with the
       core running and ``byp`` low, runs 300 us, and reports the whole record when full scale is
       still outside 1% at its end.
     - ``settle`` row at every corner
     - met: settle 18.0 / 22.5 / 14.6 us, measured against the operating point (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R12
     - A start-up detector biased from the core sees nothing at zero current, and the 10 us ramp can
       start the core unaided, so start-up from the dead states was not shown.
     - medium
     - The detector and its comparison diodes take an always-on bias of about 1 uA from ``vdd``. The
       restart bench sets the core in each dead state as initial conditions at steady supply and
       releases it at once.
     - project rows ``restart_dead`` and ``restart_low`` at every corner
     - met: 11.4 / 15.4 / 8.55 us from zero current and 8.05 / 12.0 / 6.52 us from the resistor-only state (extracted array, .ci/run on a clean clone of commit 83bc898)
   * - R13
     - Over 30 mismatch samples the end-point LSB spread from 9.19 to 11.13 uA at typical (a sigma of
       full scale near 4.5%) and reached 12.23 uA at fast_hot, a full scale near 3.12 mA, outside
       the 2.04 to 3.06 mA of ``function_fs``, which only the nominal run checks.
     - high
     - Q1 is now four npn13G2 instances and Q2 sixteen (the kit draws each area with 10% sigma),
       with R1 and R2 set again for the same full scale. The split by block (``doc/fs_split.rst``,
       ``make fs-split``) still gives the npn pair 1.56% of the 2.44% at typical, ahead of the
       core's PMOS units (1.44%) and the bias replica (0.89%). A first attempt with 16 and 64
       instances, larger PMOS units and a four-unit replica stopped the transients and was set back
       (design notes).
     - project row ``fs_samples`` (end-point LSB 8.0 to 12.0 uA, 30 samples, three corners)
     - met: end-point LSB 9.50 to 10.75 / 8.57 to 9.78 / 10.56 to 11.88 uA at typical / slow_cold / fast_hot over 30 samples each, a sigma of full scale of 2.40 / 2.41 / 2.48% (extracted array, ``signoff sim signoff/alec.toml linearity --samples 30`` on commit e2c0fc1)
   * - R14
     - Compliance read 0.41 to 0.44 LSB against 0.5 on the schematic, and the drawn array can only
       take from it.
     - medium
     - Unit cascode 8/1.5 um in place of 4/0.5 um, with the replica cascodes and the cascode copy of
       the bias block at the same size; the drawing script places the wider cascode.
     - ``compliance`` row at every corner and at the crossings, extracted array
     - met with the aimed margin: 0.170 / 0.173 / 0.188 LSB at typical / slow_cold / fast_hot (extracted array, ``signoff sim signoff/alec.toml compliance`` on commit e2c0fc1), and at most 0.251 LSB over the five crossings (``make crossings`` on commit f3db58b, doc/crossings.rst)
   * - R15
     - The linearity bench reads each code 60 ns after its edge while ``vcn`` recovers from a code
       step with a time constant of about 4 us, and the stepped readings were never compared with
       settled ones.
     - medium
     - After the sweep the same run holds codes 0, 1, 15, 16, 127, 128, 239, 240, 254 and 255 for
       24 us each and reads them again. ``hold_error_lsb`` is the largest change of INL at those
       codes and of DNL at their five adjacent pairs, each set against its own end points. The
       ``vcn`` filter resistor is 140 kOhm rather than 275 kOhm, so the line recovers from the kicks
       of the wider cascode (0.099 LSB on one slow_cold sample before, 0.059 after).
     - project row ``linearity_hold`` (at most 0.1 LSB, 30 samples, three corners)
     - met: 0.040 to 0.042 / 0.056 to 0.061 / 0.036 to 0.037 LSB over 30 samples at typical / slow_cold / fast_hot (the same runs)
   * - R16
     - The linearity bench takes 127 s a run against 60 s, 190 of the 206 CPU-minutes of CI.
     - medium
     - The bench runs with trtol=200, reltol=1e-3, vntol=1e-4, abstol=1e-10 and a largest step of
       1 us. Each code edge still costs about 14 time points and 53 Newton iterations of 4 to 6 ms,
       because ngspice cuts the step at every breakpoint and each iteration evaluates about 1000
       PSP devices. reltol=1e-2 saved about 5% but left two slow_cold samples without an operating
       point. The attempts are in the design notes.
     - ``linearity_time`` in ``signoff/pending``
     - open: 98 to 162 / 111 to 140 / 109 to 131 s a run at typical / slow_cold / fast_hot on the KLU solver with the larger core (extracted array, .ci/run on a clean clone of commit 37b6395, eight simulations on 8 cores)
   * - R17
     - At slow_cold full scale overshot its final value by 11.8% about 22 us into start-up, with
       ``vgn`` bypassed and ``vcn`` still rising through its filter.
     - medium
     - ``byp`` also closes a switch across the ``vcn`` filter resistor, so the replica cascodes are
       biased while ``vgn`` follows the replica.
     - project row ``overshoot`` on the startup bench (at most 10%, three corners)
     - met: 0.28 / 0.49 / 0.15% at typical / slow_cold / fast_hot, and 0.49% at most with 1 us and 1 ms ramps at slow_cold and fast_hot (extracted array, ``signoff sim signoff/alec.toml startup`` on commit e2c0fc1, and the startup logs of ``make crossings`` on commit f3db58b)
   * - R18
     - Crossings (first ``make crossings`` run, schematic, 4/0.5 um cascode): at ff, 3.6 V, -40 C
       compliance read 0.585 LSB against 0.5. Every other row met at the five crossings.
     - medium
     - The 8/1.5 um cascode of R14.
     - ``compliance`` at the crossings in ``make crossings``
     - met: 0.251 LSB at ff, 3.6 V, -40 C (extracted array, ``make crossings`` on commit f3db58b, doc/crossings.rst)
   * - R19
     - Crossings with 1 us and 1 ms supply ramps, and the restart at the crossings (``make
       crossings`` on commit 0d5a4be, extracted array): with a 1 ms ramp at slow_cold the timer
       released ``byp`` at 1.9 V of supply, before the core and the replica had their headroom, and
       full scale was still 1.9% low 290 us after the ramp; the restart transient at ff, 3.6 V,
       -40 C stopped with "timestep too small" at a 50 ns largest step. Every other row met.
     - medium
     - An 8 pF timer capacitor holds ``byp`` about 385 us after the core's release at slow_cold; the
       restart deck took a 20 ns largest step; with the present core it takes 30 ns for the restart
       from zero current and gmin=5e-11 for the low state, after the restart at ff, 3.6 V, -40 C
       stopped at 50 ns and gmin=1e-11 (``make crossings`` on commit 6a3d946, design notes).
     - ``settle_ramp``, ``vce_ramp``, ``vddl_absent_ramp``, ``restart_dead`` and ``restart_low`` in
       ``make crossings``
     - met: settle 8.3 / 18.9 us after 1 us / 1 ms ramps at fast_hot and 19.2 / -120 us (settled before the ramp ended) at slow_cold, highest npn13G2 collector-emitter voltage 0.729 V, at most 3.34 uA at code 0 with ``vddl`` absent; restart at most 20.2 us from zero current and 13.2 us from the low state over the five crossings; every row met at every crossing (extracted array, ``make crossings`` on commit f3db58b, doc/crossings.rst)
   * - R20
     - The replica units that set the mirror ratio sit in the bias block, far from the array's
       centroid, with other neighbours and no dummies, so gradients between the two places go
       straight into full scale and no simulation shows them.
     - medium
     - The four replica units stand in a row of their own between the two halves of the array's
       map, in its middle four columns with dummies in the other twelve, inside the dummy ring and
       with their centroid on the array's. Their drains and gates are the ports ``iref`` and
       ``irefg`` of ``alec_sinks``, which leave on lines of their own, away from ``vgn``, and join
       at the input of R_f in ``alec``.
     - LVS of ``alec_sinks`` with the replica ports, ``fs_samples`` and ``segments_inl`` on the
       extracted array
     - met: LVS of ``alec_sinks`` matches with the replica ports (684 devices and 24 ports),
       ``segments_inl`` is 0.351 / 0.383 / 0.322 LSB at typical / slow_cold / fast_hot over 30
       samples with 40 uA into the array's own replica, and with the replica in the extracted
       array in every bench ``fs_samples`` reads 9.65 to 10.2 / 8.64 to 9.09 / 10.8 to 11.4 uA and
       ``fs_sigma`` 0.99 / 0.99 / 1.00% (clean-clone .ci/run of commit 1f16b02); the placement is
       in ``doc/alec_sinks_layout.png``
   * - R21
     - Full-scale sigma was 2.40 to 2.48% over the 30 linearity samples, and the highest fast_hot
       sample kept only about 1% from the upper end of ``fs_samples``.
     - high
     - 16 and 64 npn13G2 units, 48/12 um core PMOS units, a 320/2 um NMOS pair, 40 uA of ``iref``
       from four output units into four replica units, and at least 280 um2 of rhigh in each R2. The
       bench laser carries 0.3 pF of junction capacitance.
     - project row ``fs_sigma`` (at most 1.5%, 30 samples, three corners), ``fs_samples``,
       ``doc/fs_split.rst``
     - met: 1.34 / 1.20 / 1.49% at typical / slow_cold / fast_hot over the 30 linearity samples (clean-clone .ci/run of commit 37b6395), with ``fs_samples`` 8.64 to 11.6 uA; 1.35% at typical with the split by block in ``doc/fs_split.rst`` (``make fs-split`` on commit fdd4cca)
   * - R22
     - The sheet corners of rhigh and rppd differ, so the type ratio is a process variable: in
       the top setting full scale at 27 C moves by -7.6% and +12.6% against the flat setting at the
       slow and fast corners, the slopes move by about 0.011 %/K, and full scale at fast_hot and
       85 C reaches about 3.4 mA.
     - high
     - Running windows taken from the setting and the corner, a slope tolerance of half a step,
       27 C agreement held at typical only, and the output stack held compliant in the top setting.
     - project rows ``track_slope`` (30 core samples, three settings, three corners),
       ``track_fs27``, ``track_line``, ``track_compliance``
     - met with the switched R1 (R26): at most 0.0105 %/K over 270 core samples; ``track_fs27`` -0.0049% at typical; ``track_line`` 0.836 / 0.812 / 0.862%; ``track_compliance`` 0.169 / 0.192 / 0.256 LSB (clean-clone .ci/run of commit 2e5fc0d, schematic core with the extracted array); the middle settings and the crossings in ``doc/track.rst`` (``make track`` on commit a94ea1d: every row met). The three attempts of the R2-only topology stay in ``doc/attempts/``
   * - R23
     - A change of ``tc`` through the array's make-before-break shifter turns both switches of a
       segment on for about 1 ns, R2 collapses, the start-up finds a dead core and bypasses the
       gate filter for about 385 us.
     - medium
     - ``alec_tcshift``, a break-before-make level shifter on ``vdd`` for each of ``tc0`` and
       ``tc1``, flat while ``vddl`` is absent.
     - project rows ``track_switch``, ``track_switch_band`` and ``track_switch_byp`` (00 to 11 and
       back at code 255, slow_cold and fast_hot), and the planted fault ``tc_make_before_break``
     - met: settling within 932 / 342 us at slow_cold / fast_hot, 0 LSB outside the band, ``byp`` at most 6.7e-6 of ``vdd`` (clean-clone .ci/run of commit 37b6395, schematic core), whose faults check caught ``tc_make_before_break``; by hand the fault read 1.00 of ``vdd`` on ``byp`` and 1.07 LSB outside the band at slow_cold (commit 205b21c). With the fixed remainders of R26 the fault no longer moves ``byp`` (4.6e-6 of ``vdd`` by hand on commit 29f1200), and ``track_switch_overlap`` catches it instead (R28); settling within 922 / 369 us in the clean-clone .ci/run of commit 2e5fc0d
   * - R24
     - With ``vddl`` arriving after ``byp`` has fallen, the array and the setting are released with
       the filter in circuit, and in the top setting full scale creeps to its value with a time
       constant of 120 to 320 us.
     - medium
     - The start-up holds ``byp`` while ``alec_vddlok`` finds ``vddl`` absent and restarts its
       interval when ``vddl`` arrives.
     - project row ``track_vddl_late`` (``vddl`` 1 ms late in the top setting, three corners)
     - met: 0 / 3.10 / 1.2 us at typical / slow_cold / fast_hot in the top setting (clean-clone .ci/run of commit 37b6395, schematic core with the extracted array), and 0 / 2.22 / 0.2 us and 0 / 2.70 / 0.8 us in the settings 01 and 10 (``make track`` on commit e4f19dd); the late-``vddl`` power-up is the ``late_vddl`` deck, at a 200 ns step with gmin=1e-11 and trtol=1 (design notes)
   * - R25
     - The benches of the temperature setting add about an hour of CPU to CI.
     - medium
     - CI runs the flat and top settings, and ``make track`` runs the two middle settings at the
       corners of CI and the rising settings at the crossings, with its table in ``doc/track.rst``.
     - CI time printed by ``.ci/run``, ``make track``
     - open against the 30-minute aim: the clean-clone .ci/run of commit 584b55a took 3027 s (50.5 minutes) on 8 cores with the same circuits, decks and extractions as that of commit 1f16b02, every bench's runs 7 to 17% slower than there (linearity 120 to 202 s a run, 13874 s summed), so the run time of one machine varies by about a tenth from run to run; the clean-clone .ci/run of commit 1f16b02, with the extracted bias block as well and the array without its dummy units, took 2779 s (46.3 minutes) on 8 cores, its linearity runs 113 to 189 s each and 13017 of the 19934 s summed over the runs of its decks from the times of their files (the command benches left out); that of commit 8cd14b0, with the extracted core as well as the array, took 2961 s (49.4 minutes) on 8 cores, its linearity runs 128 to 197 s each, and that of commit db08d35, with the core's shorted dummies still simulated, 3317 s; the clean-clone .ci/run of commit 37b6395 took 2348 s (39.1 minutes) on 8 cores; with the same circuits, decks and worst figures, that of commit f416bc5 took 2769 s (46.2 minutes), its decks' run time summed over runs from their logs' times 19601 s against 16482 s for 37b6395, and that of commit 7c14362 took 2314 s (38.6 minutes). 37b6395 compares with 2631 s for commit a4078bd, 3024 s for commit 7a5c6ad and 3102 s for commit 6c3a2bf, after the linearity deck moved to KLU, the power-ups at code 0 to a deck of their own at a 50 ns step, the restart deck to a 30 ns step and the late-``vddl`` power-up to a deck of its own (design notes); the linearity bench is still 65% of the decks' run time, 10751 of 16482 s summed over runs from their logs' times (``linearity_time``); ``make track`` on commit e4f19dd took 795 s for its spec check on four jobs
   * - R26
     - The rising settings overlapped at the corners. With R1 of rppd alone, a sheet corner moved R2
       against R1 as well as R2's own coefficient, so each setting's corner means spread by 0.029
       to 0.038 %/K before mismatch, and over 270 samples the worst departure reached 0.0281 %/K.
     - high
     - R1 in two switched segments and a fixed rppd remainder on the same four lines as R2, with
       rhigh shares of 0.287 and 0.539 of R1 against 0.136 and 0.301 of R2, and a fixed rppd
       remainder in R2a and R2b.
     - project row ``track_slope`` (0.025 %/K, 30 samples, three settings, three corners), without
       ``out_of_reach``; ``make track`` at the crossings
     - met: at most 0.0055 / 0.0101 / 0.0082 %/K from the nominal slope over the 90 core samples at typical / slow_cold / fast_hot (extracted core and array, .ci/run on a clean clone of commit 8cd14b0); every row of ``doc/track.rst`` met, ``track_slope_crossings`` at most 0.0051 %/K (``make track`` on commit a94ea1d, schematic core)
   * - R27
     - The flat setting was tilted to +0.013 %/K to centre the steps of R2 alone, which brought
       ``tempco`` to 1.05, 1.35 and 0.81%.
     - medium
     - R1/R2 of 0.0795 puts the flat setting's corner means near zero slope.
     - ``tempco``; ``core_tempco`` on the extracted core once it is drawn
     - met: ``tempco`` 0.35 / 0.64 / 0.22% (extracted core and array, .ci/run on a clean clone of commit 8cd14b0); ``core_tempco`` of the drawn core alone at most 0.48 / 0.73 / 0.51% over 30 samples a corner (``signoff run signoff/alec_core.toml`` in the same .ci/run)
   * - R28
     - With fixed remainders in R1 and R2 an overlap of a segment's two switches only lowers the
       resistors to their remainders, so the planted fault ``tc_make_before_break`` left ``byp``
       low and was no longer caught, and ``r2b_gates_exchanged`` no longer applied to the netlist.
     - medium
     - The ``track_switch`` deck prints the highest voltage that both gates of a segment hold at
       once, held under 0.3 V by the project row ``track_switch_overlap``, and the level shifter's
       own gap by ``tcshift_gap``. ``r2b_gates_exchanged`` and ``q2_as_q1`` are planted again on
       the new core, and ``r1_lines_exchanged`` puts R1's rhigh pieces into the flat setting.
     - the faults check of ``signoff/alec.toml``
     - met: all seven planted faults caught (extracted core and array, .ci/run on a clean clone of commit 8cd14b0), the three in the core with the drawing remade from the patched copy; by hand with the 16/64 pair (commit 29f1200) ``r1_lines_exchanged`` drifted 6.5 / 5.5 / 7.9% in the flat setting, the remade ``r2b_gates_exchanged`` read ``track_line`` 0.995% at slow_cold and 1.46% at fast_hot and lost its typical operating point, and the make-before-break shifter held both gates of a segment at 2.2 / 2.7 V against 0.03 / 0.12 V
   * - R29
     - ``fs_sigma`` read 1.49% at fast_hot against 1.5%, and any change ahead of a device in the
       netlist draws its mismatch again, so the reading was a coin toss.
     - medium
     - Q1 and Q2 of 32 and 128 npn13G2 units, with the start-up's comparison diode at 64 units for
       the same current density against Q1. The replica stays at four units.
     - project row ``fs_sigma``; ``doc/fs_split.rst``
     - met: ``fs_sigma`` 0.99 / 0.99 / 1.00% over the 30 linearity samples at typical / slow_cold / fast_hot with the replica in the array (extracted core, array and bias block, .ci/run on a clean clone of commit 1f16b02), 0.99% at typical in the split by block with the replica units at 0.80% and the npn pair at 0.54% (``make fs-split`` on commit aec9aa5); 0.98 / 1.02 / 0.97% (extracted core and array, .ci/run on a clean clone of commit 8cd14b0), where the extracted core draws its mismatch finger by finger; 1.20 / 1.21 / 1.22% with the schematic core (clean-clone .ci/run of commit 2e5fc0d and, at slow_cold, ``signoff sim`` on commit 3cf26c3); 1.20% at typical with the npn pair at 0.67% and the replica at 0.61% (``make fs-split`` on commit 60afa5c, schematic core), so the replica stays at four units
   * - R30
     - The switched R1 brings the top setting's slope at fast_hot to its nominal 0.15 %/K, so full
       scale at 85 C rises to about 3.5 mA, and higher in the highest sample.
     - low
     - No change of the output stack was needed.
     - project rows ``track_compliance`` and ``track_compliance_samples`` (30 samples at fast_hot)
     - met: ``track_compliance`` 0.169 / 0.192 / 0.255 LSB and ``track_compliance_samples`` at most 0.266 LSB over 30 fast_hot samples (extracted core and array, .ci/run on a clean clone of commit 8cd14b0); full scale at 0.9 V and 85 C reached 3.60 mA in the highest sample (``signoff sim signoff/alec.toml compliance --samples 30 --at tc=3`` on commit 29f1200, 16/64 pair)
   * - R31
     - ``restart_low`` described a held state; after a hold with gate lines free, full scale
       returns only through the gate filter.
     - low
     - Text names the deck's released state; the datasheet's Start-up gives that return.
     - ``restart_low`` text
     - documents only, not rerun
