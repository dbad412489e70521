Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that was taken.
Figures are from schematic simulations of the run named in the entry, unless it names the extracted
layout.

Reference core and start-up
---------------------------

Loop gain read +35 dB
   The first loop bench broke the loop at a net that also carried the gate of the branch A diode,
   so the diode's own local feedback was cut. The diode now has its gate on ``ngd`` and only the
   branch B device sits on ``ng``, which is where the loop bench breaks it.

Loop formula gave a wrong answer on a known network
   A recalled return-ratio formula gave 0.75 on a test network whose loop gain is 0.5. The loop
   bench uses Middlebrook's double injection, 1/(1 - T) = 1/(1 - Tv) + 1/(1 - Ti), which gave 0.5
   on that network, with a bilateral resistor at the break as well.

PTAT drop outside the running window at fast_hot
   With the NMOS pair at L = 1 um, the drain voltages of the two devices differ by 0.4 to 1.1 V and
   the resulting offset put the PTAT drop at 1.23 times VT ln 4 at fast_hot, with ``iref`` moving
   by 1.8% over the supply range. The pair is now L = 2 um, W = 160 um, which gives 1.04 to 1.12
   and 0.9%, with gm/ID of 18.8 or more. The same offset is why R1/R2 is 0.097 rather than 0.08.

Transient start-up stalled in the npn13G2 models
   Four of twelve start-up transients stopped with "timestep too small" at npn turn-on while the
   kit's self-heating network was on, whatever reltol, itl4, abstol, vntol or method was used.
   Every npn13G2 carries ``selft=0``. Each device dissipates under 3 uW, so its temperature rise is
   under 0.05 K and ``iref`` moves by 0.03%.

Start-up chattered on a 1 ms ramp
   Between 1.4 and 1.6 V of supply, stopping the injection dropped ``ta`` by 26 mV, more than the
   19 mV of hysteresis, so the detector toggled until the solver stalled. The comparison diode is
   now two units and takes three times its bias while the core is down, which gives 36 mV of
   hysteresis.

Solver stalls at release
   Gear integration still stalled on the detector's bias line and then on the comparator tail.
   A 0.15 pF capacitor holds the bias line, and the comparator pair has its bulk on ``vdd``.

Timer too short
   The first ``byp`` timer released after 21 us. The charging PMOS is now 40 um long, for about
   40 us.

Bypass released halfway up a 1 ms supply ramp
   With a 1 ms ramp at slow_cold (the crossing run of ``make crossings`` on commit 0d5a4be) the core
   started at 1.62 V of supply and the 1 pF timer released ``byp`` about 90 us later, at 1.9 V,
   while ``vgn`` was still 20 mV under its final value because the core and the replica lacked
   headroom. ``vgn`` then crept up through R_f with a time constant near 375 us, and full scale was
   still 1.9% low 290 us after the ramp, against the 200 us of ``settle_ramp``. The timer capacitor
   is now 8 pF, so ``byp`` falls about 385 us after release at slow_cold. On the same ramp full
   scale then settled to 1% before the ramp ended, and at fast_hot 15 us after it (start-up decks
   of ``signoff sim`` on commit e2c0fc1 with the larger capacitor and a 1 ms ramp, run by hand). A 10 us ramp still settles in 18.0 us at typical,
   since full scale is within 0.5% of its final value while ``vgn`` is bypassed. The startup bench
   records 590 us after its ramp so that the release falls inside the record.

