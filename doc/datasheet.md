# Pohdem GFSK demodulator

Pohdem recovers 120 kbps GFSK data at ±100 kHz deviation from the single-ended 2 MHz IF of a
433 MHz receiver, at 1.62 to 1.98 V and -40 to 85 C, draws about 225 uA at 1.8 V, and needs no
quadrature channel. It is built on SKY130 from the kit's devices alone. At 2 mV peak of IF it
receives the noiseless 12-bit test pattern without error at every corner (chain_2mv, extracted
core). With the limiter's own noise the model estimates a bit-error rate of 1e-3 at 0.89, 0.34
and 2.31 mV at tt, ss_cold and ff_hot (Sensitivity), so plan for 2.5 mV at 85 C on the fast
corner. After the IF turns on, mode 0 decides right after 167 to 392 us (Acquisition after
silence); mode 1, with a 16 MHz clock, raises SYNC 44.5 to 44.7 us after the IF when ACQ rises as
the IF and its preamble start, within an 8-bit preamble (Mode 1).

The IP counts zero crossings. A limiter squares the IF, a frequency doubler turns each edge into
a trigger, and a one-shot turns each trigger into a pulse of fixed width τ. The filter's input,
pulse_b, is low during each pulse, so the mean of the filter's output (demod) is

    demod = (1 - 2 f τ) VDD

and falls by 2 τ VDD per hertz of IF, 36 mV per 100 kHz for τ = 100 ns at 1.8 V. A third-order
Sallen-Key filter at 400 kHz takes the mean, and an Allstot hysteresis comparator slices demod
against its own RC mean, so DATA is 1 for an IF above the carrier.

The pulse width sets the detector gain, so the one-shot is temperature compensated. An
Oguey-Aebischer current, which rises by about 0.15 %/K, charges 1.0 pF of MIM capacitor up to a
threshold near 0.87 V that rises with it. The threshold is a Banba-style sum of a pnp VEB and the
ΔVEB of a 1:8 pnp pair. Three static trim pins set the charging current in eight steps.

