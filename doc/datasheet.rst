ALEC laser-bias current DAC
===========================

ALEC sets the bias current of one VCSEL lane on IHP SG13G2. It is an 8-bit current-steering sink
with a 10 uA step, so code 255 draws 2.55 mA through the laser from the 3.0 to 3.6 V supply into
`out`. The reference is a self-biased bandgap core with no op-amp, and the gate line of the sinks is
RC-filtered with a corner near 800 Hz, so the output noise at 1 MHz is that of the sinks
themselves. The code arrives on 1.2 V logic and is registered by a binary-to-thermometer decoder
on a 50 MHz clock. Every figure is untrimmed.

Block diagram
-------------

::

          vdd                                                          vdd
           |                                                            |
   alec_startup --> alec_core --iref 40 uA--> alec_bias                 laser (bench model)
      |  byp (timer) --------------------------^   |  vgn (R_f, C_f, bypass)   |
      |        tc1, tc0 --> alec_tcshift x2 --^    |  vcn (decoupled)          out
      |        (R1, R2 type ratio, h0 p0 h1 p1)    v                           |
   code[7:0], clk --> alec_decoder --t1..t15, b0..b3--> alec_lshift x19 --> alec_steer x19 <-- alec_sinks
                      (1.2 V)              alec_vddlok --^    (to vdd)      dump side to vdd   (255 units)

Operation
---------

Reference
   An npn13G2 pair at 1:4 emitter area (32 and 128 unit devices) is held at equal
   currents by matched, cascoded sg13_hv PMOS sources (48/12 um units) and a weak-inversion NMOS
   pair (320/2 um). The PTAT drop across R1 and the VBE-over-R2 currents of both branches add to a
   reference that is flat at 27 C in the setting 00. Four PMOS units copy it into `iref` (40 uA)
   and a fifth into `icas` (10 uA) for the cascode bias.

Temperature setting
   R1, R2a and R2b are each two switched segments and a fixed rppd remainder. A segment is an rppd
   piece and an rhigh piece of equal value at 27 C, one of them shorted by an sg13_hv switch, and
   segment 0 follows `tc0` and segment 1 `tc1` in all three resistors. rhigh has the more negative
   temperature coefficient, so the static pins make full scale rise with temperature by about
   0.05, 0.10 and 0.15 %/K in the settings 01, 10 and 11, with 00 flat. R1's rhigh share is about
   twice R2's, so the kit's sheet corners, which move rhigh against rppd, move the PTAT share
   against R2's own coefficient and the slope of each setting holds over the corners. Each switch
   pair is driven by an `alec_tcshift` level shifter on `vdd` with break-before-make outputs, and
   the shifters hold the flat setting while `vddl` is absent.

   .. list-table::
      :header-rows: 1

      * - ``tc1`` ``tc0``
        - rhigh share of R1 (8.79 kOhm)
        - rhigh share of R2 (110.6 kOhm)
        - Nominal slope
      * - 00
        - 0
        - 0
        - flat
      * - 01
        - 0.287
        - 0.136
        - +0.05 %/K
      * - 10
        - 0.539
        - 0.301
        - +0.10 %/K
      * - 11
        - 0.826
        - 0.437
        - +0.15 %/K

Start-up
   A comparator compares `ta` with a comparison diode of 64 npn13G2 units fed from `vdd`, and
   injects current into the core's gate line until Q1 carries about 10% of its branch current,
   releasing with hysteresis. A timer then holds `byp` high for about 385 us at slow_cold, which
   bypasses both gate filters so the output settles within the 200 us of the specification after a
   supply ramp. The comparator acts only on a core that is nearly dead, so after a disturbance that
   leaves the core running, above or below its operating point, full scale returns with the gate
   filter's time constant of about 200 us.