Full scale spread over mismatch, first attempt set back
   Over the 30 linearity samples of the first schematic the end-point LSB spread from 9.19 to
   11.13 uA at typical, a sigma of full scale near 4.5%, and one fast_hot sample reached 12.23 uA,
   a full scale near 3.12 mA. Each npn13G2 instance carries its own emitter-area draw of 10% sigma
   in the kit's mismatch models, so one Q1 against four Q2 units moves the PTAT ratio by about 11%.
   The 8/2 um PMOS units of the branches and of the output, and the two-unit replica in the bias
   block (about 1.4% alone), add the rest. The first attempt made Q1 16 instances and Q2 64, the
   PMOS units 16/4 um, and sourced 40 uA through four output units into a four-unit replica, with a
   32-unit comparison diode in the start-up and an 8/1.5 um unit cascode (below). Full scale at
   0.9 V then spread from 2.458 to 2.590 mA at typical over 30 samples, a sigma of 1.3%, and the
   end-point LSB stayed within 8.63 to 11.37 uA at the three corners. In the whole signoff run on
   a clean clone of commit ec8d837, however, the start-up transient at slow_cold stopped with
   "timestep too small" in Q1's npn13G2 model, the system transient at fast_hot stopped in the
   laser diode, and 2 of the 30 slow_cold linearity samples failed their operating point, so rows
   met before could not be measured. The circuits were set back to the landed core and bias, and
   ``fs_samples`` stands in the pending list. The next attempt must keep the larger npn arrays'
   transients converging (the attempt's 37 fF capacitors on the PMOS source nodes were not enough).

Full scale spread over mismatch, second attempt
   The second attempt took only the npn13G2 pair, whose emitter area the kit draws with 10% sigma
   for each instance, and kept the transients of the first attempt out: Q1 is four instances and
   Q2 sixteen, which halves that part against one and four, and R1 and R2 were set again for the
   same full scale (40 and 414.5 um of rppd, 10.5 and 108 kOhm), with the start-up's comparison
   diode as eight units. Nominal full scale at 0.9 V is 2.552, 2.302 and 2.838 mA at typical,
   slow_cold and fast_hot (extracted array, ``signoff sim signoff/alec.toml
   compliance`` on commit e2c0fc1). Over the 30 linearity samples of each corner the end-point LSB
   spread 9.50 to 10.75, 8.57 to 9.78 and 10.56 to 11.88 uA at typical, slow_cold and fast_hot, a
   sigma of full scale of 2.40, 2.41 and 2.48%, inside the 8.0 to 12.0 uA of ``fs_samples``
   (extracted array, ``signoff sim signoff/alec.toml linearity --samples 30`` on commit e2c0fc1).
   ``alec.fs_split`` runs the compliance deck's operating point at typical for 30 seeds with the
   kit's mismatch drawn in one block's devices at a time (``mm_ok=0`` on every other device).
   With this core the npn13G2 pair is still the largest part, 1.56% of the 2.44% of all devices,
   ahead of the core's PMOS units and cascodes (1.44%), the bias replica (0.89%), the core's NMOS
   pair (0.40%), the core resistors (0.16%) and the unit array (0.09%) (``doc/fs_split.rst``,
   ``make fs-split`` on commits c1d460d and 392345d, with the same figures). The worst fast_hot sample keeps only 1% from the row's
   upper bound; the next parts to enlarge are the core's PMOS units and the bias replica.

Full scale spread over mismatch, third attempt
   With 16 and 64 npn13G2 units, 32/8 um core PMOS units and four replica units, the sigma of full
   scale over the 30 linearity samples read 1.38, 1.25 and 1.51% at typical, slow_cold and
   fast_hot (clean-clone .ci/run of commit 33ebfdc), so fast_hot missed the 1.5% of ``fs_sigma``.
   The split at typical put the npn13G2 pair at 0.83%, the replica at 0.61%, the NMOS pair at 0.46%
   and the core PMOS units at 0.35% of 1.40% (``doc/fs_split.rst``, ``make fs-split`` on commit
   6c3a2bf). The compliance deck's operating point over the same 30 seeds estimates the row, since
   its samples draw the same mismatch: 1.38, 1.25 and 1.51% at the three corners before the change
   (population sigma, ``signoff sim signoff/alec.toml compliance --samples 30``). Four times the
   NMOS pair's area (640/2 um) alone left fast_hot at 1.51%. With 48/12 um core PMOS units and the
   bias block's copy at the same size as well, at the same W/L, the estimate reads 1.30, 1.16 and
   1.45% (commit 3fb672a), and the linearity samples read the same 1.30, 1.16 and 1.45% (clean-clone
   .ci/run of commit 313ed00). Settling after the 10 us ramp grew from 21.7 to 28.5 us at slow_cold.
   The 640/2 um pair stalled the system transient at fast_hot (below), so the pair is now 320/2 um,
   twice its former area, with which the estimate at fast_hot reads 1.47%; with the 160/2 um pair
   and the 48/12 um PMOS units it read 1.50% (``signoff sim signoff/alec.toml compliance --corner
   fast_hot --samples 30``, by hand on copies of commit df24085).

Full scale spread over mismatch, fourth attempt
   With 16 and 64 npn13G2 units ``fs_sigma`` read 1.34, 1.20 and 1.49% at typical, slow_cold and
   fast_hot (clean-clone .ci/run of commit 37b6395), and the pair was the largest part of the split,
   0.83% of 1.35% (``make fs-split`` on commit fdd4cca). The kit draws mismatch in the order in which
   the netlist expands, so any change ahead of a device redraws every later one, and at a true sigma
   of 1.49% the row reads above its 1.5% about half the time. Q1 and Q2 are now 32 and 128
   instances, which leaves about 2.0% of area-ratio error against 2.8%. Each Q1 unit then carries
   half the current and its VBE falls by VT ln 2, so on the merge with the switched R1 (commit
   7dad770) ``iref`` read 39.36 against 40.00 uA at typical and the flat setting's slope moved by
   about -0.005 %/K (``reference`` bench), and R1 and R2 were set again for the new pair (commit
   a94ea1d).

   The start-up's comparison diode is now 64 units, so that it keeps the unit density of Q1 at 10%
   of its branch. Its current also biases the comparator, the gain stage and the injection, so the
   units were doubled rather than the current halved. In the first 40 us of the startup deck at the
   three corners (decks that ``signoff sim`` wrote on commit bdfc06c, run by hand with the comparison
   signals saved, and the same decks with the cells of commit b7b29b4), Q1 carries 1.877, 1.334 and
   2.780 uA when ``run`` rises, against 1.878, 1.334 and 2.787 uA with 16 units and 32 diode units,
   and the diode voltage steps down by 34.3, 26.2 and 34.3 mV against 34.3, 26.2 and 34.9 mV. The
   release comes 0.22, 0.45 and 0.12 us earlier, because Q1 reaches the same current at a lower VBE.
   On the present circuit the startup bench settles in 18.82, 26.34 and 15.24 us with 0.28, 0.49 and
   0.15% overshoot, and the restart bench recovers in 12.22, 19.74 and 8.57 us from zero current
   and 8.58, 12.86 and 6.94 us from the low state (``signoff sim`` on commit cbc81d0), against
   12.61, 20.20 and 8.70 us and 8.84, 13.20 and 6.97 us on commit b7b29b4 with the deck of that
   commit.

   The split at typical then put the pair at 0.67% and the replica at 0.61%, with 1.01% for the root
   sum of the groups and 1.20% with all devices (``make fs-split`` on commit 60afa5c), so the
   replica is kept. Over the 30 linearity samples at fast_hot ``fs_sigma`` reads 1.22%, with full
   scale from 2.780 to 2.918 mA (``signoff sim signoff/alec.toml linearity --corner fast_hot
   --samples 30`` on commit cbc81d0, extracted array), at 105 to 135 s a run with four of its runs
   and other simulations on the machine.

Rising settings off their nominal slope at the sheet corners
   With R1/R2 set for a flat setting of -0.004 %/K, the core alone (``reference`` bench, no mismatch)
   gave a top-setting slope of 0.138, 0.154 and 0.120 %/K at typical, slow_cold and fast_hot, so
   fast_hot missed its nominal 0.15 %/K by 0.030 against the 0.025 of ``track_slope``. The whole
   range from all rppd to all rhigh in R2 is only 0.132 to 0.142 %/K, so the steps are about
   0.045 %/K rather than 0.05, and the type ratio moves every setting by up to 0.021 %/K between
   the sheet corners. R1 and R2 were set again (8.74 and 114.7 kOhm) for a flat setting of
   +0.013 %/K, which puts the largest error at 0.022 %/K over the three corners and settings
   (``signoff sim signoff/alec.toml reference --samples 0 --at tc=0,1,2,3`` on commit 2090668, with
   16/4 um core PMOS units, before the 32/8 um units were merged,
   schematic). Over 30 slow_cold samples at tc=1 the slope then spread with a sigma of 0.0034 %/K,
   from the npn13G2 area draws in the PTAT term, and the largest error reached 0.033 %/K, so the row
   stands pending.

Rising settings out of reach of the half-step tolerance
   ``track_slope`` has now been tried three times against its 0.025 %/K: with the flat setting at
   -0.004 %/K (0.030 %/K at fast_hot in the top setting, core alone, no mismatch), at +0.013 %/K
   with 16/4 um core PMOS units (0.033 %/K over 30 slow_cold samples at tc=1) and at +0.013 %/K
   with the merged 32/8 um units (0.0286 %/K, 8 of the 270 samples outside, clean-clone .ci/run of
   commit 33ebfdc). Without mismatch the core's slopes are 0.058 / 0.103 / 0.147 %/K at typical,
   0.072 / 0.120 / 0.163 %/K at slow_cold and 0.042 / 0.082 / 0.129 %/K at fast_hot in the settings
   01 / 10 / 11 (``signoff sim signoff/alec.toml reference --samples 0 --at tc=0,1,2,3`` on commit
   6c3a2bf, schematic). The spread between the corners is 0.029, 0.038 and 0.034 %/K, because the
   rhigh and rppd sheet corners move R2 against R1 (iref at 27 C in the top setting is 6.7% below the
   flat one at slow_cold and 10.9% above it at fast_hot) and the PTAT and VBE shares of
   ``iref`` with it. The npn13G2 area draws add a sigma of 0.0023 to 0.0034 %/K, so the worst of 30
   samples lies about 0.006 to 0.008 %/K beyond the corner means. Over the 270 samples of that run
   the signed errors span -0.0248 to +0.0286 %/K, 0.053 %/K in all against the 0.050 %/K window,
   and the middle setting alone spans 0.049 %/K. No trim of R1 and R2 can place all three settings
   inside the window (the best one leaves 0.0267 %/K), since the steps are fixed at about 0.045 %/K
   by the two sheet temperature coefficients and the thirds of R2. The row stood in the pending
   list with its best figure until R1 was switched as well (below).

Rising settings held over the corners by a switched R1
   The corner spread of the rising settings came from the topology, not from the sizes. With R1 of
   rppd alone, a sheet corner moves R2 against R1 as well as R2's own coefficient, and both raise
   the slope at wcs and lower it at bcs. R1 is now two switched segments and a fixed rppd
   remainder, driven by the same four lines as R2, with rhigh shares about twice R2's, so the
   corner moves the PTAT share against R2's coefficient. R2a and R2b gained a fixed rppd remainder
   as well, so the two resistors' shares are chosen apart. Starting from shares of 0.279 / 0.520
   of R1 and 0.1325 / 0.290 of R2, the core alone gave 0.0469 / 0.0520 / 0.0419 %/K in the 01
   setting at typical / slow_cold / fast_hot, 0.0953 / 0.1007 / 0.0895 in 10 and 0.1433 / 0.1447 /
   0.1431 in 11, and the flat setting -0.0009 / 0.0026 / -0.0036 (``signoff sim signoff/alec.toml
   reference --samples 0 --at tc=0,1,2,3``, schematic, 16/64 npn13G2 pair). A run with each share
   moved alone showed that a larger R1 share lowers the slow_cold to fast_hot spread and a larger
   R2 share raises it. Zeroing the spread of the 01 and 10 settings would need R1 shares that sum
   past 1, so the shares were only scaled until each setting's corner mean sat on its nominal
   slope. With the 32/128 npn13G2 pair, which lowers VBE by about VT ln 2, R1 and R2 were set again
   to 8.79 and 110.6 kOhm and the shares to 0.287 / 0.539 and 0.136 / 0.301. The corner means are
   then 0.0005, 0.0500, 0.1009 and 0.1514 %/K, and the worst of 270 samples is 0.0109 %/K from its
   nominal slope against 0.025 (``signoff sim signoff/alec.toml reference --samples 30 --at
   tc=1,2,3`` at the three corners on the circuit of commit a94ea1d, schematic).

Flat setting back near zero slope
   The +0.013 %/K tilt of the flat setting was only there to centre the steps of R2 alone, and it
   brought ``tempco`` to 1.05, 1.35 and 0.81%. With the steps set by the shares, R1/R2 went from
   0.076 to 0.083 and the flat slope to -0.0009 / 0.0026 / -0.0036 %/K at typical / slow_cold /
   fast_hot, and ``tempco`` read 0.22, 0.52 and 0.33% (``signoff sim signoff/alec.toml tempco`` on
   commit 6ab76fa, 16/64 npn13G2 pair). With the 32/128 pair R1/R2 is 0.0795 for the same result.

Start-up overshoot with a lagging cascode line
   At slow_cold full scale overshoots its final value by 11.8% about 22 us into start-up while
   ``vgn`` is bypassed (schematic, signoff run of commit 807a780). The cascode line ``vcn`` rises
   through its filter resistor much more slowly than the bypassed ``vgn``, so the replica cascodes
   starve, the replica gate and ``vgn`` rise, and every sink conducts hard until ``vcn`` arrives.
   ``byp`` now also closes a 1/0.45 um switch across the ``vcn`` filter resistor. The overshoot is
   0.28, 0.49 and 0.15% at typical, slow_cold and fast_hot, and full scale settles to 1% in 18.0,
   22.5 and 14.6 us (extracted array, ``signoff sim signoff/alec.toml startup --corner
   typical,slow_cold,fast_hot`` on the circuit of commit e2c0fc1).

Start-up transients that stop on a step-size collapse
   The start-up deck of commit 2d77a30 used trapezoidal integration with a 50 ns largest step.
   With the circuit of commit e2c0fc1 the deck runs gear integration, and single settings tip one
   corner or another into "timestep too small" (extracted array, the decks that ``signoff sim``
   wrote, run again by hand):

   .. list-table::
      :header-rows: 1

      * - Options of the start-up deck
        - typical
        - slow_cold
        - fast_hot
      * - reltol=1e-4, KLU, 275 kOhm ``vcn`` filter
        - ran
        - ran
        - ran
      * - reltol=1e-4, KLU, 140 kOhm filter
        - stopped at 8.9 us in the laser diode
        - ran
        - stopped at 36.7 us on the core node ``sa``
      * - as above, largest step 50 ns
        - stopped at 8.9 us in the laser diode
        -
        - ran
      * - as above, itl4=100 instead
        - stopped at 8.9 us in the laser diode
        - ran
        - stopped at 36.7 us on ``sa``
      * - reltol=1e-3, KLU, 140 kOhm filter
        - stopped at 38.9 us in the laser diode (code 0 power-up)
        - stopped at 12.1 us in Q1's npn13G2 model (code 0 power-up)
        - ran
      * - reltol=1e-4, default sparse solver, 140 kOhm filter
        - ran
        - ran
        - ran

   The deck now uses the last setting. Where runs of two settings both finished, settling moved by
   under 0.01 us and the overshoot by under 0.003 points. With the 8 pF timer below, the power-up with ``vddl``
   first then stopped at fast_hot 36.7 us into its record, in the laser diode; a largest step of
   50 ns in the three power-up runs at code 0 ran (100 ns did not, and with KLU the 10 us ramp run
   at typical stopped at 8.9 us), and the three runs now take it. The stalls are deterministic for one
   deck, but a new circuit or corner can meet one again, so the crossings run every start-up case.

   The restart deck stopped the same way at fast_hot with the larger npn arrays; a largest step of
   50 ns in both of its transients ran at the three corners (15.4 us from zero current at
   slow_cold). The iq deck runs with reltol=1e-4 and KLU; with a 50 ns largest step as well it
   stopped at typical.

Bias generator and gate filter
------------------------------

Filter corner at 670 Hz
   The 255 sink gates add about 7 pF to ``vgn``, and rhigh with its heads drew 2.19 MOhm rather
   than 2.0. R_f was shortened to 1.87 MOhm, for 787, 495 and 1322 Hz at typical, slow_cold and
   fast_hot.

Compliance missed with 0.1 V of sink margin
   With the sinks about 0.1 V above saturation the full-scale shift from 0.9 to 2.5 V at ``out``
   was 0.58, 0.50 and 0.63 LSB on an array stand-in, because the sink's output conductance near
   saturation sets the unit's output resistance. The triode device of the cascode bias is now
   0.7 um wide, which puts the sinks 0.16 to 0.25 V above saturation and the shift at 0.38 to
   0.45 LSB. The cost is a thin cascode margin at fast_hot.

Compliance margin on the drawn array
   Compliance read 0.41 to 0.44 LSB against 0.5 at the three corners, and 0.585 LSB at the crossing
   ff, 3.6 V, -40 C (first ``make crossings`` run, schematic). The output resistance of a unit is
   set by its cascode, whose 4/0.5 um channel gave little gm times ro. The cascode is now 8/1.5 um,
   with the bias block's replica cascodes and cascode copy at the same size, for 0.170, 0.173 and
   0.188 LSB at typical, slow_cold and fast_hot (extracted array, ``signoff sim signoff/alec.toml
   compliance`` on commit e2c0fc1), inside the 0.25 LSB aimed at. At ff, 3.6 V,
   -40 C it reads 0.249 LSB (``make crossings``, ``doc/crossings.rst``).

Hold error near its limit at slow_cold
   With the 8/1.5 um cascode ``hold_error_lsb`` reached 0.084 to 0.097 LSB at slow_cold against 0.1
   (28 samples, the linearity deck at reltol=1e-2), because the larger gate-drain capacitance kicks
   ``vcn`` further at every code edge. On slow_cold sample 1 (deck at reltol=1e-3, run by hand):

   .. list-table::
      :header-rows: 1

      * - ``vcn`` filter
        - ``hold_error_lsb``
      * - 275 kOhm, 12.6 pF
        - 0.0989
      * - 275 kOhm, 25.2 pF
        - 0.0957
      * - 140 kOhm, 12.6 pF
        - 0.0587
      * - 140 kOhm, 25.2 pF
        - 0.0648

   The filter resistor is now 21 um of rhigh, about 140 kOhm, for a pole near 90 kHz. Noise at
   1 MHz stays 16.1, 14.2 and 17.7 pA/rtHz at typical, slow_cold and fast_hot, with the reference
   share at 1.0, 0.5 and 2.4% of the noise power (extracted array, ``signoff sim signoff/alec.toml
   noise`` on commit e2c0fc1).

Bias noise reached the output through the cascode gate line
   The first whole-circuit noise run gave 17.3 pA/rtHz at 1 MHz at typical, 10.6% of its power from
   the core and the cascode bias rather than the sinks. The largest of these were the core's PMOS
   unit of branch B (3.5 pA), R1 (2.4 pA), and the bias block's PMOS copy and triode device (2.1 and
   1.9 pA). They reached ``out`` through ``vcn``, whose generator impedance of about 10 kOhm with
   12.7 pF put its pole near 1 MHz, while ``vgn`` is filtered at 800 Hz. A 275 kOhm rhigh resistor
   now sits between the generator and the ``vcn`` decoupling, a pole of 30 to 68 kHz over the
   corners. The reference share fell to 0.2 to 1.2% and the total to 16.1 pA/rtHz at typical. The
   line recovers from a full-scale step with a 3.7 us time constant instead of 0.13 us, which leaves
   a tail of at most 0.12 LSB, inside the 1 LSB settling band.

