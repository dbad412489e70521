# ALEC

ALEC is the laser-bias current DAC of one VCSEL lane on IHP SG13G2. It is an 8-bit current-steering
sink with a 10 uA step and 2.55 mA at code 255, drawn through the laser from the 3.0 to 3.6 V rail
into `out`. Its reference is a self-biased bandgap core with no op-amp, and the sink gate line is
RC-filtered with a corner near 800 Hz, so that at 1 MHz the output noise is the thermal noise of the
sinks themselves. The code is registered by a binary-to-thermometer decoder on a 50 MHz clock, and a
Python model gives the INL yield and the output noise from block simulations. All figures are
untrimmed. The reference manual is `doc/datasheet.rst`.

```
          vdd                                                          vdd
           |                                                            |
   alec_startup --> alec_core --iref 40 uA--> alec_bias                 laser (bench model)
      |  byp (timer) --------------------------^   |  vgn (R_f, C_f, bypass)   |
      |        tc1, tc0 --> alec_tcshift x2 --^    |  vcn (decoupled)          out
      |        (R1, R2 type ratio, h0 p0 h1 p1)    v                           |
   code[7:0], clk --> alec_decoder --t1..t15, b0..b3--> alec_lshift x19 --> alec_steer x19 <-- alec_sinks
                      (1.2 V)              alec_vddlok --^    (to vdd)      dump side to vdd   (255 units, and
                                                                                               the 4-unit replica
                                                                                               that iref flows into)
```

## Results

