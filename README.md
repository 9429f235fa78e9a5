# Pohdem

Pohdem is a mixed-mode GFSK demodulator IP for the single-ended 2 MHz IF of a 433 MHz
receiver, on SKY130 at 1.8 V. It recovers 120 kbps data at ±100 kHz deviation down to 2 mV peak
of IF by counting zero crossings. A limiter squares the IF, a frequency doubler turns each edge
into a trigger, and a one-shot turns each trigger into a pulse of fixed width. The mean of the
pulse train rises with frequency by 2·τ·VDD per hertz (36 mV per 100 kHz for τ = 100 ns at
1.8 V). A third-order Sallen-Key filter takes the mean, and an Allstot hysteresis comparator
slices it against its own RC mean.

The pulse width sets the detector gain, so the one-shot is temperature compensated. An
Oguey-Aebischer current, which rises by about 0.15 %/K, charges about 1.0 pF of cap_mim_m3_1. The
ramp ends at a threshold near 0.87 V that rises with the current, a Banba-style sum of a
pnp_05v5 VEB and the ΔVEB of a 1:8 pnp_05v5 pair held by a two-stage Miller op-amp. Three static
trim pins set the charging current in eight steps.

Every block is transistor level on the kit's devices. Leaf cells are xschem schematics in
`cells/`, the blocks above them are SPICE subcircuits in `blocks/`, and the top cell is `pohdem`
in `blocks/pohdem.spice`. The one-shot core is drawn in Magic by `layout/oneshot_core.tcl`, and
every testbench that instantiates the core simulates its extracted netlist. The other blocks are
not drawn yet and are simulated from their schematics.

## Block diagram

```
           1 kohm source
IF_IN ──►[LIM]── lim_out ──►[DBL]── trig ──►[ONE-SHOT CORE]── pulse_b ──►[LPF]── demod ──►[SLC]──► DATA
           ▲  │                              reference, threshold,         400 kHz       ▲  │
           └──┘ offset loop (RC mean)        ramp, latch, trim DAC                       └──┘ RC mean (threshold)
                                             bias currents ──► LIM DBL LPF SLC
```

| block | contents | leaf cells | current at tt |
|---|---|---|---|
| LIM | on-chip input coupling, a first stage with its offset-correction pair, two gain stages and a comparator with complementary outputs, each output averaged by about 1.7 Mohm and 40 pF | lim_first, lim_stage, lim_comp | 90 uA |
| DBL | RC delay, common-source stage, inverter and transmission gates, a trigger of 19 to 32 ns at each edge over the three corners | doubler | 1.2 uA |
| ONE-SHOT CORE | Oguey-Aebischer reference with start-up and the bias outputs of every block, Banba threshold, ramp comparator, reset-dominant latch, 3-bit current DAC | oa_ref, vth_gen, opamp_vth, os_comp, os_latch, trim_dac | about 50 uA |
| LPF | third-order unity-gain Sallen-Key Butterworth at 400 kHz around a two-stage Miller op-amp | opamp_lpf | 45 uA |
| SLC | Allstot hysteresis comparator against an RC mean of demod (three sections of 1.65 Mohm with 5, 5 and 10 pF, main pole at 65 us) | allstot_comp | 6 uA |

The block currents are schematic figures at tt from the benches limiter_duty (LIM and DBL),
lpf_range (LPF) and slicer_hyst (SLC). No bench measures the core alone, so its figure is
oneshot_drift's 102.4 uA for the core with the doubler, filter and slicer that it drives, less
those three. The trigger widths are from limiter_duty at each corner.

## Layout

![Layout of the one-shot core](doc/oneshot_core_layout.png)

The one-shot core measures 174.3 um by 285.0 um (49,676 um², from `signoff run
signoff/oneshot_core.toml`). Devices sit in rows of their own kind, with their source and drain
wiring on metal 1 and metal 2 tracks between the rows and vertical trunks on metal 3. The matching
follows the circuit:

| group | arrangement |
|---|---|
| pnp_05v5 units | Q1 at the centre of a 3 × 3 array with the eight Q2 units around it, inside a ring of fifteen dummies and the start-up unit QS |
| MN1 and MN2 | one row of 16/1 fingers, the two MN1 units spread among the sixteen MN2 units, dummies at the ends |
| PB mirror and DAC units | one common-centroid array of 3/20 units, the reference's and the DAC's at the centre, a dummy at each row end |
| BG sources of the threshold | three rows in a Latin square of a, b and vth |
| op-amp and comparator pairs | ABBA |
| resistors | one row of 32 um res_high_po_0p69 segments, R0 at the centre, RA and RB interleaved, R3 spread through the row, dummies at the ends |

`make layout` writes build/layout/oneshot_core.gds, and `make layout-picture` draws the picture
above from it with KLayout. DRC is clean in KLayout and Magic, and LVS matches in netgen.

## Ports

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| IF_IN | analog in | 2 MHz IF, 2 mV peak and up, capacitively coupled on chip |
| TRIM2, TRIM1, TRIM0 | static CMOS in | charging current I = Iu·(8 + code); 011 is the untrimmed default |
| DATA | CMOS out | 1 for an IF above 2 MHz, sized for a sky130_fd_sc_hd__inv_2 load |

## Results

Every figure is from the schematic with estimated wire loads, simulated in ngspice 45 on the
kit's models by `signoff sim signoff/pohdem.toml BENCH` on 2026-12-22. A range is the worst
over the row's supplies, temperatures or mismatch seeds at that corner. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| chain_typ_2mv, bit errors at 2 mV | 0 | 0 | | | chain_2mv |
| chain_faded_6mv, bit errors at 6 mV faded | 0 | 0 | 0 | 0 | chain_6mv_faded |
| chain_2mv_all (stretch), bit errors at 2 mV | 0 | 0 | 0 | 0 | chain_2mv |
| supply_current | at most 650 uA | 196.9 uA | (175.7 uA) | (227.4 uA) | chain_2mv |
| oneshot_drift, untrimmed | ±10 % | -2.58 to +0.82 % | -3.52 to +0.93 % | -1.86 to +0.78 % | oneshot_drift |
| pulse width at 1.8 V, 27 C | | 100.0 ns | 113.3 ns | 87.6 ns | oneshot_drift |
| limiter_duty, 20 seeds | 45 to 55 % | 49.79 to 51.22 % | 49.36 to 51.03 % | 50.32 to 51.64 % | limiter_duty |
| lpf_pm | at least 50 deg | 66.3 deg | 70.3 deg | 63.9 deg | lpf_pm |
| vth_pm | at least 50 deg | 80.8 deg | 81.1 deg | 80.6 deg | vth_pm |
| limiter_loop_pm | at least 50 deg | 76.8 deg | 69.0 deg | 81.7 deg | limiter_loop_pm |
| ref_startup, -40 and 85 C | at most 20 us | | 6.46 us | 7.28 us | startup |
| vth_startup, -40 and 85 C | at most 20 us | | 0.95 us | 0.80 us | startup |
| model_gain | ±10 % | not built | not built | not built | model |

The project holds these rows of its own as well.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| chain_2mv_threshold | ±2 mV | 1.03 mV | 1.14 mV | -0.26 mV | chain_2mv |
| chain_faded_threshold | ±2 mV | 1.03 mV | 1.13 mV | 1.16 mV | chain_6mv_faded |
| limiter_settled, 20 seeds | at most 1 mV | 0.21 mV | 0.29 mV | 0.15 mV | limiter_duty |
| limiter_duty_settling | at most 5 us | 1.02 us | 1.02 us | 1.01 us | limiter_loop |
| lpf_input_range, gain at 0.58 V | 0.99 to 1.01 | 1.000 | 1.001 | 1.000 | lpf_range |
| lpf_slow_pulse, 151 ns at 2.12 MHz | ±5 mV | 0.03 mV | -0.08 mV | 0.26 mV | lpf_range |
| slicer_hysteresis | 10 to 24 mV | 14.9 mV | 13.5 mV | 12.0 mV | slicer_hyst |
| slicer_input_range, hysteresis at 0.58 V | 10 to 24 mV | 15.3 mV | 13.8 mV | 12.4 mV | slicer_hyst |
| slicer_offset, 20 seeds | ±5 mV | -0.86 to 1.06 mV | -0.98 to 1.17 mV | -0.89 to 1.07 mV | slicer_offset |
| slicer_hysteresis_mismatch, 20 seeds | 10 to 24 mV | 12.7 to 16.8 mV | 10.9 to 15.8 mV | 10.5 to 13.3 mV | slicer_offset |
| ref_startup_mismatch, 10 seeds | at most 20 us | | 7.70 us | 8.78 us | startup |
| vth_startup_mismatch, 10 seeds | at most 20 us | | 1.12 us | 0.88 us | startup |