Operating point inside .noise did not converge
   The operating point of the noise analysis failed with "too many iterations" although the
   plain operating point converged through gmin stepping. The noise input source needs an AC
   value, and with it the whole-circuit noise bench converges.

Array, level shifters and vddlok
--------------------------------

vddlok threshold too close to the low logic supply
   With a 0.5/4 um sense device the rising threshold at slow_cold was 1.005 V, only 75 mV under the
   1.08 V of ``vddl``, and a 1/3 um device fell to 0.72 V at fast_hot. The sense device is 0.7/4 um,
   for 0.82 to 0.97 V over the corners, with 0.11 to 0.12 V of hysteresis.

Quiescent current of vddlok read 44 uA
   Bench resistors of 1 MOhm on the segment nodes were counted in the cell's supply current. They
   were removed and the cell has its own supply source in its bench. It draws 0.70 to 0.81 uA.

Linearity sweep far over its time budget
   A dc sweep of the 256 codes through the level shifters took 770 s, because at 239 of the 256
   points ngspice fell back to gmin stepping, at about 7 ms an iteration for about 1400 PSP
   devices. A level shifter alone flips in about 20 iterations, and so does one segment with its
   shifter and steering pair, but with all 19 segments in place every latch flip needs gmin
   stepping. Raising itl2, setting gminsteps, KLU, shunt resistors on every node, stepping the
   lines in sub-steps, Gray-code order and resistive guides on the shifter outputs did not avoid
   it, and in the whole circuit the fallback ends in a transient operating point. A non-latching
   shifter converged directly, so the latch is the cause, but it would draw static current. The
   linearity bench therefore steps the codes in time, 60 ns a code with 1 ns edges, from PWL
   sources that the build writes, and reads each code at the end of its period. The run takes
   about 120 s on one thread, which is still over the 60 s budget.

