Model of errors and noise
=========================

The model gives the static transfer of the DAC over unit mismatch and its output noise density at
code 255, from parameters that the ``model`` bench takes from block simulations at the same corner
and mismatch sample. The equations are in ``alec/model.py`` and read as follows.

A code's current is the sum of the unit currents that it switches to ``out``, bowed by the output
conductance of the array as the laser node falls with rising current::

    I(c) = I_0(c) * (1 + lambda * (V(c) - V(255))),   lambda = g_out / I_fs
    V(c) = V_dd - V_laser(I(c))

Each of the 255 units is drawn from a normal distribution with the unit sigma, and INL is read
against the line through codes 0 and 255. The yield is the share of 2000 draws (seed 1) whose
largest abs INL is at most 1 LSB.

The output noise power density is the array's own noise with ideal gate lines, plus the noise at
each filter input and the filter resistor's own thermal noise, carried through the filter and the
array's transconductance from that line::

    S_out = S_array + g_gn^2 |H_gn|^2 (S_iref + 4kT R_f) + g_cn^2 |H_cn|^2 (S_icas + 4kT R_cn)

Parameters
----------

The bench runs five decks from ``benches/model/`` in its own run folder, each on one thread. Only
the last one simulates the whole circuit, and its result is compared with the model, never used by
it.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - ``passives.sp``
     - bench laser with its current swept from 0 to 4 mA, and ``alec_bias`` with ``byp`` low and
       1 V from ``iref`` to ``vgn`` and from ``icas`` to ``vcn``, each current read at ``vgn`` or
       ``vcn`` because ``xmct`` and ``xmcb`` also draw from ``icas``
     - laser drop against current, R_f, R_cn
   * - ``bias.sp``
     - core, start-up and bias as in ``alec``, with ``alec_sinks`` as the load of ``vgn`` and
       ``vcn`` and its segment nodes at the laser node's voltage at 2.55 mA
     - ``vgn`` and ``vcn``, H_gn and H_cn from an AC test current into ``iref`` and then into
       ``icas``, S_iref and S_icas from ``.noise`` at those nodes
   * - ``array.sp``
     - ``alec_array`` at code 255 into the laser, with ``vgn`` and ``vcn`` held by ideal sources
     - S_array from ``.noise``, g_gn and g_cn from ``.ac``, g_out from a sweep that raises ``out``
       over the span of the laser node from code 1 to full scale
   * - ``units.sp``
     - 255 single units of kit devices at the sizes and diffusions of the array's sink and
       cascode, gates on the bias deck's ``vgn`` and ``vcn``, drains at the array's segment voltage
     - unit current and unit sigma, the mean and sigma/mean of the 255 currents
   * - ``circuit.sp``
     - the whole of ``alec`` at code 255 into the laser
     - transistor noise density, for comparison only

In a mismatch sample every unit of ``units.sp`` draws its own mismatch, so the spread of the 255
currents is the unit sigma of that sample. Without mismatch it is zero, and the INL is the bow alone.
The unit devices are copied from the netlist that signoff gives, so the extracted array's diffusion
areas are used when the array is extracted.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``noise_error_pct``
     - 100 * abs(model - transistor) / transistor at 1 MHz, held by the ``model_noise`` row
   * - ``inl_yield_pct``
     - share of the 2000 draws with abs INL at most 1 LSB, held by the ``model_yield`` row
   * - ``inl_worst_lsb``, ``inl_median_lsb``
     - largest and median abs INL of the draws
   * - ``bow_lsb``
     - largest abs INL without mismatch
   * - ``unit_current_ua``, ``unit_sigma_pct``, ``output_conductance_us``
     - static parameters
   * - ``gate_filter_db``, ``cascode_filter_db``, ``gate_gm_ms``, ``cascode_gm_ms``
     - filter transfers and transconductances at 1 MHz
   * - ``gate_resistance_mohm``, ``cascode_resistance_kohm``
     - filter resistors
   * - ``array_noise_pa``, ``gate_line_noise_pa``, ``cascode_line_noise_pa``
     - the three terms of the model's noise at 1 MHz
   * - ``model_noise_pa``, ``transistor_noise_pa``
     - both densities at 1 MHz
   * - ``spectrum_error_pct``
     - largest error of the model's density against the transistor's from 1 kHz to 10 MHz
   * - ``model_fs_ma``, ``array_fs_ma``, ``transistor_fs_ma``
     - full scale of the units, of the array deck and of the whole circuit

Results
-------

The figures below come from the model bench runs of ``make model-records`` on commit 54ee8c1
(``signoff sim signoff/alec.toml model --samples 2 -j 2`` at each corner), with the extracted array.
The five decks of the typical run take about 23 s on one thread when run alone, 10 s of it in the
bias deck and 7 s in the whole circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - model noise (pA/rtHz)
     - 16.26
     - 14.37
     - 17.79
   * - transistor noise (pA/rtHz)
     - 16.10
     - 14.20
     - 17.68
   * - noise error (%)
     - 1.01
     - 1.18
     - 0.62
   * - array, gate line and cascode line terms (pA/rtHz)
     - 16.08, 2.11, 1.17
     - 14.27, 1.44, 0.90
     - 17.43, 3.12, 1.66
   * - largest spectrum error, 1 kHz to 10 MHz (%)
     - 11.4
     - 10.3
     - 13.6
   * - bow without mismatch (LSB)
     - 0.005
     - 0.009
     - 0.003
   * - unit sigma, two samples (%)
     - 1.34, 1.59
     - 1.52, 1.82
     - 1.18, 1.40
   * - worst abs INL of 2000 draws, two samples (LSB)
     - 0.44, 0.53
     - 0.51, 0.60
     - 0.39, 0.46
   * - yield, two samples (%)
     - 100, 100
     - 100, 100
     - 100, 100

The model leaves out every path between the two lines. It takes the noise at ``iref`` and at
``icas`` as independent, although the core's ``pg`` line drives both, and it leaves out ``vcn``
reaching ``vgn`` through the array's gate-drain capacitance. Between 20 and 200 kHz it reads up to
14% below the transistor spectrum, and below 5 kHz and above 500 kHz it is within 2.7%. At 1 MHz
the array's own noise is 96 to 99% of the model's noise power over the three corners.

Longer runs are recorded by ``make model-records`` in ``doc/model_records.rst``: 20,000 draws
with the parameters of each corner and sample, and the model's INL spread against the 30 mismatch
samples of the linearity bench at typical (``LINEARITY=no`` leaves the latter out).
In the record of commit 54ee8c1 the median abs INL of the model's draws at typical is 0.199 LSB, the
same as that of the 30 linearity samples, and the two-sample Kolmogorov-Smirnov test gives a
p-value of 0.34.