limiter_duty_settling counts the first IF period as unsettled whatever its duty, so its
least value is the end of that period, about 1.0 us. The figures above are at that floor, which
means every later period lies within 48 to 52 %.

The filter corner is 400.7, 335.5 and 492.9 kHz at tt, ss_cold and ff_hot, and the adaptive
threshold's time constant is 65.0, 77.8 and 52.7 us (lpf_range and slicer_hyst).

### Chain runs with mismatch

The chain rows run without mismatch in CI. `make chain-mismatch` runs both chain benches with two
fixed mismatch seeds at each corner, which takes about half an hour. Its results, from
`signoff sim signoff/pohdem.toml BENCH --corner CORNER --samples 2` on 2026-12-22 (schematic),
follow. The spread of demod comes mostly from the threshold generator's mismatch, which moves
the pulse width.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| chain_2mv, bit errors | 0, 0 | 0, 0 | 0, 0 |
| chain_6mv_faded, bit errors | 0, 0 | 0, 0 | 0, 0 |
| chain_2mv, thr_err_mv | 0.49 to 0.91 | 0.90 to 1.15 | 1.01 to 1.73 |
| chain_2mv, mean demod before the pattern | 1.050 to 1.158 V | 0.849 to 0.993 V | 1.279 to 1.363 V |

## Using the IP

You need ngspice, xschem, Magic, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), tclsh with
tcllib, and `signoff`, the sign-off command that judges every row. Only a run whose last line is
SIGNOFF PASS is signed off. While the open items in `signoff/pending` stand, the run ends SIGNOFF
OPEN.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells into build/cells, writes the GFSK stimuli into build/stim and draws the core |
| `make chain` | runs the whole chain at tt with 2 mV of IF and prints the sent and received bits, the bit errors and the supply current |
| `make test` | what CI runs: the build, the Tcl tests, `signoff run` on every configuration in signoff/, then the pending list |
| `make chain-mismatch` | both chain benches with two mismatch seeds at every corner, outside CI |
| `make chain-long-run` | the chain at ff_hot with a run of ten equal bits, outside CI |
| `make crossings` | each block's benches once at the crossings of doc/crossings.md, outside CI |
| `make layout` | draws the one-shot core into build/layout |
| `make layout-picture` | redraws doc/oneshot_core_layout.png from the layout |

The stimulus is written by `tools/gfsk.tcl` (GFSK with BT = 0.5, 5 us of unmodulated IF, then the
preamble 1010 and the data 1110 0010, with an optional 50 % fade at 36 kHz). `tools/biterrors.tcl`
counts a bit error for each bit sampled wrong at bit centre plus 1.2 us, and for each DATA
transition beyond the pattern's own, counted from the end of the lead to the end of the run. It
prints the median latency of the DATA edges against the pattern's.

## Open items

The real-number model, its planted fault, the trim search and the datasheet are not built yet.
They stand in `signoff/pending` with their reasons, which CI prints.

## Background

The design ports "A 2 MHz GFSK Integrated Demodulator" (Vo Tuan Nam, Doan Duy and Ho Quang Tay,
ICDREC, Vietnam National University Ho Chi Minh City) from 130 nm at 3.3 V to SKY130 at 1.8 V.
The published threshold is a bandgap with an LDO, which the 1.8 V supply has no headroom for, so
Pohdem sums a VEB and a ΔVEB current into one resistor instead. The design review of the plan is
in `doc/design_review.rst`, and the failures met while designing are in `doc/design-notes.md`.