Held readings still moving after 2 us
   The held codes were first read after 2 us each. In that run the stepped INL at code 239 differed
   from the held one by 0.080 LSB, against the 0.1 LSB of ``linearity_hold``, but the held current
   was still rising by 0.23 uA/us at the end of its hold. After the 111-code step from 128 to 239,
   ``vcn`` recovers with a time constant of about 4.3 us at typical, and 2 us leaves about 0.09 LSB
   of that tail in the held reading itself. With 6, 10 and 16 us holds the figure fell to 0.042,
   0.026 and 0.024 LSB (typical runs without mismatch). At slow_cold, where the line recovers with
   about 6 us, 16 us holds gave 0.042 to 0.049 LSB over five mismatch samples, and the held current
   at code 239 still rose by 0.13 uA in the last 4 us of its hold, about 0.015 LSB short of
   settled. The holds are therefore 24 us. A hold has no edge after its first nanoseconds, so with
   a largest step of 1 us the whole record took 15420 Newton iterations with 16 us holds, against
   15471 with 2 us holds and a largest step of 100 ns. All figures are from the schematic.

Linearity run still over its time budget
   A run is dominated by the Newton iterations at the code edges. Each iteration evaluates about
   1000 PSP devices and took 4 to 6 ms on the shared machine, 87% of it in the device load. After
   every PWL breakpoint ngspice cuts the step to a tenth of the previous step or of the distance to
   the next breakpoint, and then at most doubles it from one point to the next, so each code takes
   at least about 14 time points, at about 4 Newton iterations a point. The attempts below were made on 41 codes (96 to 136) and then on the whole
   record, at typical without mismatch, with the deck that ``signoff sim`` wrote and its options or
   stimulus changed (schematic). Times were taken with two to four other simulations on the
   machine.

   .. list-table:: Attempts on 41 codes
      :header-rows: 1

      * - Change
        - Iterations a code
        - Time points a code
        - Readings against the first
      * - none (60 ns, trtol=50, largest step 5 ns)
        - 89
        - 25.4
        -
      * - largest step 20 ns
        - 75
        - 18.4
        - under 0.0001 LSB
      * - trapezoidal integration
        - 92
        - 23.4
        - 1.6 LSB off
      * - edges of 5 ns
        - 72
        - 14.2
        - under 0.0001 LSB
      * - only b0 toggling, or four lines toggling
        - 66
        - 17.9
        -
      * - abstol=1e-9, or vntol=1e-4
        - 73 to 75
        - 18.4
        - under 0.0001 LSB
      * - reltol=1e-2
        - 57
        - 15.0
        - under 0.0001 LSB
      * - trtol=200
        - 63
        - 15.9
        - under 0.0001 LSB
      * - trtol=200, reltol=1e-2, largest step 1 us
        - 56
        - 14.0
        - under 0.0001 LSB
      * - as above with vntol=1e-4, abstol=1e-10
        - 53
        - 14.0
        - under 0.0001 LSB
      * - trtol=200, reltol=1e-2, with 30 or 15 ns periods
        - 54, 52
        - 13.0, 12.0
        - 0.004, 0.02 LSB off
      * - backward Euler (maxord=1)
        - 62
        - 13.0
        - 0.003 LSB off
      * - lines from behavioural sources with tanh edges
        - 110
        - 4.9
        - 0.54 LSB off; timestep too small with trtol=50

   .. list-table:: Attempts on the whole record
      :header-rows: 1

      * - Change
        - Newton iterations
        - Run time
        - DNL, INL, hold error (LSB)
      * - none, without holds
        - 23916
        - 124 to 155 s
        - 0.0021, 0.0464, none
      * - 2 us holds
        - 32507
        - 208 s
        - 0.0021, 0.0464, 0.080
      * - 2 us holds, trtol=200, reltol=1e-2, largest step 100 ns
        - 15471
        - 102 s
        - 0.0036, 0.0466, 0.080
      * - as above with a 30 ns period
        - 14961
        - 99 s
        - 0.0155, 0.0646, 0.085
      * - 10 us holds, largest step 500 ns
        - 15515
        - 90 s
        - 0.0036, 0.0467, 0.026
      * - 16 us holds, largest step 1 us
        - 15420
        - 98 s
        - 0.0036, 0.0467, 0.024
      * - 16 us holds, largest step 1 us, 30 ns period
        - 14910
        - 98 s
        - 0.0155, 0.0647, 0.042

   A shorter period saves few iterations, because the edges cost the same, and it reads the codes
   while ``vcn`` lags the ramp further, so the period stays 60 ns. The bench then ran with
   trtol=200, reltol=1e-2, vntol=1e-4, abstol=1e-10 and a largest step of 1 us, which moved no
   stepped reading by more than 0.003 LSB against the first settings. The operating point takes a
   further 850 iterations and the netlist about 3 s. With 24 us holds, five mismatch samples took
   77 to 91 s a run at typical, 111 to 118 s at slow_cold and 90 to 105 s at fast_hot, still over
   the 60 s budget (``signoff sim signoff/alec.toml linearity --corner C --samples 5 -j 2``).

Linearity operating point lost at slow_cold with reltol=1e-2
   With the 8/1.5 um cascode and four and sixteen npn13G2 units in the core, slow_cold samples 15
   and 17 of the 30 failed their operating point at reltol=1e-2. At the default reltol of 1e-3
   sample 15 solved and gave the same readings, at 90.1 s against 85.6 s for typical sample 1
   (schematic runs by hand). The bench now keeps the default reltol, and every one of the 90
   samples ran: 81 to 95, 92 to 147 and 84 to 103 s a run at typical, slow_cold and fast_hot,
   with up to twelve simulations on the machine's 8 cores (extracted array, ``signoff sim
   signoff/alec.toml linearity --samples 30`` on commit e2c0fc1).

Linearity operating point lost at fast_hot with the larger core
   In the clean-clone ``.ci/run`` of commit 33ebfdc the linearity deck of fast_hot sample 15 failed
   its operating point with the KLU solver, after dynamic gmin stepping, true gmin stepping, source
   stepping and the transient operating point had all failed. With the default sparse solver the
   same deck reached the running state through dynamic gmin stepping and ran its whole record in
   191 s with eight other simulations on the machine (run by hand from the deck that signoff
   wrote). The deck now uses the default solver.

   The sparse solver cost about a quarter more CPU. With KLU and gmin=1e-11 the operating point of
   all 90 samples solved, those of slow_cold and typical through dynamic gmin stepping (op-only
   copies of the deck, ``signoff sim signoff/alec.toml linearity --samples 30`` on a scratch copy
   of commit 1100e43). Whole records of fast_hot samples 14 and 15 and slow_cold sample 1 then took
   145, 145 and 151 CPU-s against 179, 190 and 201 on the sparse solver at the default gmin, run side
   by side, and dnl, inl and full scale moved by at most 0.00001 LSB, 0.00002 LSB and 0.01%,
   the held reading by at most 0.0005 LSB (decks that ``signoff sim`` wrote, run by hand,
   extracted array). The deck runs KLU at gmin=1e-11. A largest step of 2 us in place of 1 us
   saved 2 to 5 s more on the same three samples (143, 142 and 145 CPU-s), with dnl, inl and full
   scale unchanged to the printed digits and the held reading within 0.0004 LSB of the 1 us run,
   since the 24 us holds are the only stretches where the step grows that far; the deck takes it.