```
           1 kohm source
IF_IN ──►[LIM]── lim_out ──►[DBL]── trig ──►[ONE-SHOT CORE]── pulse_b ──►[LPF]── demod ──►[SLC]──► DATA
           ▲  │                              reference, threshold,         400 kHz       ▲  │
           └──┘ offset loop (RC mean)        ramp, latch, trim DAC                       └──┘ RC mean (threshold)
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| IF_IN | analog in | 2 MHz IF, 2 mV peak and up, capacitively coupled on chip so that any DC level is accepted; characterised from a 1 kohm source |
| TRIM2, TRIM1, TRIM0 | static CMOS in | charging current I = Iu·(8 + code), code 0 to 7; 011 is the untrimmed default |
| DATA | CMOS out | 1 for an IF above the carrier; characterised with a sky130_fd_sc_hd__inv_2 load |
| MODE | static CMOS in | 0: threshold from the RC mean of demod (default); 1: threshold from the midpoint of the peak and valley holders, armed by the logic |
| ACQ | CMOS in | mode 1: high while a packet is expected; low resets the logic and holds ARM high, and ARM stays high for 6 us after ACQ rises |
| CLK | CMOS in | mode 1: 16 MHz ±200 ppm, divided by four inside |
| SYNC | CMOS out | mode 1: high once three consecutive intervals of one bit ±20 % came after ARM fell; low on ACQ low, when two of the last four intervals are off the bit grid, or after 32 bits without an edge |
| SDATA | CMOS out | mode 1: at each rising edge of DCLK, DATA as sampled at the rise before it (one bit late); low while SYNC is low |
| DCLK | CMOS out | mode 1: recovered 120 kHz bit clock, rising at the bit centre; low while SYNC is low |

Every output is characterised with a sky130_fd_sc_hd__inv_2 load. The logic reads DATA alone,
so in mode 0 too SYNC, SDATA and DCLK follow the packet while CLK runs and ACQ is high, by
design; the mode-0 chain testbenches run the analog chain without the logic. With ACQ low it holds ARM high, which reaches nothing but the
holders, unbiased in mode 0.

## Using the IP

Drive IF_IN from the IF filter through about 1 kohm. The input is AC coupled on chip, and the
limiter nulls its own offset through an RC mean of its outputs, so no external bias is needed.
Hold the trim pins at the code of the trim table below, or at 011 untrimmed. DATA is a rail to
rail CMOS output for one standard-cell input.

In mode 0 the slicer's threshold is the RC mean of demod, so the IP needs a preamble before it
decides right after the IF is turned on (Acquisition after silence). Inside a packet the
threshold follows slow offsets of the carrier, such as ±20 kHz, and holds through runs of equal
bits (Runs of equal bits).

In mode 1 raise MODE, run CLK, and raise ACQ as the preamble starts. An unmodulated IF ahead
of the preamble delays SYNC toward the end of an 8-bit preamble. The logic holds the holders in
ARM for 6 us, then lets them catch the preamble's extremes, and raises SYNC on the third
interval of one bit; read SDATA at each rising edge of DCLK from then on. Send at least an
8-bit 1010 preamble. Mode 1 is characterised so far on the whole chain at three corners and on
the holder benches (Mode 1); its model, its flow and its limits on long runs and noise are not
characterised yet.

## Electrical characteristics

Every figure below is from the CI run of commit c28989c on 2026-12-24 (`signoff run
signoff/pohdem.toml`, ngspice 45 on the kit's models), unless its source says otherwise. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V,
85 C, low R and C). A range is the worst over the row's supplies, temperatures or mismatch
seeds at that corner. "Extracted" means the bench simulates the one-shot core extracted from its
layout, the other blocks on their schematics; "schematic" means the bench holds no core.

| characteristic | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| bit errors, 12-bit pattern | 2 mV peak IF | 0 | 0 | 0 | 0 | extracted |
| bit errors, 12-bit pattern | 6 mV peak, 50 % fade at 36 kHz | 0 | 0 | 0 | 0 | extracted |
| supply current | 2 mV pattern | at most 650 uA | 224.5 uA | 198.5 uA | 257.8 uA | extracted |
| idle current against current with IF | no IF | at most 1.05 | 1.014 | 1.005 | 1.014 | extracted |
| DATA latency after a bit boundary | 2 mV, median | 0.7 to 2.7 us | 2.08 us | 2.23 us | 1.78 us | extracted |
| pulse width, untrimmed | 1.8 V, 27 C | | 100.0 ns | 112.2 ns | 89.0 ns | extracted |
| pulse width drift, untrimmed | 1.62 to 1.98 V, -40 to 85 C | ±10 % | -2.10 to +1.09 % | -2.75 to +1.41 % | -1.85 to +0.87 % | extracted |
| pulse width, untrimmed, 20 mismatch seeds | corner's own supply and temperature | 73 to 137 ns | 97.9 to 102.9 ns | 109.2 to 116.8 ns | 85.8 to 89.2 ns | extracted |
| trimmed width error, 20 mismatch seeds | code nearest 100 ns at 1.8 V, 27 C, measured at the corner (`make trim-search`) | ±5 % | -2.06 to +2.93 % | -3.51 to +3.65 % | -6.45 to +2.67 % (missed) | extracted |
| discriminator gain, transistors | 1.9 and 2.1 MHz, 10 mV | | 35.9 mV/100 kHz | 36.3 mV/100 kHz | 34.5 mV/100 kHz | extracted |
| discriminator gain, model against transistors | | ±10 % | +0.20 % | +0.18 % | +0.19 % | model |
| 2000-bit PRBS-9, ±20 kHz IF offset | 2 mV, no noise | 0 errors | 0 | 0 | 0 | model |
| limiter duty cycle, 20 mismatch seeds | 6 mV, 2 MHz | 45 to 55 % | 48.45 to 50.71 % | 47.82 to 50.53 % | 48.87 to 50.82 % | schematic |
| limiter duty settling | 2 to 500 mV | at most 5 us | 1.02 us | 0.53 us | 1.02 us | schematic |
| filter corner | | | 400.5 kHz | 335.3 kHz | 492.8 kHz | schematic |
| filter op-amp phase margin | in its network | at least 50 deg | 69.7 deg | 73.6 deg | 67.0 deg | schematic |
| threshold op-amp phase margin | in its loop | at least 50 deg | 85.5 deg | 90.1 deg | 81.6 deg | extracted |
| limiter offset loop phase margin | at rest | at least 50 deg | 75.6 deg | 68.1 deg | 80.7 deg | schematic |
| limiter common-mode loop phase margin | at rest | at least 50 deg | 96.4 deg | 97.0 deg | 97.0 deg | schematic |
| reference loop, least return difference | 1 Hz to 1 GHz | at least -14 dB | -11.96 dB | -12.40 dB | -11.73 dB | extracted |
| reference start-up, 10 mismatch seeds | 1 us and 1 ms ramps, -40 and 85 C | at most 20 us | | 8.35 us | 12.74 us | extracted |
| threshold start-up, 10 mismatch seeds | 1 us and 1 ms ramps, -40 and 85 C | at most 20 us | | 2.51 us | 1.43 us | extracted |
| slicer hysteresis, in total | threshold at 0.6 VDD | 10 to 24 mV | 14.9 mV | 13.5 mV | 12.0 mV | schematic |
| slicer hysteresis, 20 mismatch seeds | | 10 to 24 mV | 13.5 to 16.7 mV | 11.9 to 15.6 mV | 11.1 to 13.2 mV | schematic |
| slicer offset, 20 mismatch seeds | | ±5 mV | -0.99 to 0.98 mV | -1.08 to 1.03 mV | -1.00 to 0.97 mV | schematic |
| threshold mean, 63 % of a step | | | 75.0 us | 89.6 us | 60.8 us | schematic |

The pulse widths at 1.8 V and 27 C come from the drift bench at each process corner. The
threshold time constants come from the model bench, whose slicer starts at DATA 0. The full list
of rows, with the project's own, is in the README (Results).

## Supply current by block

| block | current at tt | from |
|---|---|---|
| limiter (LIM) | 85.0 to 94.9 uA | limiter_duty, 20 seeds, schematic |
| doubler (DBL) | 3.0 to 3.2 uA | limiter_duty, 20 seeds, schematic |
| one-shot core with reference and threshold | about 83 uA | oneshot_drift (137.1 uA) less the filter, doubler and slicer comparator that it drives, extracted core |
| filter (LPF) | 45.2 uA | lpf_range, schematic |
| slicer (SLC), mode 0 | 6.0 uA | slicer_hyst, schematic |
| whole chain, 2 mV pattern | 224.5 uA | chain_2mv, extracted core |

The block figures are from the CI run of commit c28989c on 2026-12-24 (README, Results), at tt,
the same run as the README's. The mode-1 holders add 5.3 uA in hold and 7.7 uA in ARM (Mode 1).

## Pulse width and trim

The untrimmed pulse (TRIM = 011) stays within 3 % of its 27 C, 1.8 V value over the whole supply
and temperature range at each process corner.

![Pulse width against temperature](plots/pulse_width.png)

A part is trimmed once, at test, at 1.8 V and 27 C. The trim table gives the pulse width at
every code there, nominal (no mismatch), for each process corner, and the error of the code
nearest 100 ns when the part then runs at the corner's own supply and temperature, from one run
of the trim search a corner (`signoff sim crossings/trim.toml trim_search --corner X --samples
0`, 2026-12-24, extracted core). The comparator and latch delay of about 12 ns does not scale
with the code, so the steps are uneven.

| code | tt process, 1.8 V, 27 C | ss process, 1.8 V, 27 C | ff process, 1.8 V, 27 C |
|---|---|---|---|
| 000 | 132.55 ns | 149.10 ns | 117.39 ns |
| 001 | 119.37 ns | 134.16 ns | 105.92 ns |
| 010 | 108.76 ns | 122.09 ns | 96.63 ns |
| 011 (default) | 100.01 ns | 112.24 ns | 88.96 ns |
| 100 | 92.66 ns | 103.99 ns | 82.40 ns |
| 101 | 86.53 ns | 97.02 ns | 77.06 ns |
| 110 | 81.18 ns | 90.96 ns | 72.39 ns |
| 111 | 76.57 ns | 85.73 ns | 68.33 ns |
| code nearest 100 ns | 011 | 101 | 010 |
| its error at tt, ss_cold, ff_hot | +0.01 % | -2.73 % | -5.41 % |

To trim a part, measure its pulse width (or the mean of demod at a known IF) at code 011 at
1.8 V and 27 C and choose the code nearest 100 ns. With 20 fixed mismatch seeds at each corner
the trimmed width then lies within -2.06 to +2.93 % of 100 ns at tt and -3.51 to +3.65 % at
ss_cold, and at -6.45 to +2.67 % at ff_hot, outside the ±5 % that the project holds (`make
trim-search`, 2026-12-24, extracted core; listed in signoff/pending). A fast part picks 010 at
test, up to half a step of about 9 % under 100 ns, and its width falls by about 2 % more from
1.8 V and 27 C to 1.98 V and 85 C.

## Discriminator and model

The discriminator gain is taken from the mean of demod at 1.9 and 2.1 MHz of unmodulated IF at
10 mV, (demod(1.9) - demod(2.1)) / 2, in mV per 100 kHz. The real-number SystemVerilog model
(model/, built by Verilator) takes the pulse width, trigger width, limiter delay, filter corner,
hysteresis and threshold time constant from transistor runs at the same corner, and carries the
records too long for the transistors. The model bench (`signoff sim signoff/pohdem.toml model
--corner X`, 2026-12-24) gave:

| figure | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|
| pulse width | 100.02 ns | 112.24 ns | 87.31 ns | extracted core |
| trigger width | 24.3 ns | 30.5 ns | 19.3 ns | schematic doubler, extracted core |
| limiter delay | 17.8 ns | 21.1 ns | 14.9 ns | schematic |
| filter corner | 400.6 kHz | 335.3 kHz | 492.8 kHz | schematic |
| hysteresis | 14.9 mV | 13.5 mV | 12.0 mV | schematic |
| threshold time constant (63 %) | 75.0 us | 89.6 us | 60.8 us | schematic |
| gain, transistors | 35.94 mV | 36.29 mV | 34.54 mV | extracted core |
| gain, model | 36.01 mV | 36.37 mV | 34.58 mV | model |
| model against transistors | +0.20 % | +0.21 % | +0.10 % | model |
| 2000-bit PRBS-9, +20 and -20 kHz offset | 0 and 0 errors | 0 and 0 errors | 0 and 0 errors | model |

The gain scales with the supply, so it is 34.5 mV at ff_hot's 1.98 V with its 87 ns pulse. Over
1.85 to 2.15 MHz at tt the model lies 1.1 to 1.3 mV above the transistors' mean with the same
slope (`make datasheet`, transfer bench at 13 frequencies, 2026-12-24).

On the 12-bit pattern at 2 mV the model and the transistors agree on the eye but not on the
latency, because the model's slicer has no delay of its own (`make datasheet`, 2026-12-24;
transistors from `signoff sim signoff/pohdem.toml chain_2mv`, extracted core):

| corner | bit errors, transistors and model | DATA latency, transistors | DATA latency, model | overdrive, transistors | overdrive, model |
|---|---|---|---|---|---|
| tt | 0 and 0 | 2.08 us | 1.49 us | 29.9 mV | 31.3 mV |
| ss_cold | 0 and 0 | 2.17 us | 1.59 us | 29.0 mV | 31.3 mV |
| ff_hot | 0 and 0 | 1.74 us | 1.02 us | 30.5 mV | 30.9 mV |

![Discriminator transfer](plots/transfer.png)

![Filter response](plots/filter.png)

![Chain waveform at 2 mV](plots/chain_wave.png)

## Sensitivity

ngspice's transient is noiseless, so the sensitivity is an estimate. The limiter's
input-referred noise is taken from `.noise` with the 1 kohm source (the limiter at rest, its
comparator linear), and the model adds that noise, seeded, over the limiter's noise bandwidth.
The poly resistors carry 13 to 17 % of the output noise power.

| corner | input noise at 2 MHz | noise bandwidth |
|---|---|---|
| tt | 19.6 nV/√Hz | 20.1 MHz |
| ss_cold | 15.9 nV/√Hz | 9.5 MHz |
| ff_hot | 23.1 nV/√Hz | 30.1 MHz |

The table gives the IF amplitude and the signal-to-noise ratio for a bit-error rate of 1e-3,
each interpolated between the two measured points that bracket it, with the errors and bits
behind each point (`make sensitivity`, 2026-12-24, estimate from `.noise` and the model,
2000-bit PRBS-9 records with fixed seeds, doc/sensitivity.csv). The SNR is taken in a 300 kHz
noise bandwidth about 2 MHz ahead of the IP, at 6 mV of IF, on top of the limiter's own noise.

| corner | fade | amplitude for 1e-3 | points (errors/bits) | SNR for 1e-3 | points (errors/bits) |
|---|---|---|---|---|---|
| tt | none | 0.89 mV | 0.888 mV 20/20000, 1.0 mV 4/10000 | 13.9 dB | 13.3 dB 32/12000, 14.0 dB 8/10000 |
| tt | 50 % at 36 kHz | 1.34 mV | 1.25 mV 30/14000, 1.4 mV 6/10000 | 17.7 dB | 17.3 dB 34/20000, 18.0 dB 6/10000 |
| ss_cold | none | 0.34 mV | 0.313 mV 31/14000, 0.35 mV 6/10000 | 13.7 dB | 13.3 dB 30/16000, 14.0 dB 6/10000 |
| ss_cold | 50 % at 36 kHz | 0.61 mV | 0.559 mV 34/16000, 0.626 mV 15/20000 | 17.7 dB | 17.3 dB 26/20000, 18.0 dB 8/10000 |
| ff_hot | none | 2.31 mV | 2.29 mV 22/20000, 2.62 mV 6/20000 | 16.8 dB | 16.7 dB 24/20000, 17.3 dB 9/20000 |
| ff_hot | 50 % at 36 kHz | 4.0 mV | 4.0 mV 10/10000, 4.58 mV 4/20000 | 21.6 dB | 21.3 dB 22/20000, 22.7 dB 14/20000 |

Note that at ff_hot the estimate for 1e-3 lies above 2 mV. There the limiter has its least gain
and most noise, and the fast threshold mean brings demod within about 1 mV of the threshold at
the end of nine equal bits, so its errors are extra DATA transitions in long runs. At 2 mV and
ff_hot the estimated rate is 3.2e-3. Plan the receiver's gain ahead of the IP for at least
2.5 mV peak (4.6 mV with a 50 % fade) if it must work at 85 C and the fast corner.

![Bit-error rate against amplitude](plots/ber_amplitude.png)

![Bit-error rate against SNR](plots/ber_snr.png)

The model's noise was checked once against the transistors: the 2 mV chain at tt with a seeded
noise of 15 dB SNR in 300 kHz, and the same record through the model. The rms of demod's
deviation from the run without noise, over the pattern, was 5.45 mV on the transistors (extracted
core) and 6.15 mV in the model (mean of five seeds, 5.40 to 6.65 mV), a ratio of 1.13, within the
20 % that the check allows (`make datasheet`, 2026-12-24).

## Acquisition after silence

Without IF, demod idles near VDD, and the threshold mean must travel from there to the level of
demod with IF, and it reaches 63 % of a step in 60.8 to 89.6 us over the corners (model bench). From the start of the IF after
6 us of silence, the first bit after which every bit was right came at these times (`make
chain-acquisition`, 2026-12-23, extracted core, 2 mV pattern repeated four times):

| corner | acquisition time | bits received right after it, of the run |
|---|---|---|
| tt | 233 us | 20 |
| ss_cold | 392 us | 1 |
| ff_hot | 167 us | 28 |

A receiver must therefore send at least 400 us of preamble (48 bits at 120 kbps) after it
turns the IF on. At ss_cold the run ended 14 us after acquisition, so that figure rests on one
bit, and the row acquisition_pattern (the whole 12-bit pattern after acquisition) is listed as
missed there. A fast-acquisition mode is planned.

## Runs of equal bits

The threshold is an RC mean of demod, so a long run of equal bits pulls it toward the run's
level and shrinks the eye. The model received runs of 4 to 20 equal bits, each between
alternating bits, at 2 mV without noise (`make datasheet`, 2026-12-24, model):

| corner | longest run received error-free | eye margin at that run | eye margin at 9 bits |
|---|---|---|---|
| tt | 13 bits | +0.64 mV | 5.2 mV |
| ss_cold | 15 bits | +0.24 mV | 6.9 mV |
| ff_hot | 17 bits | +0.25 mV | 6.1 mV |

The eye margin is the least overdrive less half the hysteresis. Errors start at exactly the run
where it turns negative. On the transistors, chain_long_run (ten zeros inside 1010 0000 0000
0101) at ff_hot received every bit with 10.8 mV of overdrive against 6.0 mV of half the
hysteresis (`signoff sim crossings/crossings.toml chain_long_run --corner ff_hot`, 2026-12-23,
extracted core), and the model gave 11.9 mV on the same record. Keep runs of equal bits to 12
or fewer, as a whitened or PRBS-like payload does.

## Layout

The one-shot core, with its reference, threshold generator, pnp array, ramp capacitor, comparator,
latch and trim DAC, is drawn in Magic and measures 174.3 um by 285.0 um (49,676 um², from
`signoff run signoff/oneshot_core.toml`). Its DRC is clean in KLayout and Magic and its LVS
matches in netgen. The other blocks are not drawn yet.

![Layout of the one-shot core](oneshot_core_layout.png)

## Changes from the published design

Pohdem ports "A 2 MHz GFSK Integrated Demodulator" (Vo Tuan Nam, Doan Duy and Ho Quang Tay,
ICDREC, Vietnam National University Ho Chi Minh City) from a 130 nm process at 3.3 V to SKY130 at
1.8 V. The published design draws 4.5 mA at 3.3 V in 0.687 mm² (its Section IV).

| part | published design | Pohdem | reason |
|---|---|---|---|
| supply | 3.3 V | 1.62 to 1.98 V | the IP's supply. At 1.62 V and -40 C a plain pfet_01v8 leaves no room for a mirror and a pair, so mirrors and loads use pfet_01v8_lvt and every input pair sits in an NMOS-lvt or PMOS-lvt window |
| filter drive | the one-shot's pulses | pulse_b, the inverted pulse | demod then sits at 0.39 to 0.72 of VDD, inside the NMOS-lvt windows of the filter and slicer; the slicer takes up the sign |
| one-shot threshold | a reference of -1.88 mV/K from a bandgap and an LDO (Section III.C) | a Banba-style sum of a pnp VEB and a ΔVEB current in one resistor, near 0.87 V, rising with the charging current | 1.8 V leaves no headroom for a bandgap with an LDO; the summed threshold works from a 1.62 V supply |
| charging current | 62 uA from an Oguey-Aebischer source | 10 uA at code 011 from an Oguey-Aebischer source, with a 3-bit DAC | a smaller capacitor and current save supply current, and the DAC removes the process spread of the width |
| capacitors | the published process's | cap_mim_m3_1 | the kit's capacitor; the ramp uses 1.0 pF, and the filter and threshold mean use MIM arrays |
| resistors | the published process's | res_high_po_0p35 units | the kit's resistor. res_xhigh_po loses its temperature coefficient in ngspice and can give a false operating point, and ratioed resistors are built from equal units because each segment carries contact resistance |
| limiter | a comparator whose RC mean sets its threshold | a chain of gain stages and a comparator, whose averaged outputs drive a small correction pair in the first stage | feeding the mean back through the input resistors left 13 to 45 degrees of phase margin at rest |
| adaptive threshold | an RC mean | three RC sections, 63 % of a step in 75.0 us at tt | a single section followed the first half of a bit by 2.2 mV at ff_hot |

## Mode 1

Mode 1 replaces the RC mean by the midpoint of a peak and a valley holder. Each holder is a
current-output OTA whose output branch is a one-way device onto about 11 pF; while ARM is high a
reset device makes it follow demod both ways, and after ARM a droop of about 0.5 nA lets it
forget a noise peak. The logic, `pohdem_ctrl`, holds ARM high while ACQ is low and for 6 us
after ACQ rises, pulses it for 3 us while SYNC is low whenever DATA has not changed for 1.5
bits or an interval falls outside one bit ±20 %, raises SYNC on three consecutive intervals of
one bit, and recovers the bit clock.

The figures so far, without mismatch unless a row says so. chain_mode1, holder_attack and
holder_pm are from the CI run of commit c28989c (2026-12-24; chain_mode1 with the one-shot core
extracted),
and holder_mid is `signoff sim crossings/holders.toml holder_mid --corner X --samples 20`
(2026-12-24, schematics; its mismatch rows are `make holder-mismatch`, outside CI).

| characteristic | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| bit errors, data bits after an 8-bit preamble | 2 mV, no settled start, carrier offset 0 / -50 / +50 kHz | 0 | 0 | 0 | 0 | chain_mode1, extracted |
| SDATA errors at DCLK rises | as above | 0 | 0 | 0 | 0 | chain_mode1, extracted |
| SYNC after the IF starts | as above, ACQ with the IF, the IF starting with the first preamble bit | at most 70 us | 44.71 us | 44.46 us | 44.46 us | chain_mode1, extracted |
| ARM fall after ACQ rises | | 5.5 to 6.5 us | 6.21 us | 6.21 us | 6.21 us | chain_mode1, extracted |
| least decision margin over the data bits | threshold less demod toward each bit | | 21.0 mV | 12.4 mV | 18.5 mV | chain_mode1, extracted |
| DATA latency after a bit boundary | median | | 2.05 us | 2.32 us | 1.68 us | chain_mode1, extracted |
| sixteen equal ones: bit errors, least overdrive | ff, 85 C, 1.62 V (ff_lowv), carrier offset 0 | 0; twice the half-hysteresis, 12.02 mV | | | 0; 11.68 mV (missed) | `make chain-mode1-long`, 2026-12-24, extracted |
| supply current, mode 1 with IF | whole IP with its logic's buffers | | 230.0 uA | 203.4 uA | 264.5 uA | chain_mode1, extracted |
| holder attack, 70 mV step | within 5 mV, demod at 0.67 V and 0.70 VDD | at most 1 us | 0.55 us | 0.85 us | 0.52 us | holder_attack, schematic |
| holder and midpoint loop phase margin | ARM and hold | at least 60 deg | 63.5 deg | 62.9 deg | 62.0 deg | holder_pm, schematic |
| holder offset in hold, peak and valley | demod at 0.67 V | | +9.8, -6.7 mV | +3.4, -8.0 mV | +13.5, -6.2 mV | holder_pm, schematic |
| recovery from an idle capture at VDD | one 3 us ARM pulse, 20 mismatch seeds | at most 3 us | 0.93 to 1.66 us | 1.02 to 2.07 us | 0.88 to 1.39 us | holder_mid, schematic |
| droop toward demod | 20 mismatch seeds | 0.03 to 0.08 mV/us | 0.041 to 0.048 | 0.034 to 0.044 | 0.045 to 0.063 | holder_mid, schematic |
| midpoint less (peak + valley)/2 | 20 mismatch seeds | ±3 mV | -2.54 to +1.75 mV | -2.63 to +1.83 mV | -2.46 to +1.67 mV | holder_mid, schematic |
| holders' current, mode 1 | in hold, in ARM | at most 10 uA | 5.29, 7.71 uA | 4.69, 6.34 uA | 5.97, 9.02 uA | holder_mid, schematic |
| holders' current, mode 1, 20 mismatch seeds | worst, in ARM | at most 10 uA | 8.45 uA | 7.08 uA | 9.76 uA | holder_mid, schematic |
| holders' current, mode 0 | unbiased | under 0.1 uA | 0.2 nA | 0.1 nA | 8.8 nA | holder_mid, schematic |

The whole chain ran with its logic in Icarus through ngspice's d_cosim, the logic's pins behind
sky130_fd_sc_hd buffers from the kit's netlist and CLK from a source with 2 ns edges. One run of
the 148 us packet took 25 to 29 minutes on one core, with seven runs sharing the 8-core machine. Mode 1's model, its error rate against amplitude
and noise, its longest run of equal bits on the model, and the logic's place and route are not
characterised yet.

## Logic

`pohdem_ctrl` (rtl/pohdem_ctrl.sv) is synthesisable SystemVerilog with 45 flip-flops: CLK is
divided by four and the rest runs at 4 MHz, 33.3 clocks a bit. ACQ low resets it (asynchronous
assertion, release through two flip-flops), and DATA enters through a two-flop synchroniser and
a glitch filter. Its self-checking Icarus testbench (`make logic-bench`, command bench
logic_bench) runs 18 cases, among them preamble edges with ±3 % jitter, runs of 1 to 32 bits,
CLK 200 ppm off, noise-like intervals, ACQ dropped mid-packet, DATA stopping with SYNC high,
MODE changed mid-packet and a reset test that fails on any unknown output, and printed
failures = 0 (`make logic-bench`, 2026-12-24). Its timing from DATA
to the outputs is in the design notes (Logic, Timing of the outputs). It has no OpenROAD flow
yet.
