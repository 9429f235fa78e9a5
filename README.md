# Pohdem

Pohdem is a mixed-mode GFSK demodulator IP for the single-ended 2 MHz IF of a 433 MHz
receiver, on SKY130 at 1.8 V. It recovers 120 kbps data at ±100 kHz deviation by counting zero
crossings. At 2 mV peak of IF it receives the noiseless 12-bit test pattern without error at
every corner from -40 to 85 C (chain_2mv, extracted core). With the limiter's own noise, the
model estimates a bit-error rate of 1e-3 at 0.89, 0.34 and 2.31 mV peak at tt, ss_cold and
ff_hot (`make sensitivity`, model with noise from `.noise`), so at 85 C on the fast corner 2 mV
gives about 3e-3. After the IF turns on, the default mode 0 decides right after 167 to 392 us
(`make chain-acquisition`); mode 1 raises SYNC 44.5 to 44.7 us after the IF when ACQ rises as
the IF and its preamble start, within its 8-bit preamble (chain_mode1).

On a fresh machine two commands do all the set-up and the work, as root:

```
make chain    # the whole chain at tt with 2 mV of IF: sent and received bits, bit errors, supply current
make test     # what CI runs: the build, the Tcl tests, signoff run on every configuration, the pending list
```

Each installs the Debian packages that it needs (tcl and tcllib, through `make deps`). The
machine must also hold ngspice, xschem, Magic, Verilator, Icarus Verilog, the sky130A PDK under
`$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the sign-off command that judges every row. Only
a run whose last line is SIGNOFF PASS is signed off. While the open items in `signoff/pending`
stand, the run ends SIGNOFF OPEN.

A limiter squares the IF, a frequency doubler turns each edge into a trigger, and a one-shot
turns each trigger into a pulse of fixed width. The mean of the pulse train rises with frequency
by 2·τ·VDD per hertz (36 mV per 100 kHz for τ = 100 ns at 1.8 V). A third-order Sallen-Key filter
takes the mean (demod), and an Allstot hysteresis comparator slices it. In mode 0 (MODE low, the
specification's slicer) the threshold is an RC mean of demod. In mode 1 (MODE high) it is the
midpoint of a peak and a valley holder, which the control logic arms when ACQ rises and again
when the holders caught noise, so the threshold acquires within the preamble and follows a
carrier offset.

The pulse width sets the detector gain, so the one-shot is temperature compensated. An
Oguey-Aebischer current, which rises by about 0.15 %/K, charges about 1.0 pF of cap_mim_m3_1. The
ramp ends at a threshold near 0.87 V that rises with the current, a Banba-style sum of a
pnp_05v5 VEB and the ΔVEB of a 1:8 pnp_05v5 pair held by a two-stage Miller op-amp. Three static
trim pins set the charging current in eight steps.

Every analog block is transistor level on the kit's devices. Leaf cells are xschem schematics in
`cells/`, the blocks above them are SPICE subcircuits in `blocks/`, and the top cell is `pohdem`
in `blocks/pohdem.spice`, which joins the analog chain `pohdem_analog` to the logic. The one-shot
core is drawn in Magic by `layout/oneshot_core.tcl`, and every testbench that instantiates the
core simulates its extracted netlist (see Layout). The other blocks are not drawn yet and are
simulated from their schematics.

The control logic of mode 1, `pohdem_ctrl`, is synthesisable SystemVerilog in `rtl/`. It divides
CLK (16 MHz) by four, arms the holders, finds the preamble (SYNC) and recovers the bit clock
(DCLK, with the data on SDATA). Its self-checking Icarus testbench is the command bench
logic_bench (`make logic-bench`), and `make` builds it into build/rtl/pohdem_ctrl.vvp for
ngspice's d_cosim, in which the mode-1 chain testbench runs it with the transistors. The model
does not compile it yet, and it has no OpenROAD flow yet. Its design and timing are in
`doc/design-notes.md` (Logic).

A real-number SystemVerilog model of the five signal blocks in `model/`, built by Verilator,
carries the records that are too long for the transistors. It takes its pulse width, trigger
width, limiter delay, filter corner, hysteresis and threshold time constant from transistor runs
at the same corner, and its discriminator gain is held within 10 % of the transistors'. It has
mode 0 only so far. The user's guide, with the characteristics, the trim table, the sensitivity
estimate and the plots, is `doc/datasheet.md`.

## Block diagram

```
           1 kohm source