Linearity operating point lost at slow_cold with the 32 and 128 unit npn pair
   In the clean-clone ``.ci/run`` of commit 2e5fc0d the linearity decks of slow_cold samples 2, 7,
   17, 21 and 27 failed their operating point on KLU after dynamic gmin stepping, true gmin
   stepping, source stepping and the transient operating point, with a singular matrix reported on
   an inner node of the extracted array. The same decks with itl1=500 and itl2=500 reach the running
   state (``ta`` at 0.714 to 0.716 V), as do typical sample 1, slow_cold sample 1 and fast_hot sample
   15 (operating points of the decks that signoff wrote, run again by hand). The default sparse
   solver also solved sample 2, at about a quarter more CPU in the transient, so the deck keeps KLU
   with the higher limits. All 30 slow_cold samples then ran, with ``fs_sigma`` at 1.21% and INL at
   most 0.421 LSB (``signoff sim signoff/alec.toml linearity --samples 30 --corner slow_cold`` on
   commit 3cf26c3, 14 minutes on 8 cores).

   Op-only copies of the deck for the 30 seeds of each corner (decks that signoff wrote on commit
   cbc81d0, run by hand) showed the same five slow_cold failures at the default limits and none at
   typical and fast_hot. Dynamic gmin stepping turns back there near gmin=8.8e-9. With itl2=200
   alone seed 15 failed instead, and with itl2=400 alone all 90 solved through gmin stepping, each
   at the same operating point to eight digits, in 15 to 45 s against 7 to 8 s. A 30-sample
   slow_cold run at itl2=400 alone also ran every sample, at 128 to 159 s a run, with ``fs_sigma``
   at 1.21% (``signoff sim`` on commit cf465b0).

Code steps through behavioural sources stalled the solver
   Lines made by behavioural sources from the time, with a floor function inside, stopped with
   "timestep too small" after 30 to 200 codes, whatever the tolerances. PWL sources with a
   breakpoint at every edge run through all codes.

Laser node slews at the first unit
   Stepping from code 0 to code 1 in 60 ns read code 1 0.17 LSB low, because the laser node falls
   1.6 V from the rail with only 10 uA to discharge about 1.5 pF. The sweep starts at code 1 from
   its operating point and reads code 0 last, after a 2 us hold.

Drawn unit array
----------------

Drain tracks bowed the linearity sweep
   With the first drawing in the whole circuit, ``signoff sim signoff/alec.toml linearity --corner
   typical --samples 0`` gave an INL of 0.216 LSB on the extracted array against 0.046 LSB on the
   schematic, a smooth bow with full scale 5.5 uA low, while the static segments bench showed none.
   Every row's Metal4 drain tracks crossed the sink gates and one of them lay over the ``vgn`` line,
   which coupled 92 fF from the segment nodes onto ``vgn``. As the sweep turns segments on, their
   nodes fall by about 1.5 V and pull ``vgn`` down, and R_f restores it only with a time constant of
   about 200 us, far longer than the 15 us sweep. A ``vss`` shield on Metal4 now covers each gate
   line, and the ``vss`` column lines on Metal3 are widened over the gates. The coupling fell to
   30 fF and the INL of the same run to 0.094 LSB.

Drawing broke at the wider cascode
   With the cascode at 8/1.5 um, ``signoff run signoff/alec_sinks.toml --only drc,lvs -j 2`` found
   errors under nine DRC rules, and LVS found ``vgn`` and ``vcn`` shorted to ``vss``. The script had
   taken the 4 um cascode for granted in two places. The sink and the cascode share their middle
   diffusion, and once the widths differ the two PCells space their contacts 0.37 and 0.35 um apart,
   so the contacts of the shared strip overlapped into bars (Cnt.b, CntB.h1), and the end of the sink
   gate stood 0.04 um from the taller cascode diffusion (Gat.d). The row pitch was also taken from the
   highest drain track, which lies above the cascode gate line only while the cascode is short. At
   8 um all 16 tracks fit between the two gate lines, so the cascode gate line of one row ran into the
   sink gate line of the next, and their shields and vias merged (M1.b, M4.b, M4.e, V3.a, V3.c1,
   M3.c1). The shared strip now takes the cascode's contacts only, a cascode wider than the sink is
   moved 0.03 um clear of the sink gate, and the row pitch clears the cascode gate line by 0.7 um as
   well as the last track. The drain stubs of the ring dummies reach up to their via on the cascode
   shield. DRC and LVS then passed at 8/1.5 um and at 4/0.5, 4/2, 5.3/1, 6/2, 8/0.5 and 8/2 um, and
   at 4/0.5 um the array is the same 111.8 x 171.9 um as before.

Dummy units with a floating node
   The 83 dummy units held their gates, drains and sources on ``vss``, but the node between sink and
   cascode floated, so LVS kept them as devices and every bench of ``signoff/alec.toml`` carried 166
   devices that conduct nothing. A netlist without them was refused by ``signoff sim`` as not an
   extraction of the array (510 devices in the layout, 648 in the schematic). Each dummy now ties
   that node to its source on Metal1 as well, and the schematic's dummy has every terminal on
   ``vss``, so LVS drops them as shorted devices and ``alec/netlist.py`` leaves them out of
   ``build/netlists/alec_sinks.spice``. A linearity run at typical then took 120 s against 129 s
   with them, with the output current within 0.1 uA at every point (the same deck run twice side by
   side, ngspice alone).

Drawn reference core
--------------------

Self-heating came back with the extracted core
   With the core's first drawing in the whole circuit, the start-up, restart, power-off and
   late-``vddl`` benches stopped at slow_cold with "Transient op failed, timestep too small" and
   singular matrices at the internal base nodes of the npn13G2 units (``signoff sim
   signoff/alec.toml startup restart power_off late_vddl --corner slow_cold`` on commit acb518f).
   Magic's netlist gives each npn13G2 its emitter count and nothing else, so every unit took the
   kit's default ``selft=1`` and its thermal node, which stalls the solver at zero current in the
   cold. ``make core`` now writes the netlist that both configurations name as ``extracted``:
   Magic's extraction with ``selft=0`` added to each npn13G2, as the schematic has it. At under 3 uW
   a unit the devices heat by less than 0.05 K.

Extracted core slowed every bench
   The clean-clone ``.ci/run`` of commit db08d35 ended SIGNOFF PASS on all three configurations but
   took 3317 s, with linearity runs of 163 to 220 s against 98 to 162 s on the schematic core. One
   typical linearity run at a time, three on the machine, took 111 s on the schematic core and
   144 s on the extracted one, with the same 4290 time points. Leaving out the 80 shorted dummies
   (56 npn13G2, the MOS and resistor end dummies) brought it to 128 s and the core's reference
   sweep from 5.8 to 4.6 s for four settings. Merging the parallel MOS fingers gave 129 s and was
   not kept. ``alec/netlist.py`` leaves the dummies out of the simulated netlist, as LVS does.

Planted faults lost to the kit's PCell library
   In the clean-clone ``.ci/run`` of commit 2f7d81c the builds of ``q2_as_q1`` and
   ``r1_lines_exchanged``, which redraw the core side by side, failed inside KLayout with
   "No such file or directory: '/tmp/NoFillerStack_code_pre.py'" and a null cell in ``copy_tree``,
   so the two faults counted as not caught. At every start the kit's PCell library writes each
   PCell module, preprocessed, to a file of fixed name in the temporary folder, imports it and
   deletes it, so two KLayout runs that start together remove each other's files. Every KLayout run
   of the drawing scripts now gets a temporary folder of its own (``TMPDIR``). Four drawings of the
   core side by side, with the old and with the new script, all passed, so the failure was not
   reproduced by hand.

PMOS units too tall for the latch-up rule
   A single 48 um finger of each gate-line unit failed LU.a of the kit's deck, which wants every P+
   point within 20 um of an NWell tie. Each unit is two 24 um fingers in two stacked halves, with a
   tie line below, between and above them.

Switch bodies on a floating substrate
   With the ``ptap1`` ties of the segment switches inside the thick-oxide marker, Magic read the tie
   as plain diffusion and LVS found the switch bodies on a net of their own. The marker now covers
   each group of switches and stops short of its tie.

Resistor strips of unequal length
   Strips 0.3 um apart share their salicide block and implant, which put the head of a shorter strip
   too close to the block of its longer neighbour (Sal.d, Sal.e). Where the length changes the gap
   is 0.82 um.

Strip heads in the resistor values
   A piece drawn as strips in series gains a head for each strip, 70 Ohm on rppd and 53 Ohm on
   3 um rhigh. On R2's 62 kOhm remainder in twelve strips that is 1.35%, more than the 1% within
   which LVS compares the summed length. The schematic therefore holds each piece as its strips, and
   each strip length is (value / strips - head) / (Ohm per um), so the piece keeps its value at 27 C
   typical. The heads do not follow the sheet corners as the body does, so ``iref`` moved by
   -0.078% at fast_hot in the top setting and the slopes by at most 0.0009 %/K (``signoff sim
   signoff/alec.toml reference --samples 0 --at tc=0,1,2,3`` on the schematic before and after).

