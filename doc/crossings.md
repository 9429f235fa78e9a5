# Crossings

The three sign-off corners pair slow transistors with the cold end, the low supply and high R
and C, and fast transistors with the hot end, the high supply and low R and C. The crossings
below break those pairings, so that a block which leans on one of them shows it. They are defined
in `crossings/crossings.toml`, which includes `signoff/pohdem.toml` and adds three corners.

| crossing | process | supply | temperature | R and C |
|---|---|---|---|---|
| ff_lowv | ff | 1.62 V | 85 C | low |
| ss_lowrc | ss | 1.62 V | -40 C | low |
| ff_highrc | ff | 1.98 V | 85 C | high |

`make crossings` runs each block's benches once at each crossing, without mismatch, outside CI.
The figures below are from that run on 2026-12-23 (`signoff sim crossings/crossings.toml ...
--corner ff_lowv,ss_lowrc,ff_highrc --samples 0`), with the extracted one-shot core and every other
block on its schematic. A bench with an `at` sweep (oneshot_drift over supply and temperature,
startup over temperature) gives the worst of its points, so that oneshot_drift at ff_lowv reads
the same runs as at ff_hot, the sweep setting the supply and temperature. Rows with mismatch seeds
were left out, and oneshot_spread gives its nominal pulse only.

| bench | figure | limit | ff_lowv | ss_lowrc | ff_highrc | met |
|---|---|---|---|---|---|---|
| limiter_duty | duty_pct | 45 to 55 % | 50.36 | 49.92 | 50.23 | yes |
| limiter_duty | settle_mv | at most 1 mV | 0.01 | 0.18 | 0.20 | yes |
| limiter_duty | trigger width | | 18.5 to 20.9 ns | 17.7 to 19.3 ns | 32.0 to 32.8 ns | |
| limiter_loop | duty_settle_us, worst of 2, 6, 100 and 500 mV | at most 5 us | 1.02 | 1.02 | 1.03 | yes |
| limiter_loop_pm | pm_deg | at least 50 deg | 81.8 | 83.4 | 66.6 | yes |
| limiter_cm_pm | cm_pm_deg | at least 50 deg | 97.5 | 100.0 | 95.1 | yes |
| oneshot_drift | pw_dev_pct | -10 to +10 % | -1.85 to +0.87 | -2.72 to +1.39 | -1.88 to +0.95 | yes |
| oneshot_drift | pulse at 1.8 V, 27 C | | 88.99 ns | 93.95 ns | 106.56 ns | |
| oneshot_spread | pw_ns, nominal | 73 to 137 ns | 87.58 | 94.12 | 104.54 | yes |
| startup | t_iref_us, worst of -40 and 85 C | at most 20 us | 8.85 | 8.18 | 11.23 | yes |
| startup | t_vth_us, worst of -40 and 85 C | at most 20 us | 1.84 | 2.52 | 0.94 | yes |
| vth_pm | pm_deg | at least 50 deg | 81.5 | 80.7 | 91.2 | yes |
| ref_loop | rd_min_db | at least -14 dB | -11.63 | -12.38 | -11.72 | yes |
| lpf_pm | pm_deg | at least 50 deg | 64.4 | 66.5 | 68.0 | yes |
| lpf_range | dc_gain_low | 0.99 to 1.01 | 0.9998 | 1.0008 | 0.9998 | yes |
| lpf_range | demod_err_mv | -5 to +5 mV | 0.15 | -0.08 | 0.22 | yes |
| lpf_range | corner frequency | | 489.8 kHz | 554.8 kHz | 297.3 kHz | |
| slicer_hyst | hyst_mv | 10 to 24 mV | 12.02 | 13.53 | 12.03 | yes |
| slicer_hyst | hyst_low_mv | 10 to 24 mV | 12.27 | 13.84 | 12.36 | yes |
| slicer_hyst | threshold time constant | | 52.8 us | 46.4 us | 88.2 us | |

Every row holds at every crossing. The slowest start-up of the reference is at ff_highrc and
-40 C (11.2 us against 20 us). The filter corner spans 297 to 555 kHz over the crossings, wider
than over the sign-off corners, because its R and C no longer track its op-amp, and its gain and
phase margin stay within their rows.

## Long run of equal bits

A run of equal bits lets the adaptive threshold drift toward demod, so the edge after it has the
least overdrive. `make chain-long-run` sends 1010 0000 0000 0101 at 2 mV at ff_hot, where the
hysteresis is least, with the extracted core. Its run on 2026-12-23 (`signoff sim
crossings/crossings.toml chain_long_run --corner ff_hot`) received every bit, with no extra
transition and a median latency of 1.72 us. The least overdrive over the bits that DATA must
switch to was 10.8 mV, against the 6.0 mV of half the hysteresis, and over the middle half of
each equal bit demod stayed at least 8.4 mV on that bit's side of the threshold. thr_err_mv read
-1.47 mV.

## Acquisition after silence

After silence the threshold mean must travel from the idle level of demod to its level with IF,
which takes several of its time constants, so the acquisition needs 406 us of the whole chain
and runs outside CI. `make chain-acquisition` holds the IF at 0 V through 1 kohm for 6 us from
the operating point, then sends the 12-bit pattern four times at 2 mV, and counts the bits
received right, with no extra DATA transition, from the first bit after which every bit is
right. The row acquisition_pattern asks for the whole pattern (12 bits) after acquisition.

| corner | first correct bit after the IF starts | bits received after it | met |
|---|---|---|---|
| tt | 233 us | 20 | yes |
| ss_cold | 392 us | 1 | no |
| ff_hot | 167 us | 28 | yes |

These figures are from the run of `make chain-acquisition` on 2026-12-23 (`signoff sim
crossings/crossings.toml chain_acquisition --corner tt,ss_cold,ff_hot`, extracted core), which
took 94 to 97 minutes a corner with up to nine runs sharing the machine. The CI run of 296c2bd, in which
the same deck ran under the name chain_silence, gave the same figures. Both runs also printed
the supply current, whose lines have since been dropped from this deck because chain_silence
holds the idle_current row. The row stands open in
`signoff/pending`.