IF_IN ──►[LIM]── lim_out ──►[DBL]── trig ──►[ONE-SHOT CORE]── pulse_b ──►[LPF]── demod ──►[SLC]─────────► DATA
           ▲  │                              reference, threshold,         400 kHz        │  ▲ threshold   │
           └──┘ offset loop (RC mean)        ramp, latch, trim DAC                        │  │ MODE 0: RC mean
                                             bias currents ──► LIM DBL LPF SLC            │  │ MODE 1: (peak + valley)/2
                                                                                          ▼  │                │
                                                                              [PEAK, VALLEY, MID] ◄── ARM ──┐  │
                                                                                                            │  ▼
                                                          CLK, ACQ, MODE ──────────────────────────► [pohdem_ctrl] ──► SYNC, SDATA, DCLK
```

| block | contents | leaf cells | current at tt |
|---|---|---|---|
| LIM | on-chip input coupling, a first stage with its offset-correction pair, two gain stages and a comparator with complementary outputs, each output averaged by about 1.7 Mohm and 40 pF | lim_first, lim_stage, lim_comp | 85.0 to 94.9 uA |
| DBL | RC delay, common-source stage, inverter and transmission gates, a trigger of 19.3 to 30.5 ns at each edge over the three corners (model bench) | doubler | 3.0 to 3.2 uA |
| ONE-SHOT CORE | Oguey-Aebischer reference with start-up and the bias outputs of every block, Banba threshold, ramp comparator, reset-dominant latch, 3-bit current DAC | oa_ref, vth_gen, opamp_vth, os_comp, os_latch, trim_dac | about 83 uA |
| LPF | third-order unity-gain Sallen-Key Butterworth at 400 kHz around a two-stage Miller op-amp | opamp_lpf | 45.2 uA |
| SLC | Allstot hysteresis comparator; in mode 0 against an RC mean of demod (three sections of 1.65 Mohm with 5, 5 and 10 pF, 63 % of a step in 75.0 us, model bench), in mode 1 against the holders' midpoint, chosen by a transmission-gate mux | allstot_comp, thr_mux | 6.0 uA |
| PEAK, VALLEY, MID | mode 1 only: two current-output OTA holders, each with a one-way device onto about 11 pF of cap_mim_m3_1, a reset device switched by ARM and a droop of about 0.5 nA from the reference, and a two-pair unity-gain midpoint; unbiased in mode 0 | hold_bias, hold_peak, hold_valley, hold_mid | 5.3 uA in hold, 7.7 uA in ARM (mode 1); 0.2 nA (mode 0) |
| pohdem_ctrl | mode 1 only: divide-by-four, reset on ACQ low, DATA synchroniser and glitch filter, ARM sequencer, preamble detector, bit clock; 45 flip-flops of synthesisable SystemVerilog, run by Icarus through d_cosim in the chain testbench | rtl/pohdem_ctrl.sv | not simulated at transistor level |

The block currents are from the CI run named under Results, at tt: limiter_duty over its 20
seeds (LIM and DBL), lpf_range (LPF) and slicer_hyst (SLC, mode 0), all on schematics. No bench
measures the core alone, so its figure is oneshot_drift's 137.1 uA at 1.8 V and 27 C for the
extracted core with the doubler, filter and slicer comparator that it drives, less those three. The holders' currents are from holder_mid at tt without mismatch (`signoff sim
signoff/pohdem.toml holder_mid --corner tt`, 2026-12-24, schematic), on a supply of their own.
The trigger widths are from the model bench at each corner.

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

The benches simulate build/pex/oneshot_core.spice, which `make` writes from Magic's extraction
(`signoff extract`, wiring capacitance included) by leaving out the 61 dummies whose terminals all
lie on one net (`tools/dropshorted.tcl`). Such a device carries no current and no charge, and
without them a 4 us transient of the whole chain ran 23 % faster. `signoff run` matches this
netlist against the schematic and checks that it holds Magic's capacitance. The mismatch seeds
draw a different sample for each device than they did with the dummies in the netlist, so the
figures under mismatch differ from those of earlier runs by a new draw.

## Ports

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| IF_IN | analog in | 2 MHz IF, 2 mV peak and up, capacitively coupled on chip |
| TRIM2, TRIM1, TRIM0 | static CMOS in | charging current I = Iu·(8 + code); 011 is the untrimmed default |
| DATA | CMOS out | 1 for an IF above 2 MHz, sized for a sky130_fd_sc_hd__inv_2 load |
| MODE | static CMOS in | 0: the specification's slicer, threshold from the RC mean; 1: threshold from the holders' midpoint, with the logic running |
| ACQ | CMOS in | mode 1: high while the receiver expects a packet; low resets the logic and holds ARM high, and ARM stays high for 6 us after ACQ rises |
| CLK | CMOS in | mode 1: 16 MHz ±200 ppm, divided by four inside |
| SYNC | CMOS out | mode 1: high once three consecutive intervals of one bit ±20 % came after ARM fell; low on ACQ low, when two of the last four intervals are off the bit grid, or after 32 bits without an edge |
| SDATA | CMOS out | mode 1: at each rising edge of DCLK, DATA as sampled at the rise before it (one bit late); low while SYNC is low |
| DCLK | CMOS out | mode 1: recovered 120 kHz bit clock, rising at the bit centre where DATA is sampled; low while SYNC is low |

## Results

Every figure below is from the `.ci/run` of 2026-12-24 on a clean clone of commit c28989c
(`signoff run signoff/pohdem.toml` and `signoff run signoff/oneshot_core.toml`, both SIGNOFF
PASS), unless a table says otherwise, simulated in
ngspice 45 on the kit's models. The column "netlist" says which core each bench simulates:
"extracted" is the one-shot core extracted from its layout by Magic with its wiring
capacitance, with the other blocks of the bench on their schematics, and "schematic" means that
the bench holds no core or holds it as a schematic. A range is the worst over the row's supplies,
temperatures or mismatch seeds at that corner. The corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| row | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| chain_typ_2mv, bit errors at 2 mV | 0 | 0 | | | chain_2mv | extracted |
| chain_faded_6mv, bit errors at 6 mV faded | 0 | 0 | 0 | 0 | chain_6mv_faded | extracted |
| chain_2mv_all (stretch), bit errors at 2 mV | 0 | 0 | 0 | 0 | chain_2mv | extracted |
| supply_current | at most 650 uA | 224.5 uA | (198.5 uA) | (257.8 uA) | chain_2mv | extracted |
| oneshot_drift, untrimmed | ±10 % | -2.10 to +1.09 % | -2.75 to +1.41 % | -1.85 to +0.87 % | oneshot_drift | extracted |
| oneshot_drift_extracted, untrimmed | ±10 % | -2.09 to +1.09 % | -2.78 to +1.39 % | -1.84 to +0.87 % | oneshot_drift | extracted |
| pulse width at 1.8 V, 27 C | | 100.0 ns | 112.2 ns | 89.0 ns | oneshot_drift | extracted |
| limiter_duty, 20 seeds | 45 to 55 % | 48.45 to 50.71 % | 47.82 to 50.53 % | 48.87 to 50.82 % | limiter_duty | schematic |
| lpf_pm | at least 50 deg | 69.7 deg | 73.6 deg | 67.0 deg | lpf_pm | schematic |
| vth_pm | at least 50 deg | 85.7 deg | 90.4 deg | 81.8 deg | vth_pm | schematic |
| limiter_loop_pm | at least 50 deg | 75.6 deg | 68.1 deg | 80.7 deg | limiter_loop_pm | schematic |
| ref_startup, -40 and 85 C | at most 20 us | | 8.26 us | 12.16 us | startup | extracted |
| vth_startup, -40 and 85 C | at most 20 us | | 2.42 us | 1.40 us | startup | extracted |
| model_gain, model against transistors | ±10 % | +0.20 % | +0.18 % | +0.19 % | model | extracted and model |
| model_prbs_p20k and model_prbs_m20k (stretch), errors in 2000 bits | 0 | 0 and 0 | 0 and 0 | 0 and 0 | model | model |

oneshot_drift_extracted is the row of the drawn core's own configuration, on the same bench. The
two differ by up to 0.03 percentage points, because the two configurations give ngspice the
same netlists in a different order.
The project holds these rows of its own as well.

| row | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| chain_2mv_threshold | ±2 mV | -1.11 mV | -0.77 mV | -1.31 mV | chain_2mv | extracted |
| chain_faded_threshold | ±2 mV | -1.09 mV | -0.67 mV | -1.26 mV | chain_6mv_faded | extracted |
| chain_2mv_avg_settled | ±1 mV | 0.51 mV | 0.47 mV | 0.55 mV | chain_2mv | extracted |
| chain_faded_avg_settled | ±1 mV | 0.54 mV | 0.48 mV | 0.62 mV | chain_6mv_faded | extracted |
| chain_2mv_latency | 0.7 to 2.7 us | 2.08 us | 2.23 us | 1.78 us | chain_2mv | extracted |
| chain_faded_latency | 0.7 to 2.7 us | 2.07 us | 2.23 us | 1.78 us | chain_6mv_faded | extracted |
| idle_current, no IF against IF | at most 1.05 | 1.014 | 1.005 | 1.014 | chain_silence | extracted |
| oneshot_spread, untrimmed, 20 seeds | 73 to 137 ns | 97.9 to 102.9 ns | 109.2 to 116.8 ns | 85.8 to 89.2 ns | oneshot_spread | extracted |
| limiter_settled, 20 seeds | at most 1 mV | 0.10 to 0.31 mV | 0.02 to 0.27 mV | 0.08 to 0.26 mV | limiter_duty | schematic |
| limiter_duty_settling, 2, 6, 100 and 500 mV | at most 5 us | 1.02 us | 0.53 us | 1.02 us | limiter_loop | schematic |
| limiter_cm_pm | at least 50 deg | 96.4 deg | 97.0 deg | 97.0 deg | limiter_cm_pm | schematic |
| ref_loop_margin, least return difference | at least -14 dB | -11.94 dB | -12.38 dB | -11.72 dB | ref_loop | schematic |
| lpf_input_range, gain at 0.58 V | 0.99 to 1.01 | 1.000 | 1.001 | 1.000 | lpf_range | schematic |
| lpf_slow_pulse, 151 ns at 2.12 MHz | ±5 mV | 0.04 mV | -0.12 mV | 0.11 mV | lpf_range | schematic |
| slicer_hysteresis | 10 to 24 mV | 14.9 mV | 13.5 mV | 12.0 mV | slicer_hyst | schematic |
| slicer_input_range, hysteresis at 0.58 V | 10 to 24 mV | 15.3 mV | 13.8 mV | 12.4 mV | slicer_hyst | schematic |
| slicer_offset, 20 seeds | ±5 mV | -0.99 to 0.98 mV | -1.08 to 1.03 mV | -1.00 to 0.97 mV | slicer_offset | schematic |
| slicer_hysteresis_mismatch, 20 seeds | 10 to 24 mV | 13.5 to 16.7 mV | 11.9 to 15.6 mV | 11.1 to 13.2 mV | slicer_offset | schematic |
| trim_error, 20 seeds, outside CI (make trim-search, 2026-12-24) | ±5 % | -2.06 to +2.93 % | -3.51 to +3.65 % | -6.45 to +2.67 % (missed) | trim_search | extracted |
| vth_pm_extracted | at least 50 deg | 85.5 deg | 90.1 deg | 81.6 deg | vth_pm_extracted | extracted |
| ref_loop_margin_extracted | at least -14 dB | -11.96 dB | -12.40 dB | -11.73 dB | ref_loop_extracted | extracted |
| ref_startup_mismatch, 10 seeds | at most 20 us | | 8.35 us | 12.74 us | startup | extracted |
| vth_startup_mismatch, 10 seeds | at most 20 us | | 2.51 us | 1.43 us | startup | extracted |

limiter_duty_settling counts the first IF period that it reads as unsettled whatever its duty,
so its least value is the end of that period, 0.5 to 1.0 us. The figures above are at that
floor, which means every later period lies within 48 to 52 %.

The filter corner is 400.5, 335.3 and 492.8 kHz at tt, ss_cold and ff_hot (lpf_range). The
threshold mean reaches 63 % of a step in 75.0, 89.6 and 60.8 us (model bench, which starts the
slicer at DATA 0 as the chain testbench does).

### Mode 1

In mode 1 (MODE high) the whole IP runs with its logic: chain_mode1 drives 6 us of silence, then
ACQ and a 2 mV IF through 1 kohm together, the IF starting with an 8-bit 1010 preamble and the
data 1110 0010, with no settled start, the carrier offset 0 at tt, -50 kHz at ss_cold and
+50 kHz at ff_hot. The logic runs in Icarus through ngspice's d_cosim behind sky130_fd_sc_hd
buffers. The holder benches drive the filter, the holders, the midpoint and the comparator with
a one-shot pulse train (holder_mid), a 70 mV step of demod (holder_attack), or break each loop
at its hold node (holder_pm). These rows are the project's own, from the same CI run.

| row | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| chain_mode1_bits, bit errors over the data bits | 0 | 0 | 0 | 0 | chain_mode1 | extracted |
| chain_mode1_sdata, SDATA errors at DCLK rises | 0 | 0 | 0 | 0 | chain_mode1 | extracted |
| chain_mode1_sync, SYNC after the IF starts | at most 70 us | 44.71 us | 44.46 us | 44.46 us | chain_mode1 | extracted |
| chain_mode1_arm, ARM's fall after ACQ rises | 5.5 to 6.5 us | 6.21 us | 6.21 us | 6.21 us | chain_mode1 | extracted |
| holder_mid_error, midpoint less (peak + valley)/2 | ±3 mV | +0.11 to +0.31 mV | +0.24 to +0.42 mV | +0.07 to +0.23 mV | holder_mid | schematic |
| holder_droop | 0.03 to 0.08 mV/us | 0.044 to 0.046 | 0.037 to 0.042 | 0.049 to 0.061 | holder_mid | schematic |
| holder_recovery, from an idle capture | at most 3 us | 1.17 to 1.32 us | 1.33 to 1.55 us | 1.03 to 1.15 us | holder_mid | schematic |
| holder_current, mode 1, in hold and in ARM | at most 10 uA | 5.29, 7.71 uA | 4.69, 6.34 uA | 5.97, 9.02 uA | holder_mid | schematic |
| holder_current_mode0, unbiased | at most 0.1 uA | 0.16 nA | 0.10 nA | 8.8 nA | holder_mid | schematic |
| holder_attack, 70 mV step | at most 1 us | 0.55 us | 0.85 us | 0.52 us | holder_attack | schematic |
| holder_pm, ARM and hold, and the midpoint | at least 60 deg | 63.5 deg | 62.9 deg | 62.0 deg | holder_pm | schematic |
| logic_bench, failures of 18 cases | 0 | 0 | 0 | 0 | logic_bench (Icarus) | RTL |

Outside CI, with their results recorded:

| row or run | limit | tt | ss_cold | ff_hot | run | netlist |
|---|---|---|---|---|---|---|
| holder_mid_error_mismatch, 20 seeds | ±3 mV | -2.54 to +1.75 mV | -2.63 to +1.83 mV | -2.46 to +1.67 mV | holder_mid, 20 seeds | schematic |
| holder_droop_mismatch, 20 seeds | 0.03 to 0.08 mV/us | 0.041 to 0.048 | 0.034 to 0.044 | 0.045 to 0.063 | holder_mid, 20 seeds | schematic |
| holder_recovery_mismatch, 20 seeds | at most 3 us | 0.93 to 1.66 us | 1.02 to 2.07 us | 0.88 to 1.39 us | holder_mid, 20 seeds | schematic |
| holder_current_mismatch, 20 seeds, in ARM | at most 10 uA | 8.45 uA | 7.08 uA | 9.76 uA | holder_mid, 20 seeds | schematic |
| sixteen equal ones at ff_lowv (ff, 85 C, 1.62 V): bit errors, SDATA errors, SYNC, least overdrive | 0, 0, at most 70 us, at least 12.02 mV | | | 0, 0, 44.46 us, 11.68 mV (missed) | make chain-mode1-long | extracted |
| oneshot_alternate, 20 seeds | ±0.12 ns | -0.053 ns | -0.070 ns | -0.038 ns | oneshot_alternate, 20 seeds | extracted |

The holders' 20-seed rows are from `signoff sim crossings/holders.toml holder_mid --corner X
--samples 20 -j 2` on 2026-12-24, the runs that `make holder-mismatch` makes, and the sixteen
ones from `make chain-mode1-long` on 2026-12-24. oneshot_alternate is from `signoff sim
signoff/pohdem.toml oneshot_alternate --corner X` on 2026-12-24, before it moved to `make
oneshot-alternate`; its figure is the worst difference of successive pulse widths.

### Acquisition in mode 0

After silence the IP needs several time constants of the threshold mean before it decides
right, because the threshold must travel from the idle level of demod to its level with IF. From
IF start after 6 us of silence the first correct bit came after 233, 392 and 167 us at tt,
ss_cold and ff_hot, so a receiver should send a preamble of at least that length after it turns
the IF on. This run of the whole chain is too long for CI and runs with `make chain-acquisition`.
Its project row acquisition_pattern, the whole 12-bit pattern received after acquisition in a
48-bit run, is met at tt (20 bits) and ff_hot (28 bits) and missed at ss_cold (1 bit). These
figures are from the run of `make chain-acquisition` on 2026-12-23, extracted core (Crossings,
Acquisition after silence).

### Chain runs with mismatch

The chain rows run without mismatch in CI. `make chain-mismatch` runs both chain benches with two
fixed mismatch seeds at each corner, outside CI. Its 6 mV faded bench at ss_cold and ff_hot, run
on 2026-12-24 on steps of up to 10 ns, before the chain testbenches held their steps to 2 ns
(`signoff sim crossings/crossings.toml chain_6mv_faded --corner ss_cold,ff_hot --samples 2`,
extracted core), gave these figures for seeds 1 and 2.

| figure | limit | ss_cold | ff_hot |
|---|---|---|---|
| bit errors | 0 | 0, 0 | 0, 0 |
| latency | 0.7 to 2.7 us | 2.22, 2.15 us | 1.73, 1.48 us |
| thr_err_mv | ±2 mV | -0.42, -0.66 mV | -1.10, +9.92 mV (missed) |
| avg_err_mv | ±1 mV | 0.54, 0.69 mV | 0.66, 0.69 mV |
| supply current | | 197.7, 199.1 uA | 255.6, 257.0 uA |

Before that run the settling pieces ran on the full, unfaded carrier, and avg_err_mv read
-1.18 mV at ss_cold with seed 2. The faded record's averaging nodes settle 0.85 mV away from the
carrier's under that mismatch, so the pieces now run at the harmonic mean of the record's
envelope (doc/design-notes.md, Chain settling under mismatch). At ff_hot with seed 2, every other
one-shot pulse fell from 87.7 to 77.6 ns in some settling pieces, and the threshold's seed hunted
until the sixth piece stopped it 13 mV off. The cause was the testbench's step control: on steps
of up to 10 ns, ngspice let the one-shot's latch reset itself within one step. The chain
testbenches now hold their steps to 2 ns, and the same bench at ff_hot then gave thr_err_mv of
-1.26 to -1.17 mV with seeds 1 and 2, 0 bit errors, and avg_err_mv of 0.66 to 0.68 mV
(`signoff sim crossings/crossings.toml chain_6mv_faded --corner ff_hot --samples 2`, 2026-12-24,
extracted core). The 2 mV bench and the tt corner were not run with mismatch. The spread of the
pulse width under mismatch, which moves demod, is held by the row oneshot_spread.

## Using the IP

The commands besides `make chain` and `make test`:

| command | what it does |
|---|---|
| `make` | netlists the leaf cells into build/cells, writes the GFSK stimuli into build/stim, draws and extracts the core, and builds the model |
| `make model` | builds the real-number model into build/model/pohdem_model with Verilator |
| `make chain-mismatch` | both chain benches with two mismatch seeds at every corner, outside CI |
| `make chain-long-run` | the chain at ff_hot with a run of ten equal bits, outside CI |
| `make chain-acquisition` | the chain from silence into 48 bits of IF at every corner, outside CI |
| `make chain-mode1-long` | the whole IP in mode 1 with its logic, sixteen equal ones after the preamble, at ff_lowv (ff, 85 C, 1.62 V), outside CI |
| `make holder-mismatch` | the holders' bench with 20 mismatch seeds at every corner (crossings/holders.toml), outside CI |
| `make oneshot-alternate` | the one-shot under alternating trigger spacing with 20 mismatch seeds at every corner (crossings/alternate.toml), outside CI |
| `make trim-search` | the trim search with 20 mismatch seeds at every corner (crossings/trim.toml), outside CI |
| `make logic-bench` | the logic's Icarus testbench, and `make logic-lint` its Verilator lint |
| `make crossings` | each block's benches once at the crossings of doc/crossings.md, outside CI |
| `make layout` | draws the one-shot core into build/layout |
| `make layout-picture` | redraws doc/oneshot_core_layout.png from the layout |
| `make sensitivity` | the model's bit-error rate against IF amplitude and SNR at every corner, with the limiter's noise from `.noise`, outside CI; writes doc/sensitivity.csv |
| `make datasheet` | the runs behind the datasheet's plots and the model checks, then redraws doc/plots (installs gnuplot-nox), outside CI |

The stimulus is written by `tools/gfsk.tcl` (GFSK with BT = 0.5, 5 us of unmodulated IF, then the
preamble 1010 and the data 1110 0010, with an optional 50 % fade at 36 kHz). The 5 us of
unmodulated IF is the lead of the mode-0 benches that start with the IF on (chain_2mv,
chain_6mv_faded, chain_long_run, chain_noise); chain_acquisition and chain_mode1 have 6 us of
silence in its place and start the IF with the first preamble bit. `tools/biterrors.tcl` counts
a bit error for each bit sampled wrong at bit centre plus 1.2 us, and for each DATA transition
beyond the pattern's own, counted from the end of the lead to the end of the run. It prints the
median latency of the DATA edges against the pattern's.

## Open items

Five items stand in `signoff/pending` with their reasons, which CI prints; three are measured and
missed, all three outside CI, and two are not built yet.

- acquisition_pattern (mode 0, `make chain-acquisition`) is missed at ss_cold, where only the
  last bit of the 48 is received after acquisition. Mode 1 acquires within its preamble.
- trim_error (`make trim-search`) is missed at ff_hot: with the code picked at 1.8 V and 27 C, as
  a part is trimmed at test, the width at 1.98 V and 85 C reads -6.45 % with the worst of 20 seeds
  (±5 %).
- chain_mode1_long (`make chain-mode1-long`): sixteen equal ones in mode 1 at ff, 85 C and
  1.62 V gave 0 bit errors, but 11.68 mV of overdrive against the 12.02 mV asked for.
- logic_flow and model_mode1: the logic's OpenROAD flow and the model's mode 1 are not built yet.

The holders' own offsets, which move the mode-1 threshold by half their difference, are not
budgeted yet (doc/design_review.rst, Z1), and the one-shot core's layout script still places its
wiring with a router of its own (Z2).

`make test` (the whole `.ci/run`) took 50 minutes 2 seconds on a clean clone of c28989c on an
8-core machine (`time`, 257 CPU-minutes), with one other simulation on the machine, against the
30 minutes that CI aims at. The three mode-1 chain runs take 25 to 29 minutes each on one core,
and signoff starts the runs in the order of the rows, the locked ones first, so they began
16 minutes in. The holders' 60 mismatch runs, the trim search and the alternating one-shot bench
run outside CI. The CI run of 5870988, before mode 1, took 27 minutes 51 seconds.

## Background

The design ports "A 2 MHz GFSK Integrated Demodulator" (Vo Tuan Nam, Doan Duy and Ho Quang Tay,
ICDREC, Vietnam National University Ho Chi Minh City) from 130 nm at 3.3 V to SKY130 at 1.8 V.
The published threshold is a bandgap with an LDO, which the 1.8 V supply has no headroom for, so
Pohdem sums a VEB and a ΔVEB current into one resistor instead. The design review of the plan and
of the built chain is in `doc/design_review.rst`, the runs at the crossings of the corners are in
`doc/crossings.md`, and the failures met while designing are in `doc/design-notes.md`.
