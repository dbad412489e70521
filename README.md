# ALEC

ALEC is the laser-bias current DAC of one VCSEL lane on IHP SG13G2. It is an 8-bit current-steering
sink with a 10 uA step and 2.55 mA at code 255, drawn through the laser from the 3.0 to 3.6 V rail
into `out`. Its reference is a self-biased bandgap core with no op-amp, and the sink gate line is
RC-filtered with a corner near 800 Hz, so that at 1 MHz the output noise is the thermal noise of the
sinks themselves. All figures are untrimmed.

```
          vdd                                                          vdd
           |                                                            |
   alec_startup --> alec_core --iref 20 uA--> alec_bias                 laser (bench model)
      |  byp (timer) --------------------------^   |  vgn (R_f, C_f, bypass)   |
      |                                            |  vcn (decoupled)          out
      |                                            v                           |
   code[7:0], clk --> alec_decoder --t1..t15, b0..b3--> alec_lshift x19 --> alec_steer x19 <-- alec_sinks
                      (1.2 V)              alec_vddlok --^    (to vdd)      dump side to vdd   (255 units)
```

## Results

Every figure below comes from one whole `.ci/run` on a clean clone of commit 2d77a30 (36 minutes on
8 cores), with `alec_sinks` as its extracted layout (capacitance only) and every other block as its
schematic. Each row was run at the three corners of the specification (typical: tt, 3.3 V, 27 C;
slow_cold: ss, 3.0 V, -40 C; fast_hot: ff, 3.6 V, 85 C). The rows with samples were run over 30
fixed-seed mismatch samples at each corner, and the worst is given. The rows below the
specification's own are the project's: power-up with `vddl` absent, late and first, start-up
overshoot, full scale over the mismatch samples, held against stepped linearity readings, the
settling of a full-scale code step, and recovery from the core's two dead states.

| Row | Limit | Unit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| dnl | at most 0.5 | LSB | 0.201 (worst of 30) | 0.234 (worst of 30) | 0.178 (worst of 30) |
| inl | at most 1 | LSB | 0.397 (worst of 30) | 0.476 (worst of 30) | 0.337 (worst of 30) |
| noise | at most 30 | pA/rtHz | 16.15 | 14.25 | 17.7 |
| tempco | at most 3 | % | 0.345 | 0.652 | 0.233 |
| compliance | at most 0.5 | LSB | 0.414 | 0.407 | 0.440 |
| settle | at most 200 | us | 17.4 | 29.3 | 14.5 |
| vce | at most 1.5 | V | 0.700 | 0.784 | 0.626 |
| iq | at most 200 | uA | 57.0 |  |  |
| function_typical | at least 2.4735, at most 2.6265 | mA | 2.541 |  |  |
| function_fs | at least 2.04, at most 3.06 | mA | 2.541 | 2.274 | 2.846 |
| function_codes | at most 0 |  | 0 | 0 | 0 |
| loop | at least 3 | dB | 5.27 | 5.35 | 5.14 |
| noise_integrated (stretch) | at most 0.2 | uA rms | 0.132 | 0.0944 | 0.188 |
| vddl_absent | at most 10 | uA | 0.224 | 0.365 | 0.134 |
| vddl_late | at most 10 | uA | 0.224 | 0.365 | 0.134 |
| vddl_first | at most 10 | uA | 0.147 | 0.265 | 0.0946 |
| overshoot | at most 10 | % | 0.564 | 10.9 (not met) | 0.208 |
| fs_samples | at least 8, at most 12 | uA | 9.20 to 11.15 | 8.31 to 9.93 | 10.15 to 12.54 (not met) |
| linearity_hold | at most 0.1 | LSB | 0.052 (worst of 30) | 0.064 (worst of 30) | 0.053 (worst of 30) |
| step_settle | at most 1 | us | 0.0248 | 0.0252 | 0.0244 |
| restart_dead | at most 200 | us | 10.5 | 22.4 | 8.18 |
| restart_low | at most 200 | us | 6.82 | 19.8 | 6.08 |

The same run ended SIGNOFF PASS on `signoff/alec_sinks.toml` (DRC, LVS, `segments_inl` and the
layout fault) and SIGNOFF OPEN on `signoff/alec.toml`, where the circuit fault was caught. The
rows `overshoot` and `fs_samples` are not met and stand in `signoff/pending` with the model rows,
the decoder's bench, reset test and flow rows, the remaining planted faults, the compliance margin,
a compliance miss at one crossing (0.585 LSB at ff, 3.6 V, -40 C) and the crossings with supply
ramps. The linearity bench takes 77 to 118 s a run on one thread, over its 60 s budget, and is
listed there too.

## Drawn unit array

![alec_sinks layout](doc/alec_sinks_layout.png)

