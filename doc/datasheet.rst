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
.. end of characteristics

Typical performance
-------------------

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