Drawn bias block
----------------

Filter caps turned over for the vgn shield
   The schematic had ``vgn`` and ``vcn`` on the top plates of the cap_cmim units, and the top plate
   is TopMetal1, the highest metal of the block, so ``vgn`` would have had nothing above it. Every
   cap now has ``vss`` on its top plate, listed first in ``spice/alec_bias.sp`` because LVS compares
   the top plate first. The ``vgn`` plates form one Metal5 sheet between ``vss`` stripes on Metal4
   and the ``vss`` TopMetal1 sheet, inside a ``vss`` ring on Metal5. The model is the same in both
   orientations apart from its 55 mOhm in series with the top plate. The sheet adds 4.8 pF of wiring
   to ``vss`` on ``vgn`` (Magic), 4.7% of C_f, which lowers the filter corner by about as much.

First drawing failed two DRC rules
   The drain riser of the bypass switch across R_f ended 0.15 um from the ``vss`` line beside
   ``vgn`` (M2.b), because the 1 um switch stood only 0.3 um below the strip heads. It now sits
   0.6 um lower. The Metal4 shield stripes were spread evenly over the block's width, which put
   their edges off the 5 nm grid, so their pitch is rounded down to 10 nm.

TopMetal1 gap beside the C_f block
   The block was rearranged to 376.6 x 233.4 um, with the ``vcn`` caps, the strips and the
   transistors in a column beside the C_f block instead of in a row below it. The first drawing of
   it left 0.6 um between the TopMetal1 of the C_f block and that of the ``vcn`` caps (TM1.b asks
   for 1.64 um). One TopMetal1 piece now joins the two over the full height of the ``vcn`` caps and
   also covers the Metal5 lead from the ``vgn`` stack into the sheet.

Restart stopped with the first bias drawing
   With the first drawing of the bias block extracted and the array without its dummies, the
   restart from zero current at typical stopped 7.2 us in on a step-size collapse in one npn13G2
   unit of the core. The same deck passed with either change alone, and with the present drawing,
   so the 30 ns largest step left little margin. The restart deck now takes 25 ns in both
   transients, which passed on the failing netlist (12.83 and 8.96 us) and moved no reading at the
   three corners by more than 0.001 us, at about 10% more run time.

Benches and measurements
------------------------

Full-scale split group on schematic names
   With the bias block extracted, the group "bias cascode line" of ``make fs-split`` still looked for
   the schematic names ``xmct``, ``xmcb`` and ``xmby*``, found none and printed a spread of 0.00%
   as if measured. It now takes the block's MOS devices by model, and a group that matches no
   device stops the run.

Table current density does not scale to wide devices in weak inversion
   A gm/ID table made at W = 10 um predicted 11.7 uA for a 160 um, 8-finger NMOS at gm/ID of 20,
   and the device gave 10.6 uA. The tables set the first size, and the core pair's width was then
   set by simulation. The table test uses widths near the table's own.

Running-window check too narrow for mismatch
   The first check held the drop across R1 within 0.8 to 1.2 times VT ln 4. In the 90 mismatch runs
   of the linearity bench, 9 runs of five seeds failed it with the core running normally (for
   example 1.27 at typical, with ``ta`` at 0.709 V), because the npn13G2 mismatch moves the drop by
   several millivolts. The window is now 0.6 to 1.6, which still rejects the zero-current and
   resistor-only states, where the drop is near zero, and decks with code 255 also hold full scale
   between 1.8 and 3.3 mA, which rejects a low-current solution that the drop alone cannot show.

Low-state fault voided its runs instead of failing a row
   The planted fault that draws Q2 with four units like Q1 leaves the core on its VBE-over-resistor
   current, 1.55 mA of full scale at typical. The tempco deck printed its error line at all three
   corners, which voided the runs, and signoff counts a voided row as an error rather than as a
   row that the fault moved from pass to fail (``.ci/run`` on a clean clone of commit 97b968b). The
   tempco deck now counts the points of its sweep that lie outside the running window and prints
   them as ``window_misses`` for the project row ``core_window`` (at most 0). The fault gives 26 of
   26 points there, and the fault's entry names that row. The other decks still void their runs.

Operating point lost at slow_cold with mismatch
   Ten of the 30 slow_cold mismatch runs of the linearity bench failed their initial operating
   point, as gmin stepping, source stepping and the transient operating point all failed. With a
   ``.nodeset`` of the core's running state (``benches/core_nodeset.inc``) the operating point
   converges through dynamic gmin stepping.

Running-state nodeset broke the start-up transient
   With the nodeset included in the startup bench as well, the start-up transient at slow_cold
   stopped with "timestep too small" at 8.6 us, because the nodeset also seeds the transient's
   starting point at zero supply. The startup and restart benches, which start from zero supply or
   from a held dead state, leave the nodeset out. Without it the start-up transient at fast_hot then
   stopped at 4.9 us on a logic line, a step-size collapse that a 0.1 fF shunt on every node, the
   default reltol, trapezoidal integration or the KLU solver each removed. The bench uses KLU, and
   its three corners were run again before the change was taken.

Code-0 power-ups stalled at slow_cold with the larger core
   In the same ``.ci/run`` the startup deck at slow_cold stopped with "timestep too small" in Q1's
   npn13G2 model 15.6 us into the power-up at code 0 with ``vddl`` absent, and the run was voided, so
   the flat rows of that deck had no value there. With a largest step of 20 ns in the three code-0
   power-ups in place of 50 ns the deck ran through at slow_cold (0.46, 0.46 and 0.27 uA with
   ``vddl`` absent, late and first), and so did the KLU solver, which the notes above show stalling
   other corners. The deck now takes 20 ns (decks that signoff wrote, run by hand).

Start-up run near the 30-minute time-out
   In the flat setting the startup deck ran the 10 us power-up at code 255 and then the three
   power-ups at code 0 at a 20 ns largest step, one after another. At slow_cold the whole run took
   1454 s with seven to eleven simulations on the machine's 8 cores (``signoff sim
   signoff/alec.toml startup --corner slow_cold`` on commit 1100e43), close to the 30 minutes a run
   may take, and in the clean-clone .ci/run of commit 313ed00 all three flat runs timed out. The
   code-0 power-ups are now the ``power_off`` deck, one case a run (``off_case`` 1, 2 and 3 for
   ``vddl`` absent, 100 us late and first), so the three records run side by side; at slow_cold
   they read 0.46192, 0.46192 and 0.26659 uA as before the split.

   Each of these runs took about 270 s at a 20 ns largest step (clean-clone .ci/run of commit
   7a5c6ad). At gmin=1e-11, the fix of the late-vddl run above, a 50 ns step runs all nine cases
   through in about 140 s each, and the readings move by at most 0.019 uA (0.267 to 0.248 uA at
   slow_cold with ``vddl`` first; the others by at most 0.005 uA), against the row's 10 uA
   (``signoff sim signoff/alec.toml power_off --corner typical,slow_cold,fast_hot`` on a copy of
   commit 7a5c6ad with the change). The deck now takes 50 ns at gmin=1e-11.

Power-up stalled at the start-up's release in the 10 setting
   ``make track`` on commit 3d4ea4d voided the startup run at slow_cold in the 10 setting: the
   10 us power-up stopped with "timestep too small" in Q1's npn13G2 model 15.38 us into the ramp,
   at the same time with a 50 ns largest step and with gmin=1e-11. A trapezoidal run shows the
   start-up's comparison node stepping down by 26 mV within about 10 ns there, as its hysteresis
   current switches off on release. With trtol=1 in place of the default 7 the first 60 us of
   the power-up ran through in all twelve corner and setting cases (decks that signoff wrote,
   run by hand), and a whole typical run in the 11 setting took 326 s of CPU against 294 s with
   the same figures (settling 15.8585 against 15.8588 us, overshoot 0.275% in both). With trtol=1
   for the whole deck, the three code-0 power-ups at a 20 ns largest step outran the 30-minute
   time-out at all three corners in the clean-clone .ci/run of commit 313ed00, on a machine loaded
   near 11 on 8 cores, so the deck now sets trtol=1 for the 10 us power-up only.