Bias and filters
   `iref` flows into four replica units, which stand in the middle row of the array inside its
   dummy ring. Their gate voltage reaches the sinks through R_f (rhigh, 1.87 MOhm) and C_f
   (twelve 8.4 pF cap_cmim devices plus the 7 pF of the sink gates and about 4.8 pF of the drawn
   block's wiring). The cascode gate `vcn` comes from `icas` into a cascode copy over a triode
   device, through a 140 kOhm rhigh and 12.6 pF of cap_cmim, which sets its pole near 90 kHz.
   The block is drawn with `vgn` between `vss` metal on every side, because it sits behind R_f.

Array
   The 255 units of 10 uA (an sg13_hv NMOS sink of 4/2 um under an 8/1.5 um cascode) form fifteen
   thermometer segments of 16 units and binary segments of 8, 4, 2 and 1. Each segment's pair of
   steering switches sends its current to `out` or to `vdd`, driven by a level shifter from the
   1.2 V lines. The units are drawn in a common-centroid map inside a ring of dummies.

Power-up
   While `vddl` is below about 0.9 V, `alec_vddlok` forces every steering pair to its dump side,
   and the decoder's reset is asserted asynchronously, so the laser sees no code before the logic
   is up.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Description
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
     - analog supply and return of the dump side
   * - ``vddl``
     - supply
     - 1.08 to 1.32 V
     - logic supply of the level-shifter inputs
   * - ``vss``
     - ground
     -
     -
   * - ``out``
     - output
     - 0.9 to 2.5 V
     - sink current into the laser cathode
   * - ``t1`` to ``t15``
     - input
     - ``vddl`` logic
     - thermometer lines of the upper nibble
   * - ``b0`` to ``b3``
     - input
     - ``vddl`` logic
     - binary lines of 1, 2, 4 and 8 units
   * - ``tc0``, ``tc1``
     - input
     - ``vddl`` logic, static
     - temperature setting of full scale, 00 flat

The decoder ``alec_decoder`` drives the nineteen lines.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - 50 MHz bench clock
   * - ``rst_n``
     - input
     - active-low reset, asserted asynchronously, released through two register stages
   * - ``code[7:0]``
     - input
     - DAC code, registered on the rising edge of ``clk``
   * - ``drive[18:0]``
     - output
     - ``drive[3:0]`` to ``b0`` to ``b3``, ``drive[3 + k]`` to ``tk``, registered

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply ``vdd``
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply ``vddl``
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Output node ``out``
     - 0.9
     -
     - 2.5
     - V
   * - Clock
     -
     - 50
     -
     - MHz

The three corners are typical (tt, 3.3 V, 27 C, ``vddl`` 1.2 V), slow_cold (ss, 3.0 V, -40 C, 1.08 V,
worst-case resistors, capacitors and bipolars) and fast_hot (ff, 3.6 V, 85 C, 1.32 V, best case).
The bench laser is a junction diode (0.3 pF of depletion capacitance at zero bias) in series with
50 Ohm from ``vdd`` to ``out``, with 1 pF from ``out`` to ``vdd``.

Electrical characteristics
--------------------------

Each row below is a row of the specification or of the project, with its least, typical and
greatest value over the three corners and, for rows with samples, over 30 fixed-seed mismatch
samples at each corner (2 for the model's yield). Typ is the typical corner's nominal run, or the
median of its samples. The whole-circuit rows simulate the schematic of every block with the
extracted layouts of ``alec_sinks``, ``alec_core`` and ``alec_bias`` (capacitance only) in place,
and the ``From`` column names the netlists of each row. The model rows come from
``alec/model.py`` with its parameters simulated at the same corner. The decoder rows come from its
RTL in Icarus and from the stock OpenROAD flow, which times its own slow and fast corners, so they
stand at the typical corner alone.

.. characteristics: generated by alec/datasheet.py from here to its end mark

Rows of ``signoff/alec.toml``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 40 8 8 8 7 15 12

   * - Row
     - Description
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - dnl
     - largest \|DNL\| over the 256 codes into the VCSEL load, in each of 30 fixed-seed mismatch samples
     - 0.0579
     - 0.132
     - 0.2497
     - LSB
     - at most 0.5
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - inl
     - largest \|INL\| against the end-point line, same sweeps as dnl
     - 0.09157
     - 0.1771
     - 0.4255
     - LSB
     - at most 1
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - noise
     - output current noise at 1 MHz, code 255, from .noise
     - 14.12
     - 16
     - 17.48
     - pA/rtHz
     - at most 30
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - tempco
     - largest departure of full scale from its own 27 C value over -40 to 85 C
     - 0.2185
     - 0.353
     - 0.6431
     - %
     - at most 3
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - compliance
     - change of full scale as the output node sweeps from 0.9 to 2.5 V
     - 0.1691
     - 0.1691
     - 0.188
     - LSB
     - at most 0.5
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - settle
     - from the start of a 10 us supply ramp until full scale stays within 1% of its final value
     - 15.52
     - 19.21
     - 26.99
     - us
     - at most 200
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - vce
     - highest collector-emitter voltage of any npn13G2 during and after the supply ramp
     - 0.5211
     - 0.6132
     - 0.7152
     - V
     - at most 1.5
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - iq
     - supply current with the array current excluded, taken from a transient
     - 77.95
     - 77.95
     - 77.95
     - uA
     - at most 200
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - function_typical
     - code 255 registered by the decoder on the 50 MHz clock, whole circuit into the VCSEL load
     - 2.544
     - 2.544
     - 2.544
     - mA
     - at least 2.4735, at most 2.6265
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - function_fs
     - untrimmed full scale within 20% of 2.55 mA at every corner
     - 2.278
     - 2.544
     - 2.846
     - mA
     - at least 2.04, at most 3.06
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - function_codes
     - stepped codes, each registered by the decoder, that land more than 1 LSB off the end-point line or step the wrong way
     - 0
     - 0
     - 0
     - 
     - at most 0
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - loop
     - how far the core loop gain stays below unity at every frequency
     - 5.151
     - 5.307
     - 5.452
     - dB
     - at least 3
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - model_noise
     - model output noise at code 255 and 1 MHz against transistor .noise at the same corner
     - 1.265
     - 1.265
     - 1.319
     - %
     - at most 15
     - model
   * - noise_integrated
     - output current noise integrated from 1 kHz to 20 MHz at code 255
     - 0.07664
     - 0.09714
     - 0.1229
     - uA rms
     - at most 0.2 (stretch)
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - model_yield
     - share of 2000 model draws with \|INL\| at most 1 LSB, the unit sigma taken from the 255 units of each mismatch run
     - 100
     - 100
     - 100
     - %
     - at least 99 (stretch)
     - model
   * - decoder_bench
     - mismatches of the registered outputs against the reference model
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL
   * - decoder_codes
     - codes whose registered outputs the bench compared
     - 256
     - 256
     - 256
     - 
     - at least 256
     - RTL
   * - decoder_reset
     - output bits unknown after reset
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL
   * - flow_routing
     - routing violations after the stock OpenROAD flow
     - 0
     - 0
     - 0
     - 
     - at most 0
     - routed decoder
   * - flow_setup
     - worst setup slack at the slow and fast corners, 50 MHz, 5% derate
     - 8.924
     - 8.924
     - 8.924
     - ns
     - at least 0
     - routed decoder
   * - flow_hold
     - worst hold slack at the slow and fast corners, 5% derate
     - 0.1759
     - 0.1759
     - 0.1759
     - ns
     - at least 0
     - routed decoder
   * - flow_derate
     - timing derate that the flow applied, early and late
     - 5
     - 5
     - 5
     - %
     - at least 5
     - routed decoder
   * - track_settle
     - from the start of a 10 us supply ramp until full scale stays within 1% of its final value, in the top setting
     - 15.17
     - 19.21
     - 27.38
     - us
     - at most 200
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_overshoot
     - how far the laser current rises above its operating-point value during the 10 us supply ramp at code 255, in the top setting
     - 0.1424
     - 0.2741
     - 0.5049
     - %
     - at most 10
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_vce
     - highest collector-emitter voltage of any npn13G2 during the start-up at code 255, in the top setting
     - 0.5292
     - 0.6132
     - 0.7103
     - V
     - at most 1.5
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_vddl_late
     - with vddl arriving 1 ms after vdd at code 255 in the top setting, from vddl reaching 1.08 V until full scale stays within 1% of its operating-point value
     - 0
     - 0
     - 3.226
     - us
     - at most 200
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - restart_dead
     - at steady supply, from all core currents held at zero, until full scale stays within 1% of its operating-point value
     - 8.999
     - 12.83
     - 20.7
     - us
     - at most 200
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - restart_low
     - at steady supply, released at once from a low state set as initial conditions (both branch tops at 0.5 V with the npns nearly off, pg 0.5 V below vdd, ng at 0.5 V), until full scale stays within 1% of its operating-point value
     - 7.206
     - 8.965
     - 13.59
     - us
     - at most 200
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - vddl_absent
     - highest laser current during power-up at code 0 with vddl absent
     - 0.1359
     - 0.2095
     - 0.4523
     - uA
     - at most 10
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - vddl_late
     - highest laser current during power-up at code 0 with vddl arriving 100 us after vdd
     - 0.1359
     - 0.2095
     - 0.4523
     - uA
     - at most 10
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - vddl_first
     - highest laser current during power-up at code 0 with vddl up before vdd
     - 0.09881
     - 0.1371
     - 0.2714
     - uA
     - at most 10
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - overshoot
     - how far the laser current rises above its operating-point value during the 10 us supply ramp at code 255
     - 0.1483
     - 0.2739
     - 0.4841
     - %
     - at most 10
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - fs_samples
     - end-point LSB of the linearity sweep in each of 30 fixed-seed mismatch samples, full scale between 2.04 and 3.06 mA
     - 8.64
     - 9.928
     - 11.35
     - uA
     - at least 8, at most 12
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - fs_sigma
     - sigma of the settled full scale over its mean across the 30 fixed-seed mismatch samples of the linearity sweep, as a fraction
     - 0.009886
     - 
     - 0.01002
     - 
     - at most 0.015
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - step_settle
     - time from a 0 to 255 or 255 to 0 code change until the laser current stays within 1 LSB of its final value
     - 0.02503
     - 0.02509
     - 0.02563
     - us
     - at most 1
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - linearity_hold
     - largest change of INL and DNL at codes 0, 1, 15, 16, 127, 128, 239, 240, 254 and 255 and their five adjacent pairs when read after 24 us holds instead of stepped, each set against its own end points
     - 0.03439
     - 0.03985
     - 0.05882
     - LSB
     - at most 0.1
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - core_window
     - points of the -40 to 85 C sweep at which the PTAT drop, the top of branch A or full scale lies outside the core's running window
     - 0
     - 0
     - 0
     - 
     - at most 0
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - noise_rf_share
     - share of the filter resistor's own noise in the output noise power at code 255 and 1 MHz
     - 0.9252
     - 1.508
     - 2.631
     - %
     - at most 10
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - noise_reference_share
     - share of the core and start-up noise in the output noise power at code 255 and 1 MHz
     - 0.08828
     - 0.1447
     - 0.2847
     - %
     - at most 10
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_slope
     - departure of the core's iref end-point slope, (I(85 C) - I(-40 C)) / (125 K x I(27 C)), from 0.05 %/K a setting step, in each of 30 fixed-seed mismatch samples
     - 8.565e-06
     - 0.001955
     - 0.01005
     - %/K
     - at most 0.025
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_fs27
     - change of full scale at 27 C in the top setting against the flat setting of the same run
     - -0.006935
     - -0.006935
     - -0.006935
     - %
     - at least -2, at most 2
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_line
     - largest departure of full scale in the top setting from the straight line through its -40 and 85 C values, in % of its 27 C value
     - 0.8114
     - 0.8358
     - 0.863
     - %
     - at most 1
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_noise
     - output current noise at 1 MHz, code 255, from .noise, in the top setting
     - 13.23
     - 16
     - 18.89
     - pA/rtHz
     - at most 30
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_compliance
     - change of full scale as the output node sweeps from 0.9 to 2.5 V, in the top setting
     - 0.1691
     - 0.1691
     - 0.2554
     - LSB
     - at most 0.5
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_compliance_samples
     - change of full scale as the output node sweeps from 0.9 to 2.5 V, in the top setting, in each of 30 fixed-seed mismatch samples
     - 0.243
     - 
     - 0.2705
     - LSB
     - at most 0.5
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_switch
     - at code 255, with tc changed from 00 to 11 and back, the longer of the two times from a change until the laser current stays within 1% of the new setting's operating-point value
     - 387.3
     - 
     - 959
     - us
     - at most 2000
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_switch_band
     - largest excursion of the laser current outside the band between the two settings' operating-point values widened by 1 LSB, while tc changes from 00 to 11 and back at code 255
     - 0
     - 
     - 0
     - LSB
     - at most 0
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_switch_byp
     - highest voltage of byp as a fraction of vdd while tc changes from 00 to 11 and back at code 255, where 0.1 lies below the bypass switch's threshold
     - 9.064e-05
     - 
     - 0.0002146
     - 
     - at most 0.1
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - track_switch_overlap
     - highest voltage that both switch gates of one core resistor segment hold at once while tc changes from 00 to 11 and back at code 255, where 0.3 V lies below the switch threshold at every corner
     - 0.04766
     - 
     - 0.133
     - V
     - at most 0.3
     - schematic, extracted alec_sinks, alec_bias and alec_core
   * - tcshift_gap
     - smaller break-before-make gap of the temperature-setting level shifter over its two input edges, from the falling output crossing 0.3 V until the other output crosses 0.3 V, loaded with the gates of its R2a, R2b and R1 segment switches and the wire. The bar of 0.02 ns is the run's print step, so a gap must be positive
     - 0.362
     - 0.431
     - 0.5143
     - ns
     - at least 0.02
     - schematic, extracted alec_sinks, alec_bias and alec_core

From .ci/run on a clean clone of commit 1f16b02.

Rows of ``signoff/alec_sinks.toml``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 40 8 8 8 7 15 12

   * - Row
     - Description
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - segments_inl
     - largest \|INL\| against the end-point line of the 256-code transfer built from the 19 segment currents of the extracted array, segment nodes held at their lowest full-scale voltage, in each of 30 fixed-seed mismatch samples
     - 0.1334
     - 0.239
     - 0.3834
     - LSB
     - at most 1
     - extracted alec_sinks

From .ci/run on a clean clone of commit 1f16b02.

Rows of ``signoff/alec_core.toml``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 40 8 8 8 7 15 12

   * - Row
     - Description
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - core_tempco
     - largest change of the extracted core's reference output current from its 27 C value over -40 to 85 C in the flat temperature setting, into a load held at the replica's gate voltage, in each of 30 fixed-seed mismatch samples
     - 0.1812
     - 0.2929
     - 0.7316
     - %
     - at most 3
     - extracted alec_core

From .ci/run on a clean clone of commit 1f16b02.

Rows of ``signoff/alec_bias.toml``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 40 8 8 8 7 15 12

   * - Row
     - Description
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - filter_noise
     - output current noise at 1 MHz of the 255 array units at full scale, biased through the extracted bias block from a noiseless reference current into the replica, from .noise
     - 14.71
     - 15.99
     - 16.75
     - pA/rtHz
     - at most 30
     - extracted alec_bias

From .ci/run on a clean clone of commit 1f16b02.

Temperature setting
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - ``tc1`` ``tc0``
     - Corner
     - Slope (%/K)
     - Full scale at -40 C (mA)
     - at 27 C (mA)
     - at 85 C (mA)
   * - 00
     - typical
     - 0.0022
     - 2.536
     - 2.545
     - 2.543
   * - 00
     - slow_cold
     - 0.0062
     - 2.281
     - 2.296
     - 2.299
   * - 00
     - fast_hot
     - -0.0007
     - 2.85
     - 2.854
     - 2.847
   * - 01
     - typical
     - 0.0513
     - 2.457
     - 2.545
     - 2.62
   * - 01
     - slow_cold
     - 0.0569
     - 2.146
     - 2.232
     - 2.305
   * - 01
     - fast_hot
     - 0.0458
     - 2.866
     - 2.958
     - 3.035
   * - 10
     - typical
     - 0.1023
     - 2.377
     - 2.545
     - 2.702
   * - 10
     - slow_cold
     - 0.1080
     - 2.021
     - 2.172
     - 2.314
   * - 10
     - fast_hot
     - 0.0963
     - 2.878
     - 3.069
     - 3.247
   * - 11
     - typical
     - 0.1527
     - 2.306
     - 2.545
     - 2.792
   * - 11
     - slow_cold
     - 0.1537
     - 1.917
     - 2.118
     - 2.324
   * - 11
     - fast_hot
     - 0.1534
     - 2.887
     - 3.187
     - 3.498

The slope is (I(85 C) - I(-40 C)) / (125 K x I(27 C)) from the dc temperature sweep of the tempco bench at code 255, on the schematic, extracted alec_sinks, alec_bias and alec_core; settings 00 and 11 from .ci/run on a clean clone of commit 1f16b02, and settings 01 and 10 from make track on commit a94ea1d.
The kit holds the temperature coefficient of each resistor type fixed over its corners, so the spread of the slope shown here leaves out the silicon spread of the coefficients themselves.

.. figure:: plots/fs_settings.png

   Full scale against temperature in the four settings at each corner, from the same runs.

.. end of characteristics

Typical performance
-------------------

The curves come from the runs of ``.ci/run`` on a clean clone of commit 1f16b02 (schematic with
the extracted array, core and bias block), drawn by ``make datasheet``. Each corner's nominal run is shown, and the
linearity plot is that of the worst of the 90 mismatch samples.

.. figure:: plots/fs_temperature.png

   Full scale against temperature at each corner (``tempco`` bench).

.. figure:: plots/noise_spectrum.png

   Output noise density at code 255 from .noise, with the 30 pA/rtHz limit at 1 MHz (``noise``
   bench).

.. figure:: plots/linearity_worst.png

   DNL and INL of the mismatch sample with the largest INL (``linearity`` bench).

.. figure:: plots/startup.png

   Laser current after a 10 us supply ramp at code 255, with ``vdd`` dotted (``startup`` bench).

.. figure:: plots/fs_output_voltage.png

   Full scale against the voltage of ``out`` (``compliance`` bench).

.. figure:: alec_sinks_layout.png

   Drawn unit array ``alec_sinks``, 132.3 x 183.3 um (24,252 um2, ``make gds``), with the row of
   the four replica units between its two halves.

.. figure:: alec_core_layout.png

   Drawn reference core ``alec_core``, 161.5 x 225.5 um (36,416 um2, ``make gds``), with the npn13G2
   square at the bottom, the resistor strips and their switches in the middle and the MOS rows with
   the dominant-pole capacitor at the top.

.. figure:: alec_bias_layout.png

   Drawn bias block ``alec_bias``, 376.6 x 233.4 um (87,898 um2, ``make gds``), with the twelve C_f
   units at the left, the ``vcn`` capacitors at the right over the resistor strips, the bypass
   switches and the cascode bias.

Verification
------------

That run ended SIGNOFF PASS on ``signoff/alec.toml``, on ``signoff/alec_sinks.toml``, the drawn
array's own configuration, on ``signoff/alec_core.toml``, the drawn core's, and on
``signoff/alec_bias.toml``, the drawn bias block's, each of the last three with DRC, LVS and
extraction. The characteristics and curves above are of that run. The middle
settings 01 and 10 of the settings table come from ``make track`` on commit a94ea1d, which ran the
same circuit with the core as its schematic. Each planted fault below was caught in that run.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - triode device of the cascode bias drawn at the cascode copy's size
     - ``compliance``
   * - Q2 drawn with the 32 units of Q1, so the core holds its low state
     - ``core_window``
   * - gate filter with one of its twelve capacitors, which also raises the model's noise
     - ``noise_rf_share``
   * - ``>`` for ``>=`` in the decoder's thermometer compare
     - ``decoder_bench``
   * - the gates of segment 1's two switches exchanged in R2b only
     - ``track_line``
   * - the h and p gate lines of R1's four switches exchanged, so R1 holds its rhigh pieces in the flat setting
     - ``tempco``
   * - the setting pins shifted by the array's make-before-break level shifter
     - ``track_switch_overlap``
   * - one unit's drain on the next segment's bus
     - LVS of ``alec_sinks``
   * - one Q2 unit of the npn square strapped to ``ta``
     - LVS of ``alec_core``
   * - the gate of R_f's bypass switch wired to ``icas``
     - LVS of ``alec_bias``

The linearity bench takes 113 to 189 s a run on one thread in that run, with eight simulations
on the machine's 8 cores, against a budget of 60 s, and stands open in ``signoff/pending``. Every
figure is untrimmed.
