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
   alec_startup --> alec_core --iref 20 uA--> alec_bias                 laser (bench model)
      |  byp (timer) --------------------------^   |  vgn (R_f, C_f, bypass)   |
      |                                            |  vcn (decoupled)          out
      |                                            v                           |
   code[7:0], clk --> alec_decoder --t1..t15, b0..b3--> alec_lshift x19 --> alec_steer x19 <-- alec_sinks
                      (1.2 V)              alec_vddlok --^    (to vdd)      dump side to vdd   (255 units)

Operation
---------

Reference
   An npn13G2 pair at 1:4 emitter area (four and sixteen unit devices) is held at equal currents by
   matched, cascoded sg13_hv PMOS sources and a weak-inversion NMOS pair. The PTAT drop across R1
   and the VBE-over-R2 currents of both branches add to a reference that is flat at 27 C. Two
   PMOS units copy it into `iref` (20 uA).

Start-up
   A comparison diode of eight npn13G2 units, fed from `vdd`, injects current into the core's gate
   line until Q1 carries about 10% of its branch current, and releases with hysteresis. A timer
   then holds `byp` high for about 385 us at slow_cold, which bypasses both gate filters so the
   output settles within the 200 us of the specification after a supply ramp.

Bias and filters
   `iref` flows into a replica of two array units. Its gate voltage reaches the sinks through
   R_f (rhigh, 1.87 MOhm) and C_f (twelve 8.4 pF cap_cmim devices plus the 7 pF of the sink gates).
   The cascode gate `vcn` comes from a PMOS unit into a cascode copy over a triode device, through
   a 140 kOhm rhigh and 12.6 pF of cap_cmim, which sets its pole near 90 kHz.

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
The bench laser is a junction diode in series with 50 Ohm from ``vdd`` to ``out``, with 1 pF from
``out`` to ``vdd``.

Electrical characteristics
--------------------------