`alec_sinks` is drawn by `layout/alec_sinks.py` (`make gds`), which writes `build/gds/alec_sinks.gds`
and the picture above. The sink and the cascode of a unit are the kit's `nmosHV` PCells, made by
KLayout at the sizes of `SINK` and `CASCODE` in `alec/placement.py`, and share one diffusion. A
`ptap1` tie beside each sink carries its source to `vss`. The units stand in the 16 x 16 map of
`alec/placement.py` inside a ring of 68 dummies, all at the same orientation. Every row has its own
`vgn` and `vcn` lines on Metal2, fed from two Metal3 spines at the left, and 16 drain tracks on
Metal4, one for each column, which run to the 19 segment buses on Metal3 at the right. Each gate
line lies under a `vss` shield on Metal4, and the `vss` column lines on Metal3 also cover the gates,
so no drain wire couples onto `vgn` directly. Dummies have their gates, drains and sources on `vss`.
The array measures 111.8 x 171.9 um (19,218 um2). The script also draws any cascode from 4 to
8 um wide and 0.5 to 2 um long, where the shared strip keeps only the cascode's contacts.

The configuration `signoff/alec_sinks.toml` (kind analog) holds the array to the specification's
`segments_inl` row. Its testbench `benches/segments.sp` sets `vgn` from 20 uA into a two-unit replica
and `vcn` from 10 uA into a copy of the bias block's cascode bias, holds each segment node at its
voltage with `out` at 0.9 V (the lowest of the three corners, which is fast_hot), and sums the
19 segment currents into the 256-code transfer. Without mismatch the replica gives `vcn` 1.352,
1.337 and 1.345 V at typical, slow_cold and fast_hot, against 1.352, 1.304 and 1.394 V in an
operating point of the whole circuit on the schematic with `out` at 0.9 V.

The rows below come from the script at commit ab20b40, before it learned wider cascodes, which
draws the 4/0.5 um unit with the same outline. A `signoff run signoff/alec_sinks.toml` in CI on a
clean clone of commit ec8d837 (8/1.5 um cascode) also ended in SIGNOFF PASS, with the layout fault
caught.

| Check | Result (extracted layout) | Run |
|---|---|---|
| DRC, KLayout deck | 0 errors | `signoff run signoff/alec_sinks.toml -j 2` |
| LVS, Magic and netgen | match, 648 devices | same run |
| segments_inl, worst of 30 samples | 0.371 typical, 0.407 slow_cold, 0.340 fast_hot LSB (limit 1) | same run, 2 min 4 s on two threads |
| wiring capacitance | 0.07 to 0.39 pF on `sb0` to `sb3`, 0.59 to 0.74 pF on `st1` to `st15`, 0.73 pF on `vgn`, 0.43 pF on `vcn` | same run |
| compliance | 0.414 LSB, 2.541 mA at 0.9 V | `signoff sim signoff/alec.toml compliance --corner typical` |
| noise at 1 MHz | 16.15 pA/rtHz, 0.132 uA rms integrated | `signoff sim signoff/alec.toml noise --corner typical` |
| function and step settling | 2.541 mA at code 255, 0 code errors, 0.025 us | `signoff sim signoff/alec.toml system --corner typical` |
| linearity, no mismatch | INL 0.094 LSB, DNL 0.003 LSB (schematic: 0.046 and 0.002) | `signoff sim signoff/alec.toml linearity --corner typical --samples 0` |

The whole-circuit rows of `signoff/alec.toml` simulate the extracted array in place of its
schematic, and `spice/alec_array.sp` keeps only the estimated load of the output bus.

## Use

Two commands on a fresh machine of the `chip` kind, from the project root:

| Command | What it does |
|---|---|
| `make` | builds the Python environment, the gm/ID tables and the decoder, then simulates the whole DAC at typical and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make gds` | draws the unit array into `build/gds/alec_sinks.gds` and renews its picture |
| `make crossings` | runs the shortest benches at the supply, temperature and passive crossings (`crossings/alec_crossings.toml`, outside CI) and writes `doc/crossings.rst`, misses included |

`make sizing` prints the device sizes computed from the gm/ID tables beside the sizes in the
netlists. `signoff/pending` lists every row and part of the specification that is not met or not
built yet.

The project needs the sign-off command `signoff`, installed on the machine with ngspice 45, Icarus
Verilog, KLayout and the ihp-sg13g2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is
signed off. While rows stand in `signoff/pending`, `signoff run` ends with SIGNOFF OPEN.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: leaf blocks `alec_core`, `alec_startup`, `alec_bias`, `alec_sinks`, `alec_steer`, `alec_lshift`, `alec_vddlok`, and the parents `alec_array` and `alec` |
| `layout/alec_sinks.py` | the drawing script of the unit array |
| `rtl/alec_decoder.sv` | binary-to-thermometer decoder, registered on the 50 MHz clock |
| `benches/` | ngspice decks, their post scripts and the decoder's co-simulation wrapper |
| `alec/` | gm/ID sweeps, sizing, the array placement, and the measurements that the post scripts use |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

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

The bench laser is a junction diode in series with 50 Ohm from `vdd` to `out`, with 1 pF from `out`
to `vdd`.