Every figure below comes from one whole `.ci/run` on a clean clone of commit 1f16b02 (2779 s, 46.3
minutes on 8 cores), with `alec_sinks`, `alec_core` and `alec_bias` as their extracted layouts
(capacitance only) and every other block as its schematic. The run is over the 30 minutes that CI
aims at, mostly for the linearity bench (`linearity_time` in `signoff/pending`). The same circuits
and decks took 3027 s (50.5 minutes) in the clean-clone `.ci/run` of commit 584b55a, with every
figure the same, because each run was 7 to 17% slower on the machine that day. Each row was run at the
three corners of the specification (typical: tt, 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C;
fast_hot: ff, 3.6 V, 85 C). The rows with samples were run over 30 fixed-seed mismatch samples at
each corner (the model's yield over 2), and the worst is given. The model rows come from
`alec/model.py`, the decoder rows from its RTL in Icarus and from the stock OpenROAD flow, which
times its own slow and fast corners. The rows below the specification's own are the project's:
power-up with `vddl` absent, late and first, start-up overshoot, full scale over the mismatch
samples, held against stepped linearity readings, the settling of a full-scale code step, recovery
from the core's two dead states, the core's running window over temperature, and the shares of the
filter resistor and of the reference in the output noise at 1 MHz. All of them are judged in the
flat setting, `tc1` `tc0` = 00; the rising settings have their own rows below.

| Row | Limit | Unit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| dnl | at most 0.5 | LSB | 0.220 (worst of 30) | 0.250 (worst of 30) | 0.195 (worst of 30) |
| inl | at most 1 | LSB | 0.354 (worst of 30) | 0.426 (worst of 30) | 0.303 (worst of 30) |
| noise | at most 30 | pA/rtHz | 16.0 | 14.1 | 17.5 |
| tempco | at most 3 | % | 0.353 | 0.643 | 0.219 |
| compliance | at most 0.5 | LSB | 0.169 | 0.174 | 0.188 |
| settle | at most 200 | us | 19.2 | 27.0 | 15.5 |
| vce | at most 1.5 | V | 0.613 | 0.715 | 0.521 |
| iq | at most 200 | uA | 77.9 | | |
| function_typical | at least 2.4735, at most 2.6265 | mA | 2.54 | | |
| function_fs | at least 2.04, at most 3.06 | mA | 2.54 | 2.28 | 2.85 |
| function_codes | at most 0 |  | 0 | 0 | 0 |
| loop | at least 3 | dB | 5.31 | 5.45 | 5.15 |
| model_noise | at most 15 | % | 1.26 | 1.27 | 1.32 |
| noise_integrated (stretch) | at most 0.2 | uA rms | 0.0971 | 0.0766 | 0.123 |
| model_yield (stretch) | at least 99 | % | 100 (worst of 2) | 100 (worst of 2) | 100 (worst of 2) |
| decoder_bench | at most 0 |  | 0 |  |  |
| decoder_codes | at least 256 |  | 256 |  |  |
| decoder_reset | at most 0 |  | 0 |  |  |
| flow_routing | at most 0 |  | 0 |  |  |
| flow_setup | at least 0 | ns | 8.92 | | |
| flow_hold | at least 0 | ns | 0.176 | | |
| flow_derate | at least 5 | % | 5 |  |  |
| vddl_absent | at most 10 | uA | 0.210 | 0.452 | 0.136 |
| vddl_late | at most 10 | uA | 0.210 | 0.452 | 0.136 |
| vddl_first | at most 10 | uA | 0.137 | 0.271 | 0.0988 |
| overshoot | at most 10 | % | 0.274 | 0.484 | 0.148 |
| fs_samples | at least 8, at most 12 | uA | 9.65 to 10.2 | 8.64 to 9.09 | 10.8 to 11.4 |
| fs_sigma | at most 0.015 | of the mean | 0.00989 | 0.00993 | 0.0100 |
| step_settle | at most 1 | us | 0.0251 | 0.0256 | 0.0250 |
| restart_dead | at most 200 | us | 12.8 | 20.7 | 9.00 |
| restart_low | at most 200 | us | 8.96 | 13.6 | 7.21 |
| linearity_hold | at most 0.1 | LSB | 0.0404 (worst of 30) | 0.0588 (worst of 30) | 0.0357 (worst of 30) |
| core_window | at most 0 |  | 0 | 0 | 0 |
| noise_rf_share | at most 10 | % | 1.51 | 0.925 | 2.63 |
| noise_reference_share | at most 10 | % | 0.145 | 0.0883 | 0.285 |

`fs_sigma` is the sigma of full scale over its mean across the 30 linearity samples. Its split by
block, 30 seeds with mismatch in one group of devices at a time at typical, is in
`doc/fs_split.rst` (`make fs-split` on commit aec9aa5, with the extracted core, array and bias
block): 0.99% with all devices, of which the replica units in the array give 0.80%, the npn13G2
pair (32 and 128 units) 0.54%, the NMOS pair 0.42%, the PMOS units 0.20% and the core's resistors
0.16%. The parts sum in power to 1.09%, a little above the whole, as one draw of 30 seeds a group
allows.

The same run ended SIGNOFF PASS on `signoff/alec.toml`, `signoff/alec_sinks.toml`,
`signoff/alec_core.toml` and `signoff/alec_bias.toml`: every row above and every row of the
temperature setting below was met, the seven planted faults of `signoff/alec.toml` were caught,
and each drawn block passed DRC and LVS, met its own row and had its layout fault caught. The
linearity runs took 113 to 189 s each, eight at a time, and `signoff/pending` lists that run time
against a budget of 60 s a run, which the attempts recorded in `doc/design_notes.rst` have not
brought down.

The shortest benches were also run once at five supply, temperature and passive crossings, and
start-up with 1 us and 1 ms supply ramps at slow_cold and fast_hot (`make crossings` on commit
f3db58b, extracted array): every row met, listed in `doc/crossings.rst`, with compliance at most
0.251 LSB and restart at most 20.2 us. The run of that table before it, on commit 6a3d946, lost the
restart at ff, 3.6 V, -40 C to a step-size collapse; the restart deck has since taken a smaller
largest step, now 25 ns, and itl2=200 for the low state (design notes). That table is of
the core before R1 was switched and the npn13G2 pair enlarged; `make crossings` has not been run
on the present circuit or on the extracted core. The restart, start-up and power-up transients of
the switched schematic core were run at the crossings one bench at a time while it was built
(design notes), and its rising settings by `make track` at four crossings (commit a94ea1d,
schematic core).

## Temperature setting

The static pins `tc1` and `tc0` set how full scale follows temperature. The setting 00 is flat, as
the specification asks, and every locked row is judged in it. The settings 01, 10 and 11 make full
scale rise with an end-point slope, (I(85 C) - I(-40 C)) / (125 K x I(27 C)), of 0.05, 0.10 and
0.15 %/K, so that the bias can follow the threshold of the laser.

| `tc1` `tc0` | Nominal slope | rhigh share of R1 (8.79 kOhm) | rhigh share of R2 (110.6 kOhm) |
|---|---|---|---|
| 00 | flat | 0 | 0 |
| 01 | +0.05 %/K | 0.287 | 0.136 |
| 10 | +0.10 %/K | 0.539 | 0.301 |
| 11 | +0.15 %/K | 0.826 | 0.437 |

The slope comes from the types of the core's two resistors. R1, R2a and R2b are each two switched
segments in series with a fixed rppd remainder, and a segment is an rppd piece and an rhigh piece
of equal value at 27 C, one of them shorted by an sg13_hv switch. Segment 0 follows `tc0` and
segment 1 follows `tc1` in all three resistors. Because rhigh has the more negative temperature
coefficient, rhigh in R2 raises the VBE current at heat and rhigh in R1 raises the PTAT current.
The kit's sheet corners of rhigh and rppd differ, so the type ratio is a process variable. R1's
rhigh share is about twice R2's, so that a sheet corner moves the PTAT share against R2's own
coefficient and the two effects cancel to first order. The setting still moves full scale at
27 C at slow_cold and fast_hot, because the absolute rhigh sheet moves the whole current.

Each switch pair is driven by an `alec_tcshift` level shifter on `vdd`, whose two outputs are
break-before-make, so a change of setting only raises R1 and R2 for a moment. The shifters hold the flat
setting while `vddl` is absent, and the start-up keeps the gate filter bypassed until `vddl` has
arrived, restarting its interval when it does.

The rows of the rising settings, on the extracted core, array and bias block:

| Row | Limit | Setting | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|
| track_line | at most 1.0% | 11 | 0.836 | 0.811 | 0.863 | A |
| track_fs27 | within 2% at typical | 11 | -0.0069 | -7.7 (printed) | +11.7 (printed) | A |
| track_noise | at most 30 pA/rtHz | 11 | 16.0 | 13.2 | 18.9 | A |
| track_compliance | at most 0.5 LSB | 11 | 0.169 | 0.192 | 0.255 | A |
| track_compliance_samples | at most 0.5 LSB | 11 | | | 0.270 (worst of 30) | A |
| track_settle | at most 200 us | 11 | 19.2 | 27.4 | 15.2 | A |
| track_overshoot | at most 10% | 11 | 0.274 | 0.505 | 0.142 | A |
| track_vce | at most 1.5 V | 11 | 0.613 | 0.710 | 0.529 | A |
| track_vddl_late | at most 200 us | 11 | 0 | 3.23 | 1.2 | A |
| track_switch | at most 2 ms | 00 to 11 and back | | 959 us | 387 us | A |
| track_switch_band | at most 0 LSB | 00 to 11 and back | | 0 | 0 | A |
| track_switch_overlap | at most 0.3 V | 00 to 11 and back | | 0.048 | 0.133 | A |
| track_switch_byp | at most 0.1 of `vdd` | 00 to 11 and back | | 9.1e-5 | 2.1e-4 | A |
| tcshift_gap | at least 0.02 ns | either pin, 0 to 1 and back | 0.431 | 0.514 | 0.362 | A |
| track_slope | at most 0.025 %/K | 01, 10, 11 | 0.0055 (worst of 90) | 0.0101 (worst of 90) | 0.0082 (worst of 90) | A |
| every row of `doc/track.rst` | as there | 01, 10 | met | met | met | B |

A is the clean-clone `.ci/run` of commit 1f16b02 above, and B `make track` on commit a94ea1d, with
the schematic core of the same circuit, which also runs the rising settings at four crossings: all 78 of its entries met,
with the late-`vddl` power-up at most 2.70 us and `track_slope_crossings` at most 0.0051 %/K. The
late-`vddl` power-up runs in a deck of its own, `late_vddl`, at a 200 ns step with gmin=1e-11 and
trtol=1; where earlier decks stopped is in the design notes. The 27 C values at slow_cold and
fast_hot come from the `tempco` runs of A, as in the datasheet's settings table.

`tcshift_gap` is read where one output of the setting's level shifter has fallen to 0.3 V and the
other has risen to it, with the gates of the two R2 and the one R1 segment switch on its line as
load. `track_switch_overlap` is the highest voltage that both gates of one segment hold at once in
the whole DAC while the setting changes.

## Model

`alec/model.py` gives the static transfer of the DAC over unit mismatch and its output noise at
code 255 (`doc/model.rst`). Its command bench `benches/model_bench.py` simulates the parameters at
the corner and mismatch sample of the run: the unit sigma from 255 single units built of kit
devices, the output conductance, transconductances and own noise of the extracted array, and the
filter transfers and input noise of the core and bias. It then runs the whole circuit's `.noise`
for comparison only. In the run above the model's density at 1 MHz lies within 1.26 to 1.32% of the
transistors' (`model_noise`, at most 15%), and all 2000 draws of each mismatch sample keep |INL|
within 1 LSB (`model_yield`, stretch). `make model-records` draws 20,000 times in each run and sets
the model's INL against the 30 transistor samples at typical, with medians of 0.199 LSB for both
(`doc/model_records.rst`, commit 54ee8c1, before the core was enlarged; not run again since).

## Decoder

`rtl/alec_decoder.sv` registers the code on the rising edge of `clk` into fifteen thermometer lines
and four binary lines. Its reset is asserted asynchronously and released through two register
stages. The testbench `benches/alec_decoder_tb.sv` compares the registered outputs with a reference
model after each clock over every code in rising, falling and shuffled order, with reset pulses
between clock edges, and the reset test `benches/alec_decoder_reset_tb.sv` counts the output bits
that are unknown after an asynchronous reset from power-up. `flow/run.sh` takes the decoder through
the kit's stock OpenROAD flow with a 50 MHz clock, the slow and fast libraries and a 5% derate
early and late (`make flow`, about 40 s).

| Figure | Result | Limit |
|---|---|---|
| mismatches against the reference model | 0 over 256 codes | 0 over 256 |
| unknown output bits after reset | 0 | 0 |
| routing violations | 0 | 0 |
| worst setup slack, slow and fast | 8.92 ns | at least 0 |
| worst hold slack, slow and fast | 0.176 ns | at least 0 |
| derate read back from the flow's SDC | 5% | at least 5% |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. The
three faults of `signoff/alec.toml` in the core (`q2_as_q1`, `r2b_gates_exchanged`,
`r1_lines_exchanged`) change its schematic and its drawing alike, and `make core` then remakes the
netlist that the benches simulate, so each is caught on the extracted core. The two in the bias
block (`triode_as_cascode`, `one_filter_cap`) change its schematic, from which
`layout/alec_bias.py` redraws it, so each is caught on the extracted bias block.

| Patch | Slip | Caught by |
|---|---|---|
| `triode_as_cascode.patch` | triode device of the cascode bias drawn at the size of the cascode copy | `compliance` |
| `q2_as_q1.patch` | Q2 drawn with the 32 units of Q1, so the core holds its low state | `core_window` |
| `one_filter_cap.patch` | the gate filter keeps one of its twelve capacitors, which also moves the model's noise | `noise_rf_share` |
| `thermometer_strict_compare.patch` | `>` for `>=` in the decoder's thermometer compare | `decoder_bench` |
| `r2b_gates_exchanged.patch` | the gates of segment 1's two switches exchanged in R2b only, so R2a and R2b follow temperature apart in the top setting | `track_line` |
| `r1_lines_exchanged.patch` | the h and p gate lines of R1's four switches exchanged, so R1 holds its rhigh pieces in the flat setting | `tempco` |
| `tc_make_before_break.patch` | the setting pins shifted by the array's make-before-break level shifter, so both switches of a segment conduct for a moment at a change | `track_switch_overlap` |
| `drain_on_next_bus.patch` (`alec_sinks`) | one unit's drain on the next segment's bus | LVS |
| `npn_unit_on_q1.patch` (`alec_core`) | one Q2 unit of the npn square strapped to `ta`, so Q1 has 33 units and Q2 127 | LVS |
| `bypass_gate_on_icas.patch` (`alec_bias`) | the gate of R_f's bypass switch wired to `icas` rather than `byp` | LVS |

## Layout and area

The unit array, the reference core and the bias block are drawn, each by one short script under
`layout/` (`make gds`), and pass DRC and LVS in their own configurations. Every bench of
`signoff/alec.toml` simulates these three blocks as their extracted layouts (capacitance only) and
the other blocks as their schematics with estimated wire loads. The wires between blocks at the
level of `alec` are estimates as well (`spice/alec.sp`, 30 to 100 fF a net). The sizes of the drawn
blocks are signoff's figures from the clean-clone `.ci/run` of commit 1f16b02.

| Block | Size | Area | Source |
|---|---|---|---|
| `alec_bias` | 376.6 x 233.4 um | 87,898 um2 | drawn, `signoff run signoff/alec_bias.toml` |
| `alec_core` | 161.5 x 225.5 um | 36,416 um2 | drawn, `signoff run signoff/alec_core.toml` |
| `alec_sinks` | 132.3 x 183.3 um | 24,252 um2 | drawn, `signoff run signoff/alec_sinks.toml` |
| `alec_decoder` | | 11,056 um2 | die of the stock OpenROAD flow at 25% utilization (`make flow`) |
| `alec_startup` | | about 11,800 um2 | estimate |
| `alec_steer` x19, `alec_lshift` x19, `alec_vddlok`, `alec_tcshift` x2 | | about 2,400 um2 | estimate |
| `alec` | | about 0.21 mm2 | estimate: the sum, and 20% for the wiring between blocks |

The undrawn blocks are estimated from the summed footprint of the devices in their schematics
(channel width times the channel length plus 1 um for source and drain, and the drawn area of each
resistor and capacitor) at the ratio of block area to device footprint of the drawn blocks: 2.2 for the core and the array, 1.15 for the bias block, whose
area is mostly cap_cmim. The 8 pF cap_cmim of the start-up timer is taken at 1.15, the rest at 2.2.

| `alec_sinks` | `alec_core` | `alec_bias` |
|---|---|---|
| ![alec_sinks layout](doc/alec_sinks_layout.png) | ![alec_core layout](doc/alec_core_layout.png) | ![alec_bias layout](doc/alec_bias_layout.png) |

## Drawn unit array

`alec_sinks` is drawn by `layout/alec_sinks.py` (`make gds`), which writes `build/gds/alec_sinks.gds`
and its picture `doc/alec_sinks_layout.png`. The sink and the cascode of a unit are the kit's `nmosHV` PCells, made by
KLayout at the sizes of `SINK` and `CASCODE` in `alec/placement.py`, and share one diffusion. A
`ptap1` tie beside each sink carries its source to `vss`. The units stand in the 17 x 16 map of
`alec/placement.py` inside a ring of 70 dummies, all at the same orientation. The map is the
16 x 16 common-centroid map of the segments with one row inserted between its two halves. That row
(row 8) holds the four replica units, which carry `iref` and set the mirror ratio of 63.75, in
columns 6 to 9 and dummies in its other twelve columns, so the replica and every segment have their
centroid on the array centre and the replica units have array units and dummies as neighbours.
Every row has its own `vgn` and `vcn` lines on Metal2, fed from two Metal3 spines at the left, and
16 drain tracks on Metal4, one for each column, which run to the 19 segment buses on Metal3 at the
right. Each gate line lies under a `vss` shield on Metal4, and the `vss` column lines on Metal3 also
cover the gates, so no drain wire couples onto `vgn` directly. In the replica row the sink gate line
is `irefg` and has no connection to the `vgn` spine. It leaves to the right under its own shield to
the last bus, and the replica drains run on their tracks to the `iref` bus beside it, so neither
net comes near `vgn`. Dummies have their gates, drains, sources and the node between sink and
cascode on `vss`, so LVS drops them as shorted devices. The array measures
132.3 x 183.3 um (24,252 um2) with the 8/1.5 um cascode. The script also draws any cascode from 4 to
8 um wide and 0.5 to 2 um long, where the shared strip keeps only the cascode's contacts.

| Port | Connection |
|---|---|
| `vss` | sink sources, substrate ties, shields and dummies |
| `vgn` | sink gates of the 255 array units |
| `vcn` | cascode gates, the replica's included |
| `iref` | replica cascode drains |
| `irefg` | replica sink gates |
| `sb0` to `sb3`, `st1` to `st15` | cascode drains of each segment |

In `alec` both `iref` and `irefg` join the net `iref` at the input of the bias block's R_f.

The configuration `signoff/alec_sinks.toml` (kind analog) holds the array to the specification's
`segments_inl` row. Its testbench `benches/segments.sp` drives 40 uA into the array's own replica at
`iref`, with `irefg` and `vgn` tied to it, sets `vcn` from 10 uA into a copy of the bias block's
cascode bias, holds each segment node at its
voltage with `out` at 0.9 V (the lowest of the three corners, which is fast_hot), and sums the
19 segment currents into the 256-code transfer.

The rows below come from the same clean-clone `.ci/run` of commit 1f16b02 as the table above.

| Check | Result (extracted layout) | Run |
|---|---|---|
| DRC, KLayout deck | 0 errors | `signoff run signoff/alec_sinks.toml` |
| LVS, Magic and netgen | match, 684 devices and 24 ports | same run |
| segments_inl, worst of 30 samples | 0.351 typical, 0.383 slow_cold, 0.322 fast_hot LSB (limit 1) | same run |
| wiring capacitance, each net's extracted couplings summed | 0.09 to 0.46 pF on `sb0` to `sb3`, 0.65 to 0.87 pF on `st1` to `st15`, 0.90 pF on `vgn`, 1.06 pF on `vcn`, 0.11 pF on `iref`, 0.06 pF on `irefg`, 9.31 pF in all | same run |
| layout fault (one unit's drain on the next segment's bus) | caught by LVS | same run |
| compliance | 0.169 LSB, 2.544 mA at 0.9 V, typical | `signoff run signoff/alec.toml`, same `.ci/run` |
| noise at 1 MHz | 16.0 pA/rtHz, 0.0971 uA rms integrated, typical | same |
| function and step settling | 2.544 mA at code 255, 0 code errors, 0.025 us, typical | same |

The whole-circuit rows of `signoff/alec.toml` simulate the extracted array in place of its
schematic, without the 83 dummy units, which carry no current (`build/netlists/alec_sinks.spice`,
written by `make gds` with `alec/netlist.py`). `spice/alec_array.sp` keeps only the estimated load
of the output bus.

## Drawn reference core

`alec_core` is drawn by `layout/alec_core.py` (`make gds`), which writes `build/gds/alec_core.gds`
and its picture `doc/alec_core_layout.png`. The core is three parts stacked on a channel of Metal3 trunks at its left
edge, one trunk a net, with the ports labelled at the top of their trunks.

| Part | Matching |
|---|---|
| npn13G2 square (bottom) | the kit's own npn13G2 cell, 160 units in 16 columns and 10 rows, Q1 on every fifth place of a diagonal pattern that is symmetric about the centre (2 units in every column), all in one orientation, inside a ring of 56 dummies with every terminal on `vss`; neighbours share the substrate ring of the cell, `ta` and `rb` tracks are fed from both sides, and a Metal3 and Metal4 mesh carries `vss` over the emitters |
| resistor strips and switches (middle) | R2a and R2b as strips of one width for each type (rppd 1 um, rhigh 3 um), alternating strip by strip, with a dummy strip at both ends of each group; R1's pieces (rppd 1 um, rhigh 6 um) beside them in the same way; each segment's switches under the pieces they close across |
| MOS rows and capacitor (top) | the seven PMOS units of the gate line in one row, dummy, `iref`, A, `iref`, cascode-bias copy, `iref`, B, `iref`, dummy, each unit as two 24 um fingers; their cascodes below them in the same order; the NMOS pair as two-finger units in the order ABBA four times with a dummy at each end; the cascode bias beside the pair; the 40 x 40 um cap_cmim over the right of the PMOS row |

A piece of R2 longer than about 21 um is a series of equal strips in the schematic as well, and each
strip is shortened for the head it adds, so the piece keeps its value at 27 C typical. The strips
and switches are placed from the instance lines of `spice/alec_core.sp`, so their sizes and
connections cannot drift from the schematic.

The benches simulate Magic's extraction (capacitance only) with `selft=0` added to each npn13G2, as
the schematic has it, because the kit's default self-heating stalls the transient solver at zero
current in the cold. The 80 dummies with every terminal on one net, which LVS drops as well, are
left out of it, because they carry no current and took about 11% of a linearity run. `make core`
writes this netlist to `build/netlists/alec_core.spice` with `alec/netlist.py`, and both
configurations name it. The configuration `signoff/alec_core.toml` (kind analog) holds the drawn
core to the specification's `core_tempco` row. Its testbench `benches/core_reference.sp` runs the
core alone in the flat setting, with `iref` into 0.9 V and `icas` into 1.35 V, as a dc sweep from
-40 to 85 C, and prints the largest change of `iref` from its 27 C value.

The rows below come from the clean-clone `.ci/run` of commit 1f16b02 of the results table.

| Check | Result (extracted layout) | Run |
|---|---|---|
| size | 161.5 x 225.5 um, 36,416 um2 | `make gds`, `signoff run signoff/alec_core.toml` |
| DRC, KLayout deck | 0 errors | `signoff run signoff/alec_core.toml` |
| LVS, Magic and netgen | match, 252 devices and 13 ports | same run |
| wiring capacitance, the extraction's couplings summed | 2.30 pF | same run |
| core_tempco, worst of 30 samples | 0.478 typical, 0.732 slow_cold, 0.509 fast_hot % (limit 3) | same run |
| layout fault (one Q2 unit strapped to `ta`) | caught by LVS | same run |
| every row of `signoff/alec.toml` | met, with the extracted core in every bench | `signoff run signoff/alec.toml`, same `.ci/run` |

## Drawn bias block

`alec_bias` is drawn by `layout/alec_bias.py` (`make gds`), which writes `build/gds/alec_bias.gds`
and its picture `doc/alec_bias_layout.png`. The script reads every device, its nets and its size
from `spice/alec_bias.sp`, so a change of the schematic's devices changes the drawing with it.

| Part | Matching and shielding |
|---|---|
| C_f (left) | twelve equal 75 x 75 um cap_cmim units in 4 x 3, their lower plates one `vgn` sheet on Metal5 between `vss` stripes on Metal4 and a `vss` sheet on TopMetal1, inside a `vss` ring on Metal5 |
| `vcn` filter (right column) | the two 65 x 65 um cap_cmim units of the decoupling at the top of the column, `vss` on their top plates as well |
| R_f and R_cn (right column, bottom) | ten and two rhigh strips of 0.5 um, each group of one length side by side with a dummy strip at both ends on `vss`; the bypass switch of R_f beside its `vgn` end |
| cascode bias and `vcn` switch | one row of sg13_hv NMOS over their substrate tie, under one thick-oxide marker |

`vgn` sits behind 1.87 MOhm, so every wire of it runs between `vss` lines on its own layer and
under or over `vss` metal, and it reaches the C_f sheet on Metal5 between the `vss` shield below and
the TopMetal1 sheet above. The caps are listed with `vss` first in the schematic, because LVS takes
the first terminal as the top plate.

The configuration `signoff/alec_bias.toml` (kind analog) holds the drawn block to the
specification's `filter_noise` row. Its testbench `benches/filter.sp` runs `.noise` at 1 MHz of
255 array units built of the kit's devices at full scale, their drains held at the segment
voltages for `out` at 0.9 V, biased through the extracted block from noiseless currents of 40 uA
into `iref` and 10 uA into `icas`, with four replica units of the kit's devices on `iref` and
`byp` low. It prints the output density and the shares of R_f and of the replica.

The rows below come from the clean-clone `.ci/run` of commit 1f16b02 of the results table.

| Check | Result (extracted layout) | Run |
|---|---|---|
| size | 376.6 x 233.4 um, 87,898 um2 | `make gds`, `signoff run signoff/alec_bias.toml` |
| DRC, KLayout deck | 0 errors | `signoff run signoff/alec_bias.toml` |
| LVS, Magic and netgen | match, 30 devices and 6 ports | same run |
| wiring capacitance, the extraction's couplings summed | 5.06 pF, of which about 4.8 pF from `vgn` to `vss` | same run |
| filter_noise | 16.0 typical, 14.7 slow_cold, 16.8 fast_hot pA/rtHz (limit 30) | same run |
| shares of R_f and of the replica in filter_noise | R_f 1.98, 1.46 and 2.67 pA/rtHz (1.5, 0.99 and 2.5%), replica below 0.17 pA/rtHz | same run |
| layout fault (the gate of R_f's bypass switch on `icas`) | caught by LVS | same run |
| every row of `signoff/alec.toml` | met, with the extracted bias block in every bench | `signoff run signoff/alec.toml`, same `.ci/run` |
| planted faults `one_filter_cap` and `triode_as_cascode` | caught by `noise_rf_share` and `compliance` on the redrawn, extracted block | same |

## Use

Two commands on a fresh machine of the `chip` kind, from the project root:

| Command | What it does |
|---|---|
| `make` | builds the Python environment, the gm/ID tables and the decoder, then simulates the whole DAC at typical and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/`, side by side, printing each log when all have ended |
| `make gds` | draws the unit array, the core and the bias block into `build/gds/` and renews their pictures; for the array and the core it also writes the netlists that the benches simulate (`make core` remakes the core's) |
| `make crossings` | runs the shortest benches at the supply, temperature and passive crossings (`crossings/alec_crossings.toml`, outside CI) and writes `doc/crossings.rst`, misses included |
| `make fs-split` | runs the compliance deck's operating point for 30 seeds with mismatch in one block's devices at a time (outside CI) and writes `doc/fs_split.rst` |
| `make flow` | runs the decoder through the stock OpenROAD flow into `build/flow` and prints its routing and slack figures |
| `make model-records` | draws the model 20,000 times at each corner and sample, runs the 30 linearity samples at typical for comparison (outside CI, about 30 minutes), and writes `doc/model_records.rst` |
| `make track` | runs the two middle temperature settings at the corners of CI and the rising settings at the crossings (`track/alec_track.toml`, outside CI) and writes `doc/track.rst`, misses included |
| `make datasheet RUN=... TRACK_RUN=...` | writes the characteristics and settings tables of `doc/datasheet.rst` and the curves in `doc/plots/` from the last whole `signoff run` in `build/signoff` and the last `make track`, naming both runs |

`make sizing` prints the device sizes computed from the gm/ID tables beside the sizes in the
netlists. `signoff/pending` lists every row and part of the specification that is not met or not
built yet.

The project needs the sign-off command `signoff`, installed on the machine with ngspice 45, Icarus
Verilog, KLayout, Yosys, OpenROAD, the OpenROAD flow scripts under `$FLOW_HOME` and the ihp-sg13g2 kit
under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A row of
`signoff/pending` that fails makes `signoff run` end with SIGNOFF OPEN, and any other failure with
SIGNOFF FAIL.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: leaf blocks `alec_core`, `alec_startup`, `alec_bias`, `alec_sinks`, `alec_steer`, `alec_lshift`, `alec_vddlok`, `alec_tcshift`, and the parents `alec_array` and `alec` |
| `layout/alec_sinks.py`, `layout/alec_core.py`, `layout/alec_bias.py` | the drawing scripts of the unit array, the reference core and the bias block, with the shapes and KLayout steps they share in `layout/drawing.py` |
| `rtl/alec_decoder.sv` | binary-to-thermometer decoder, registered on the 50 MHz clock |
| `flow/` | the decoder's stock OpenROAD flow: configuration, constraints and the script that prints its figures |
| `benches/` | ngspice decks and their post scripts, the model's bench and decks, the decoder's testbench, reset test and co-simulation wrapper |
| `alec/` | gm/ID sweeps, sizing, the array placement, the simulated netlists of the drawn array and core, the measurements that the post scripts use, the model, and the generators of the datasheet and the records |
| `tests/` | unit tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `crossings/`, `track/` | configurations of the longer runs outside CI |
| `doc/` | the datasheet, the model, the design review table, the design notes, the records of the attempts on a row out of reach (`doc/attempts/`), and the generated records of the crossings, the temperature settings, the full-scale split and the model |

`spice/alec_sinks.sp` is generated by `python3 -m alec.placement` from the common-centroid map in
`alec/placement.py`.

## Ports of `alec`

| Port | Direction | Range | Description |
|---|---|---|---|
| `vdd` | supply | 3.0 to 3.6 V | analog supply and dump return |
| `vddl` | supply | 1.08 to 1.32 V | logic supply of the level-shifter inputs |
| `vss` | ground | | |
| `out` | output | 0.9 to 2.5 V | sink current into the laser cathode |
| `t1` ... `t15` | input | `vddl` logic | thermometer lines of the upper nibble |
| `b0` ... `b3` | input | `vddl` logic | binary lines of 1, 2, 4 and 8 units |
| `tc0`, `tc1` | input | `vddl` logic, static | temperature setting of full scale, 00 flat |

The bench laser is a junction diode in series with 50 Ohm from `vdd` to `out`, with 1 pF from `out`
to `vdd`.
