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
                      (1.2 V)              alec_vddlok --^    (to vdd)      dump side to vdd   (255 units)
```

## Results

Every figure below comes from one whole `.ci/run` on a clean clone of commit 8cd14b0 (2961 s, 49.4
minutes on 8 cores), with `alec_sinks` and `alec_core` as their extracted layouts (capacitance
only) and every other block as its schematic. The run is over the 30 minutes that CI aims at,
mostly for the linearity bench (`linearity_time` in `signoff/pending`). Each row was run at the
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
| dnl | at most 0.5 | LSB | 0.256 (worst of 30) | 0.292 (worst of 30) | 0.228 (worst of 30) |
| inl | at most 1 | LSB | 0.403 (worst of 30) | 0.483 (worst of 30) | 0.345 (worst of 30) |
| noise | at most 30 | pA/rtHz | 16.0 | 14.1 | 17.5 |
| tempco | at most 3 | % | 0.353 | 0.644 | 0.218 |
| compliance | at most 0.5 | LSB | 0.169 | 0.174 | 0.188 |
| settle | at most 200 | us | 19.0 | 26.8 | 15.4 |
| vce | at most 1.5 | V | 0.613 | 0.715 | 0.521 |
| iq | at most 200 | uA | 77.9 | | |
| function_typical | at least 2.4735, at most 2.6265 | mA | 2.54 | | |
| function_fs | at least 2.04, at most 3.06 | mA | 2.54 | 2.28 | 2.85 |
| function_codes | at most 0 |  | 0 | 0 | 0 |
| loop | at least 3 | dB | 5.31 | 5.45 | 5.15 |
| model_noise | at most 15 | % | 1.31 | 1.32 | 1.37 |
| noise_integrated (stretch) | at most 0.2 | uA rms | 0.0990 | 0.0777 | 0.126 |
| model_yield (stretch) | at least 99 | % | 100 (worst of 2) | 100 (worst of 2) | 100 (worst of 2) |
| decoder_bench | at most 0 |  | 0 |  |  |
| decoder_codes | at least 256 |  | 256 |  |  |
| decoder_reset | at most 0 |  | 0 |  |  |
| flow_routing | at most 0 |  | 0 |  |  |
| flow_setup | at least 0 | ns | 8.92 | | |
| flow_hold | at least 0 | ns | 0.176 | | |
| flow_derate | at least 5 | % | 5 |  |  |
| vddl_absent | at most 10 | uA | 0.209 | 0.461 | 0.136 |
| vddl_late | at most 10 | uA | 0.209 | 0.461 | 0.136 |
| vddl_first | at most 10 | uA | 0.138 | 0.270 | 0.0988 |
| overshoot | at most 10 | % | 0.275 | 0.487 | 0.149 |
| fs_samples | at least 8, at most 12 | uA | 9.78 to 10.2 | 8.75 to 9.13 | 11.0 to 11.4 |
| fs_sigma | at most 0.015 | of the mean | 0.00983 | 0.0102 | 0.00974 |
| step_settle | at most 1 | us | 0.0251 | 0.0256 | 0.0250 |
| restart_dead | at most 200 | us | 12.6 | 20.5 | 8.85 |
| restart_low | at most 200 | us | 8.85 | 13.4 | 7.12 |
| linearity_hold | at most 0.1 | LSB | 0.0418 (worst of 30) | 0.0604 (worst of 30) | 0.0370 (worst of 30) |
| core_window | at most 0 |  | 0 | 0 | 0 |
| noise_rf_share | at most 10 | % | 1.63 | 0.980 | 2.87 |
| noise_reference_share | at most 10 | % | 0.151 | 0.0915 | 0.300 |

`fs_sigma` is the sigma of full scale over its mean across the 30 linearity samples. Its split by
block, 30 seeds with mismatch in one group of devices at a time at typical, is in
`doc/fs_split.rst` (`make fs-split` on commit 60afa5c, with the schematic core): 1.20% with all
devices, of which the npn13G2 pair (32 and 128 units) gives 0.67%, the replica 0.61%, the NMOS pair
0.32% and the PMOS units 0.23%. The extracted core draws its mismatch finger by finger, and its
`fs_sigma` of 0.97 to 1.02% in the run above is one draw of 30 samples a corner; the split has not
been run on it.

The same run ended SIGNOFF PASS on `signoff/alec.toml`, `signoff/alec_sinks.toml` and
`signoff/alec_core.toml`: every row above and every row of the temperature setting below was met,
the seven planted faults of `signoff/alec.toml` were caught, and each drawn block passed DRC and LVS
with its layout fault caught. The linearity runs took 128 to 197 s each, eight at a time, and
`signoff/pending` lists that run time against a budget of 60 s a run, which the attempts recorded in
`doc/design_notes.rst` have not brought down.

The shortest benches were also run once at five supply, temperature and passive crossings, and
start-up with 1 us and 1 ms supply ramps at slow_cold and fast_hot (`make crossings` on commit
f3db58b, extracted array): every row met, listed in `doc/crossings.rst`, with compliance at most
0.251 LSB and restart at most 20.2 us. The run of that table before it, on commit 6a3d946, lost the
restart at ff, 3.6 V, -40 C to a step-size collapse; the restart deck now takes a 30 ns step for
the restart from zero current and itl2=200 for the low state (design notes). That table is of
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

The rows of the rising settings, on the extracted core and array:

| Row | Limit | Setting | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|
| track_line | at most 1.0% | 11 | 0.836 | 0.811 | 0.863 | A |
| track_fs27 | within 2% at typical | 11 | -0.0070 | -7.7 (printed) | +11.7 (printed) | A |
| track_noise | at most 30 pA/rtHz | 11 | 16.0 | 13.2 | 18.9 | A |
| track_compliance | at most 0.5 LSB | 11 | 0.169 | 0.192 | 0.255 | A |
| track_compliance_samples | at most 0.5 LSB | 11 | | | 0.266 (worst of 30) | A |
| track_settle | at most 200 us | 11 | 19.0 | 27.1 | 15.0 | A |
| track_overshoot | at most 10% | 11 | 0.276 | 0.508 | 0.143 | A |
| track_vce | at most 1.5 V | 11 | 0.613 | 0.710 | 0.529 | A |
| track_vddl_late | at most 200 us | 11 | 0 | 3.05 | 1.2 | A |
| track_switch | at most 2 ms | 00 to 11 and back | | 922 us | 369 us | A |
| track_switch_band | at most 0 LSB | 00 to 11 and back | | 0 | 0 | A |
| track_switch_overlap | at most 0.3 V | 00 to 11 and back | | 0.048 | 0.133 | A |
| track_switch_byp | at most 0.1 of `vdd` | 00 to 11 and back | | 7.0e-6 | 1.7e-5 | A |
| tcshift_gap | at least 0.02 ns | either pin, 0 to 1 and back | 0.431 | 0.514 | 0.362 | A |
| track_slope | at most 0.025 %/K | 01, 10, 11 | 0.0055 (worst of 90) | 0.0101 (worst of 90) | 0.0082 (worst of 90) | A |
| every row of `doc/track.rst` | as there | 01, 10 | met | met | met | B |

A is the clean-clone `.ci/run` of commit 8cd14b0 above, and B `make track` on commit a94ea1d, with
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
for comparison only. In the run above the model's density at 1 MHz lies within 1.31 to 1.37% of the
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
netlist that the benches simulate, so each is caught on the extracted core.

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

## Drawn unit array

![alec_sinks layout](doc/alec_sinks_layout.png)

`alec_sinks` is drawn by `layout/alec_sinks.py` (`make gds`), which writes `build/gds/alec_sinks.gds`
and the picture above. The sink and the cascode of a unit are the kit's `nmosHV` PCells, made by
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
net comes near `vgn`. Dummies have their gates, drains and sources on `vss`. The array measures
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

The rows below come from the same clean-clone `.ci/run` of commit 8cd14b0 as the table above, with
the 8/1.5 um unit cascode, except the wiring capacitance, which was summed from the extraction of
the clean-clone `.ci/run` of commit 37b6395 with the same layout script.

| Check | Result (extracted layout) | Run |
|---|---|---|
| DRC, KLayout deck | 0 errors | `signoff run signoff/alec_sinks.toml` |
| LVS, Magic and netgen | match, 648 devices and 22 ports | same run |
| segments_inl, worst of 30 samples | 0.353 typical, 0.385 slow_cold, 0.325 fast_hot LSB (limit 1) | same run |
| wiring capacitance, each net's extracted couplings summed | 0.08 to 0.46 pF on `sb0` to `sb3`, 0.65 to 0.87 pF on `st1` to `st15`, 0.90 pF on `vgn`, 1.02 pF on `vcn`, 9.19 pF in all | `.ci/run` of commit 37b6395 |
| layout fault (one unit's drain on the next segment's bus) | caught by LVS | same run |
| compliance | 0.169 LSB, 2.544 mA at 0.9 V, typical | `signoff run signoff/alec.toml`, same `.ci/run` |
| noise at 1 MHz | 16.0 pA/rtHz, 0.0990 uA rms integrated, typical | same |
| function and step settling | 2.543 mA at code 255, 0 code errors, 0.025 us, typical | same |

The whole-circuit rows of `signoff/alec.toml` simulate the extracted array in place of its
schematic, and `spice/alec_array.sp` keeps only the estimated load of the output bus.

## Drawn reference core

![alec_core layout](doc/alec_core_layout.png)

`alec_core` is drawn by `layout/alec_core.py` (`make gds`), which writes `build/gds/alec_core.gds`
and the picture above. The core is three parts stacked on a channel of Metal3 trunks at its left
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

The rows below come from the clean-clone `.ci/run` of commit 8cd14b0 of the results table.

| Check | Result (extracted layout) | Run |
|---|---|---|
| size | 161.5 x 225.5 um, 36,416 um2 | `make gds`, `signoff run signoff/alec_core.toml` |
| DRC, KLayout deck | 0 errors | `signoff run signoff/alec_core.toml` |
| LVS, Magic and netgen | match, 252 devices and 13 ports | same run |
| wiring capacitance, the extraction's couplings summed | 2.30 pF | same run |
| core_tempco, worst of 30 samples | 0.478 typical, 0.732 slow_cold, 0.509 fast_hot % (limit 3) | same run |
| layout fault (one Q2 unit strapped to `ta`) | caught by LVS | same run |
| every row of `signoff/alec.toml` | met, with the extracted core in every bench | `signoff run signoff/alec.toml`, same `.ci/run` |

## Use

Two commands on a fresh machine of the `chip` kind, from the project root:

| Command | What it does |
|---|---|
| `make` | builds the Python environment, the gm/ID tables and the decoder, then simulates the whole DAC at typical and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/`, side by side, printing each log when all have ended |
| `make gds` | draws the unit array and the core into `build/gds/` and renews their pictures; for the core it also writes the netlist that the benches simulate (`make core` remakes both) |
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
| `layout/alec_sinks.py`, `layout/alec_core.py` | the drawing scripts of the unit array and the reference core, with the shapes and KLayout steps they share in `layout/drawing.py` |
| `rtl/alec_decoder.sv` | binary-to-thermometer decoder, registered on the 50 MHz clock |
| `flow/` | the decoder's stock OpenROAD flow: configuration, constraints and the script that prints its figures |
| `benches/` | ngspice decks and their post scripts, the model's bench and decks, the decoder's testbench, reset test and co-simulation wrapper |
| `alec/` | gm/ID sweeps, sizing, the array placement, the simulated netlist of the drawn core, the measurements that the post scripts use, the model, and the generators of the datasheet and the records |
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