Late-vddl power-up stalled at slow_cold with the 320/2 um pair
   With the 320/2 um NMOS pair, the startup deck's run with ``vddl`` 1 ms late stopped with
   "timestep too small" at slow_cold in every rising setting: in Q1's npn13G2 model 2.2 us into
   the ramp in the 01 and 10 settings (``make track`` on commit fdd4cca) and in the start-up's
   comparison diode 21.0 us in, as the start-up released the core, in the 11 setting
   (``signoff sim signoff/alec.toml startup --corner slow_cold`` on commit 1100e43). That run took a
   1 us largest step. trtol=1 stopped at the same time at slow_cold and stopped the typical run at
   1.5 us, and a 0.5 pF capacitor on the comparison node only moved the stop to Q1 at 20.3 us. With a
   200 ns largest step the run goes through at slow_cold in the 01, 10 and 11 settings (2.2, 2.7
   and 3.1 us from ``vddl`` at 1.08 V to full scale within 1%) and in the 11 setting at typical
   and fast_hot (0 and 0.5 us), at about 180 to 215 CPU-s a run with ten other simulations on the
   machine (decks that signoff wrote, run by hand with the 10 us power-up cut to 20 ns). In the
   whole deck, however, the typical run in the 11 setting then stopped in Q1 13.5 us in, after the
   10 us power-up before it had run through (``signoff sim signoff/alec.toml startup --corner
   typical`` on commit 22a753d); itl4=100 did not help, and neither did it at slow_cold with a 1 us
   step. With gmin=1e-11 set for that run alone, the whole deck runs through at typical and
   slow_cold in the 11 setting, with trtol=1 or without, and reads 0 and 3.1 us (decks of those
   runs, by hand, 435 to 473 CPU-s a run with four simulations on the machine). The run now takes
   a 200 ns largest step at gmin=1e-11. The vddl-absent state it starts in is the one that the
   ``power_off`` deck holds to a 20 ns step, and the notes above show that run stalling at 50 ns.

   ``make track`` on commit a4078bd then voided the startup runs at slow_cold in the 01 and 10
   settings: at gmin=1e-11 their late-vddl power-up stopped 21.6 us in, on ``sa`` and in Q1, where
   at the default gmin it had run through (``make track`` on commit abe8b4d). The stops do not come
   from the 10 us power-up before it in the same ngspice run: a deck with the late-vddl run alone
   (op, then the run) stops at typical in the 11 setting at the default gmin and at slow_cold in
   the 01 and 10 settings at gmin=1e-11, each at the same time as in the whole deck, and passes the
   other cases (``signoff sim`` of such a deck at the three corners and settings 01, 10 and 11, on
   a branch of commit a4078bd). Before ``vddl`` arrives the circuit is the same in every setting,
   since the setting lines follow ``vddl``, but the switch gates are seeded per setting at the zero
   supply start, so each setting takes its own path. The ``power_off`` deck runs the same
   vddl-absent state through at a 50 ns step and gmin=1e-11 in all nine cases. The late run alone
   in a deck of its own at that step ran all nine cases through, with 0 / 2.3 / 0.2, 0 / 2.9 / 0.9
   and 0 / 3.3 / 1.25 us at typical / slow_cold / fast_hot in the settings 01, 10 and 11
   (``signoff sim`` on a branch of commit a4078bd), but took 685 to 727 s a run with eight
   simulations on the machine, about four times the 200 ns run.

   The stops can be reproduced in the first 40 us of the run, at its full length so that the first
   step is the same, in about 30 s (``stop when time > 40u`` in decks that ``signoff sim`` wrote,
   run by hand). At 200 ns and gmin=1e-11 the runs at slow_cold in the 01 and 10 settings each went
   through the first 40 us with trtol=1, with gmin=1e-12, with trapezoidal integration, and with a
   150 ns or 100 ns step. Run whole, trtol=1 ran all nine cases through at 170 to 184 CPU-s a run
   with eight simulations on the machine, reading 0 / 2.22 / 0.2, 0 / 2.70 / 0.8 and 0 / 3.10 / 1.2
   us, within 0.2 us (one 200 ns step) of the 50 ns figures; the 150 ns step ran the seven cases it
   finished through at 216 to 238 CPU-s. The late-vddl run is now the ``late_vddl`` deck of its own,
   at a 200 ns step with gmin=1e-11 and trtol=1, so it runs beside the 10 us power-up and not after
   it (``signoff sim signoff/alec.toml late_vddl --corner typical,slow_cold,fast_hot --at tc=1,2,3``
   on commit e4f19dd: the same nine figures).

Start-up transient stalled with the extracted array
   With the extracted array in place the start-up transient at slow_cold stopped with "timestep
   too small" in Q1's npn13G2 model 8.6 us into the ramp, with the deck as it was before the ramp
   parameter too, while the same deck on the schematic array settled in 29.3 us. With trapezoidal
   integration and a largest step of 50 ns in the startup deck alone the extracted run settles in
   29.3 us as well, with an overshoot of 10.9% against 11.3% on the schematic
   (``signoff sim signoff/alec.toml startup --corner slow_cold``).

Restart deck at twice the CPU of its step
   After the restart transient stopped at 50 ns at the crossing ff, 3.6 V, -40 C (R19, commit
   0d5a4be), both of the deck's transients took a 20 ns largest step, and a run took 500 to 586 s
   in the clean-clone .ci/run of commit 7a5c6ad. With the present core and gmin=1e-11 for the low
   state, a 50 ns step runs both transients through at the three corners in 244 to 318 s, and the
   recovery times move by at most 0.003 us (20.207 and 13.236 us at slow_cold against 20.205 and
   13.235; ``signoff sim signoff/alec.toml restart --corner typical,slow_cold,fast_hot`` on a copy of
   commit 0475836 with the change). The deck then took 50 ns.

   ``make crossings`` on commit 6a3d946 then voided the restart run at ff, 3.6 V, -40 C: the
   zero-current run stopped in Q1 5.8 us in, and the held low-state operating point failed at
   gmin=1e-11. Decks that signoff wrote, run by hand at the seven corners and crossings: the
   zero-current run went through everywhere at 20 and 30 ns, stopped at ss, 3.0 V, -40 C with fast
   passives at 40 ns, and stopped there too with trapezoidal integration at 50 ns; gmin=1e-11 for it
   started the core running at fast_hot, at ff, 3.0 V, 85 C and at ff, 3.6 V, 85 C with slow
   passives. A rerun at 20 ns after a stop recovered the run, but signoff voids a run whose log
   holds a step-size collapse, so the step is fixed. For the low state gmin=1e-10 started the core
   running at typical, and gmin=2e-11 and 3e-11 stopped at ff, 3.6 V, -40 C, while gmin=5e-11 holds
   it at both. The deck now takes 30 ns for the zero-current run, within 0.005 us of the 20 ns
   readings at all seven corners (9.1698 against 9.1701 us at ff, 3.6 V, -40 C), and gmin=5e-11 for
   the low state, which moves its readings by at most 0.06 us (8.8425 against 8.8985 us at typical).
   ``signoff sim crossings/alec_crossings.toml restart`` at the seven corners then ran every case
   through, reading 8.70 to 20.20 us from zero current and 6.56 to 13.20 us from the low state, at
   about 255 CPU-s a run against 229 s at 50 ns.

Restart from the low state began in the running state
   With the 48/12 um core PMOS units and the 640/2 um NMOS pair, the restart deck at typical
   printed no recovery time from the low state (``signoff sim signoff/alec.toml restart`` on the
   merge of those sizes): its output began at 2523 uA. The operating point with the low state held
   by ``.ic`` failed every gmin and source stepping, and ngspice then fell back to its transient
   operating point, which ignores ``.ic``, so the core started running. At gmin=1e-11 the held
   operating point solves at the three corners (1.29 uA, 3.9e-5 uA and 31.6 uA at typical,
   slow_cold and fast_hot, against 1.31, 3.9e-5 and 31.8 uA before the change), while
   gminsteps=100 lost slow_cold and fast_hot instead (decks that signoff wrote, run by hand). With
   gmin=1e-11 for the whole deck, however, the held operating point of the zero-current state fell
   back to the transient operating point at fast_hot and failed at typical (clean-clone .ci/run of
   commit 313ed00), so the deck now sets gmin=1e-11 after the reset for the low state only. Run by
   hand on the decks of that run, both states are then held at the three corners (6.6e-5, 3.9e-5
   and 0.052 uA at the start from zero current, 1.29, 3.9e-5 and 31.6 uA from the low state). A run
   whose transient does not begin below a tenth of full scale is voided.

   signoff notes that an operating point of the restart bench converged only through ngspice's
   transient fallback. In the clean-clone .ci/run of commit 37b6395 that is the running-state point
   at typical, which the deck solves ahead of both transients without the nodeset of the other
   benches: gmin and source stepping fail there and the transient operating point finishes. Its full
   scale passes the deck's ptat and running-window checks, and both transients end within 1% of it,
   so the point is taken; the clean-clone .ci/run of commit 4e3a34e printed the same note for the bench.