Each row below is a row of the specification or of the project, with its least, typical and
greatest value over the three corners and, for rows with samples, over 30 fixed-seed mismatch
samples at each corner (2 for the model's yield). Typ is the typical corner's nominal run, or the
median of its samples. The whole-circuit rows simulate the schematic of every block with the
extracted layout of ``alec_sinks`` (capacitance only) in place. The model rows come from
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
     - 0.08014
     - 0.155
     - 0.2417
     - LSB
     - at most 0.5
     - schematic, extracted array
   * - inl
     - largest \|INL\| against the end-point line, same sweeps as dnl
     - 0.1061
     - 0.1991
     - 0.4854
     - LSB
     - at most 1
     - schematic, extracted array
   * - noise
     - output current noise at 1 MHz, code 255, from .noise
     - 14.2
     - 16.1
     - 17.68
     - pA/rtHz
     - at most 30
     - schematic, extracted array
   * - tempco
     - largest departure of full scale from its own 27 C value over -40 to 85 C
     - 0.5109
     - 0.7287
     - 0.8825
     - %
     - at most 3
     - schematic, extracted array
   * - compliance
     - change of full scale as the output node sweeps from 0.9 to 2.5 V
     - 0.1695
     - 0.1695
     - 0.1879
     - LSB
     - at most 0.5
     - schematic, extracted array
   * - settle
     - from the start of a 10 us supply ramp until full scale stays within 1% of its final value
     - 14.64
     - 18.05
     - 22.46
     - us
     - at most 200
     - schematic, extracted array
   * - vce
     - highest collector-emitter voltage of any npn13G2 during and after the supply ramp
     - 0.5831
     - 0.6647
     - 0.7564
     - V
     - at most 1.5
     - schematic, extracted array
   * - iq
     - supply current with the array current excluded, taken from a transient
     - 57.46
     - 57.46
     - 57.46
     - uA
     - at most 200
     - schematic, extracted array
   * - function_typical
     - code 255 registered by the decoder on the 50 MHz clock, whole circuit into the VCSEL load
     - 2.551
     - 2.551
     - 2.551
     - mA
     - at least 2.4735, at most 2.6265
     - schematic, extracted array
   * - function_fs
     - untrimmed full scale within 20% of 2.55 mA at every corner
     - 2.3
     - 2.551
     - 2.839
     - mA
     - at least 2.04, at most 3.06
     - schematic, extracted array
   * - function_codes
     - stepped codes, each registered by the decoder, that land more than 1 LSB off the end-point line or step the wrong way
     - 0
     - 0
     - 0
     - 
     - at most 0
     - schematic, extracted array
   * - loop
     - how far the core loop gain stays below unity at every frequency
     - 5.102
     - 5.24
     - 5.338
     - dB
     - at least 3
     - schematic, extracted array
   * - model_noise
     - model output noise at code 255 and 1 MHz against transistor .noise at the same corner
     - 0.6168
     - 1.014
     - 1.177
     - %
     - at most 15
     - model
   * - noise_integrated
     - output current noise integrated from 1 kHz to 20 MHz at code 255
     - 0.09503
     - 0.1326
     - 0.188
     - uA rms
     - at most 0.2 (stretch)
     - schematic, extracted array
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
   * - vddl_absent
     - highest laser current during power-up at code 0 with vddl absent
     - 0.1293
     - 0.2059
     - 0.4818
     - uA
     - at most 10
     - schematic, extracted array
   * - vddl_late
     - highest laser current during power-up at code 0 with vddl arriving 100 us after vdd
     - 0.1293
     - 0.2059
     - 0.4818
     - uA
     - at most 10
     - schematic, extracted array
   * - vddl_first
     - highest laser current during power-up at code 0 with vddl up before vdd
     - 0.09633
     - 0.1261
     - 0.2339
     - uA
     - at most 10
     - schematic, extracted array
   * - overshoot
     - how far the laser current rises above its operating-point value during the 10 us supply ramp at code 255
     - 0.1491
     - 0.2757
     - 0.4859
     - %
     - at most 10
     - schematic, extracted array
   * - fs_samples
     - end-point LSB of the linearity sweep in each of 30 fixed-seed mismatch samples, full scale between 2.04 and 3.06 mA
     - 8.566
     - 9.993
     - 11.88
     - uA
     - at least 8, at most 12
     - schematic, extracted array
   * - step_settle
     - time from a 0 to 255 or 255 to 0 code change until the laser current stays within 1 LSB of its final value
     - 0.02455
     - 0.02484
     - 0.02529
     - us
     - at most 1
     - schematic, extracted array
   * - restart_dead
     - at steady supply, from all core currents held at zero, until full scale stays within 1% of its operating-point value
     - 8.549
     - 11.42
     - 15.4
     - us
     - at most 200
     - schematic, extracted array
   * - restart_low
     - at steady supply, from both branch tops held at 0.5 V with the npns nearly off, until full scale stays within 1% of its operating-point value
     - 6.516
     - 8.046
     - 12
     - us
     - at most 200
     - schematic, extracted array
   * - linearity_hold
     - largest change of INL and DNL at codes 0, 1, 15, 16, 127, 128, 239, 240, 254 and 255 and their five adjacent pairs when read after 24 us holds instead of stepped, each set against its own end points
     - 0.03575
     - 0.04139
     - 0.06119
     - LSB
     - at most 0.1
     - schematic, extracted array
   * - core_window
     - points of the -40 to 85 C sweep at which the PTAT drop, the top of branch A or full scale lies outside the core's running window
     - 0
     - 0
     - 0
     - 
     - at most 0
     - schematic, extracted array
   * - noise_rf_share
     - share of the filter resistor's own noise in the output noise power at code 255 and 1 MHz
     - 0.9765
     - 1.605
     - 2.788
     - %
     - at most 10
     - schematic, extracted array
   * - noise_reference_share
     - share of the core and start-up noise in the output noise power at code 255 and 1 MHz
     - 0.5147
     - 1.006
     - 2.364
     - %
     - at most 10
     - schematic, extracted array

From .ci/run on a clean clone of commit 83bc898.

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
     - 0.07179
     - 0.1958
     - 0.3851
     - LSB
     - at most 1
     - extracted array

From .ci/run on a clean clone of commit 83bc898.

.. end of characteristics

Typical performance
-------------------

The curves come from the runs of ``.ci/run`` on a clean clone of commit 83bc898 (schematic with
the extracted array), drawn by ``make datasheet``. Each corner's nominal run is shown, and the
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

   Drawn unit array ``alec_sinks``, 130.3 x 173.7 um (``make gds``).

Verification
------------

That run ended SIGNOFF PASS on ``signoff/alec.toml`` and on ``signoff/alec_sinks.toml``, the drawn
array's own configuration with DRC, LVS and extraction. Each planted fault in ``tests/faults/``
turned a passing row into a failing one in the same run.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - triode device of the cascode bias drawn at the cascode copy's size
     - ``compliance``
   * - Q2 drawn with the four units of Q1, so the core holds its low state
     - ``core_window``
   * - gate filter with one of its twelve capacitors, which also raises the model's noise
     - ``noise_rf_share``
   * - ``>`` for ``>=`` in the decoder's thermometer compare
     - ``decoder_bench``
   * - one unit's drain on the next segment's bus
     - LVS of ``alec_sinks``

The linearity bench takes 84 to 115 s a run on one thread in that run, against a budget of 60 s,
and stands open in ``signoff/pending``. Every figure is untrimmed.