Low state lost again with the 32 and 128 unit npn pair
   With Q1 and Q2 at 32 and 128 units the restart deck at typical printed no recovery time from the
   low state (``signoff sim signoff/alec.toml restart`` on commit bdfc06c). Its held operating point
   failed gmin and source stepping at gmin=5e-11, and the transient operating point, which drops the
   ``.ic``, started the core running at 2504 uA. On decks that signoff wrote, run by hand for the
   first 0.5 us, gmin=3e-11, 4e-11 and 1e-10 held the point at typical while 1e-11, 2e-11, 6e-11 and
   7e-11 did not, nor did gminfactor=3, gminsteps=10, srcsteps=10 or itl1=300. Only source stepping
   reached the point, and with itl2=200 (200 Newton iterations a source step in place of 50) it held
   at all seven corners and crossings, at the default gmin or at 5e-11. The crossing runs of the
   same commit (``signoff sim crossings/alec_crossings.toml restart``) then stopped the low-state
   transient at ss, 3.0 V, -40 C with fast passives on a step-size collapse on the core's ``sa`` node
   5.64 us in. Largest steps of 20, 30 and 40 ns and trtol=1 ran that case through (first 30 us, by
   hand), so the low-state run takes the 30 ns of the zero-current run. With both changes the seven
   corners and crossings ran through (commit c6f9eb1).

   On the merge with the switched R1 (commit 7dad770) the held low state at ff, 3.6 V, -40 C failed
   again at itl2=200, and ngspice's transient operating point stopped with "timestep too small",
   which voided the run. Dynamic gmin stepping turns back there near gmin=4e-9, because the held
   point has the start-up running at gmin=1e-8 and dead at the default gmin, and source stepping
   stopped at 58% of the supplies. The restart deck was also the only one without the
   nodeset of the setting switch gates (``tc_nodeset.inc``), which sit at the same levels in every
   state. With that nodeset every held point of the deck solves through gmin stepping at the seven
   corners and crossings except the low state at ff, 3.6 V, -40 C, which source stepping reaches
   with itl2=200 (at the default 50 iterations it held there as well, by hand). The running-state
   point at typical, which the transient fallback solved before, also solves through gmin stepping
   now. ``signoff sim`` of the restart bench at the three corners and at the four other crossings
   (commit 953cb4c) read 12.24, 19.75 and 8.59 us from zero current and 8.58, 12.86 and 6.96 us from
   the low state at typical, slow_cold and fast_hot, and 8.97 to 13.30 and 6.47 to 9.08 us at the
   crossings, at 315 to 405 s a run with up to eight simulations on the machine. The held low state
   at that crossing still depends on the path of source stepping, so every change of the core must
   be followed by the restart crossings.

Setting change read after its own reset
   A rework of the ``track_switch`` control block read the starting setting after the first
   ``reset``. ``.csparam`` values are evaluated again at each reset from the altered ``tc``, so the
   whole record ran in the new setting, and the three rows read met with no change in the record
   (``signoff sim signoff/alec.toml track_switch --corner slow_cold,fast_hot`` on an uncommitted
   edit). Both settings are now read before the first reset, and the deck reads the switch gates
   10 us into the record, 10 us before the change back and 10 us before its end, and voids the run
   unless they show the starting setting, the new one and the starting one again.

System transient stalled at fast_hot with the larger core
   With the 48/12 um core PMOS units and the 640/2 um NMOS pair, the system bench at fast_hot
   stopped with "timestep too small" in the bench laser's diode 15.02 us into its record
   (clean-clone .ci/run of commit 313ed00), which voids ``function_fs``, ``function_codes`` and
   ``step_settle`` there. trtol=1 stops at the same time (the deck of that run, by hand). With the
   pair at 320/2 or 160/2 um in the same deck, the first 25 us, past the start-up's release, run
   through, so the pair is now 320/2 um.

Break-before-make gap read as zero in a 4 ms record
   The first overlap check of the ``track_switch`` deck measured each switch pair's gap with
   ``meas ... when``, as the shifter's own bench does. At the change back, 2.07 ms into the
   record, it read 0 ns at fast_hot, where the saved waveforms showed a gap of 0.32 ns. A ``meas``
   result is kept to seven significant digits, which is 1 ns at 2 ms. The deck now prints the
   highest voltage that both gates of a segment hold at once, which needs no time reading: 0.029
   and 0.122 V at slow_cold and fast_hot, and 2.2 and 2.7 V with the make-before-break shifter of
   the planted fault (``signoff sim signoff/alec.toml track_switch`` on commit 29f1200).

Level shifter bench at 235 s a run
   With a 20 ps step over a 6 us record, the ``tcshift`` bench took about 235 s a corner once a row
   made it part of every run. Its input edges now come at 0.5 and 1 us in a 1.5 us record with a
   0.1 ns largest step, and it takes about 11 s. The gaps moved by at most 9 ps against the long
   run (0.433 / 0.431, 0.514 / 0.519 and 0.368 / 0.362 ns at typical, slow_cold and fast_hot,
   ``signoff sim signoff/alec.toml tcshift`` on commit 81b9428).

Quiescent-current power-up stalled at slow_cold with the larger npn pair
   With the 32 and 128 unit npn13G2 pair the ``iq`` transient stopped with "timestep too small" in
   Q1 about 21 us into the supply ramp at slow_cold, in the flat and top settings. The deck now
   sets trtol=1, as the start-up deck does, which takes the step down ahead of the start-up's
   release. It then runs through at slow_cold (69.5 uA) and reads 77.96 uA at typical as before
   (``signoff sim signoff/alec.toml iq --corner slow_cold,typical`` on the circuit of commit a94ea1d).
   The ``iq`` row is held at typical alone, so CI does not run the slow_cold case.

Inner node names of a port
   The running-window check probed ``xdut.xcore.ta``, which does not exist because ``ta`` is a port
   of the core and takes the parent's net name. Benches probe ``xdut.ta``.

Vectors do not cross plots
   In the start-up and restart benches the operating-point current, kept as a vector, was not
   visible after the transient, so every settling measure failed. The value is kept as a string
   variable instead.

System bench too slow with an analog clock
   With the 50 MHz clock as an analog pulse into a bridge and a 1 ns print step, the system bench
   ran for more than 8 minutes. The clock is now digital (it only reaches the decoder), and the
   print step is 10 ns, which bounds the largest time step. The run then takes about 2 minutes.

Decoder flow
------------

Power grid did not fit the core
   At a core utilisation of 40% the platform's power grid stopped the floorplan with PDN-0185,
   as 52.9 um of width was too little for its TopMetal2 straps at a 13.6 um offset. At 25% the
   stock grid fits and the whole flow runs (``make flow``).

Model
-----

Gate filter read through the supply
   The first model bench drove the supply with an AC source and took the ratio of ``vgn`` to
   ``iref`` as the gate filter. At 1 MHz it read 1.31e-3 against 7.8e-4 for the 1.87 Mohm and
   108 pF of the filter, because the supply also reaches ``vgn`` through ``vcn`` and the array's
   gate-drain capacitance. Each filter is now driven by its own AC test current into its input node
   (``iref``, ``xbias.vcng``), one at a time, and reads 7.81e-4 at typical
   (``signoff sim signoff/alec.toml model --corner typical``).

Noise plot names shift after an ac analysis
   In a deck that ran ``ac`` twice ahead of ``noise``, ``setplot noise1`` failed, because ngspice
   named the first noise plot ``noise2``. A one-point noise run also leaves no integrated plot, so
   ``setplot previous`` after it lands on the operating point. The model decks run every noise
   analysis over several points and take ``setplot previous``.
