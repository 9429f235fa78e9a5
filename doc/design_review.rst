Design review
=============

The plan of Pohdem was read by reviewers who had only the specification and the plan, and each
finding below was worked through on a concrete case. A second round of cases came later, also
from reading the plan, and each was then run on the blocks as built. The cases T1 to T8 came
from reading the netlists and testbenches of the built chain, some with a simulation, and V1 to
V3 from reading the drawn core's layout script, its extracted netlist and the benches, with four
runs of the one-shot on the extracted core. X1 to X5 came from reading the plan of mode 1, its
carrier-offset cancellation and fast acquisition, against the built design, and Y1 to Y5 from
reading the model, its bench, the trim search and the documents. Z1 to Z3 came up while mode 1
was built, and Z4 from reading the documents against chain_mode1's stimulus. The table keeps the
failing case, its severity, what was done about it and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The limiter's offset loop fed back through the input resistors puts the coupling pole
       next to the averaging pole. Crossover lands at 150 to 340 kHz with 13 to 45 degrees of
       phase margin at rest, when the comparator is linear and A0 is at least 3600.
     - serious
     - The averages drive a correction pair of about 2 % of the first stage's gm, whose currents
       sum in its loads. The signal gates are biased through fixed resistors outside the loop,
       and the averaging corner is near 2 kHz.
     - row limiter_loop_pm (bench limiter_loop_pm, every corner), row limiter_duty (20 seeds at
       every corner)
   * - R2
     - At ff_hot the filter corner moves to about 510 kHz, so 5 mV peak-to-peak of the 3.8 MHz
       line and up to 7 mV of the 2 MHz line from a 45 % limiter duty reach the slicer. A
       hysteresis of 4 to 8 mV chatters at transitions while bit-centre samples still pass.
     - serious
     - Hysteresis of 10 to 14 mV in total at its smallest corner, limiter duty aimed at 50 ±2 %,
       and every DATA transition beyond the pattern's seven counts as a bit error.
     - rows chain_typ_2mv, chain_faded_6mv and chain_2mv_all (tools/biterrors.tcl counts the
       extra transitions), project row slicer_hysteresis
   * - R3
     - With a 1 us supply ramp, coupling through the mirrors can start the Oguey-Aebischer loop
       alone, so a start-up device that never fires still passes.
     - serious
     - The startup bench runs a 1 us and a 1 ms ramp from 0 V, times from the end of the ramp
       and prints the worse. The bias outputs carry the other blocks' input mirrors.
     - rows ref_startup and vth_startup (ss_cold and ff_hot at -40 and 85 C), planted fault
       ref_startup_dead
   * - R4
     - The operating point has no IF, so demod starts at the idle level of PULSE_B. The
       threshold RC integrates that step and is still 13 to 33 mV off after the lead-in.
     - serious
     - The chain testbench first runs the unmodulated IF, then starts the pattern run with the
       limiter's averaging nodes, demod and the threshold at that run's settled values. It
       prints thr_err_mv.
     - project rows chain_2mv_threshold and chain_faded_threshold (within ±2 mV)
   * - R5
     - Budgets at the slow corner used the nominal pulse. With 45 % duty and +10 % drift the
       recovery is 69 ns and demod falls to 0.64 V, under the 0.68 V input window.
     - minor
     - Recovery budget of 65 ns, and filter and slicer input pairs with wide tails. The limit
       was moved further by case S3 below.
     - case S3
   * - R6
     - With default code 100 the trim reaches only -33 % to +25 %.
     - minor
     - Default code 011 with Iu = 10 uA / 11, so codes span 8 to 15 units.
     - row oneshot_drift at TRIM = 011
   * - R7
     - 1.1 pF charged to 0.9 V at 10 uA is already 99 ns before the comparator and latch delay.
     - minor
     - About 1.0 pF, so that ramp and delay make 100 ns at typical.
     - row oneshot_drift (pw_ns)
   * - R8
     - An adaptive threshold with a 40 us time constant moves 46 to 55 % of half the eye over
       a 3-bit run.
     - minor
     - Three RC sections of 1.65 Mohm with 5, 5 and 10 pF, whose step reaches 63 % in 60.8 to
       89.6 us over the corners (model bench).
     - row chain_faded_6mv at every corner
   * - S1
     - Below pnp turn-on the threshold op-amp sees equal currents in equal resistors, so its
       offset alone steers the loop. A start-up that releases on a node voltage can release
       too early when cold, and Vth rests near 0.2 V. A startup testbench without mismatch
       cannot show it.
     - serious
     - The start-up senses pnp current. The startup testbench counts a reference under 1 uA or
       a Vth outside 0.6 to 1.2 V as never started, and runs with fixed-seed mismatch.
     - project rows ref_startup_mismatch and vth_startup_mismatch (10 seeds, ss_cold and ff_hot
       at -40 and 85 C)
   * - S2
     - Each limiter_duty sample starts without IF, where the loop holds nearly all of the
       offset. With 6 mV of IF the loop gain falls to a few units and the correction settles
       over tens of microseconds, so a short run reads a duty that is still moving.
     - serious
     - The testbench settles the averaging nodes by short pieces of IF (case T2) and prints
       settle_mv, the averaging-node difference against the difference of the outputs' means
       over the periods it reads.
     - project row limiter_settled (20 seeds at every corner, at most 1 mV)
   * - S3
     - The untrimmed pulse reaches 137 ns over process and the drift row allows +10 %, so the
       slowest pulse is 151 ns. At 2.12 MHz and 1.62 V demod then sits at 0.58 V, below the
       0.64 V that the filter and slicer inputs were budgeted for.
     - serious
     - The filter and slicer inputs use NMOS-lvt pairs with wide tails and are run at 0.58 V
       at every corner, with a 151 ns pulse train at 2.12 MHz into the filter.
     - project rows lpf_input_range, lpf_slow_pulse and slicer_input_range
   * - S4
     - Only the limiter was run with mismatch, and no budget held the slicer offset. At ff_hot
       an isolated one after three ones peaks about 19 mV above the threshold, so half of a
       14 mV hysteresis and a 3-sigma offset of 12 mV lose the bit.
     - serious
     - The eye budget at ff_hot holds 7 mV for half the hysteresis and 5 mV for the slicer
       offset. The Allstot pair is 128/4 um, for about 0.65 mV of sigma.
     - project row slicer_offset (20 seeds at every corner, within ±5 mV), and a recorded
       chain run with mismatch at each corner (see the README)
   * - T1
     - thr_err_mv compared the threshold at 5 us with the settled mean that had seeded it, so it
       read about 7 % of a real seed error. A 27 mV error, 75 % of half the eye, read as 2 mV.
     - serious
     - The chain testbench measures the threshold at the centre of bit 0 against the mean of
       demod from that centre to the centre of bit 3 plus 0.8 us, in the same run, and prints
       the same figure at the end of the lead as thr_lead_err_mv.
     - project rows chain_2mv_threshold and chain_faded_threshold (±2 mV, every corner)
   * - T2
     - The pattern run seeded the limiter's averaging nodes from a 20 us settle run against
       their 66 us time constant, so the chain started from a limiter neither at rest nor
       settled. Limiter settling was shown at 2 mV only.
     - serious
     - Three to six 7 us pieces of unmodulated IF solve the averaging nodes' difference and
       common mode by Newton steps with Broyden updates, and set the filter and threshold nodes, before the
       pattern run starts from them. The testbench prints avg_err_mv at the first bit.
       limiter_loop runs at 2, 6, 100 and 500 mV peak. limiter_duty starts each sample the same
       way, in five to seven pieces in place of 120 us of transient.
     - project rows chain_2mv_avg_settled and chain_faded_avg_settled (±1 mV),
       limiter_duty_settling at four amplitudes and every corner, limiter_settled
   * - T3
     - With no IF the comparator's resistor-biased output rests at mid-supply, the doubler's
       trip point. At ff_hot the doubler then drew 115 uA and the IP 381.9 uA against
       227.4 uA with IF.
     - serious
     - The doubler's input stage is biased from its IB pin with a bounded current, so it draws
       the same few microamperes whatever its input level.
     - project row idle_current (at most 1.05 times the current with IF), bench chain_silence
       at every corner. The acquisition after silence runs outside CI (make
       chain-acquisition) and its row acquisition_pattern is open at ss_cold
   * - T4
     - The limiter's common-mode loop servoed the averages to 0.55 VDD, which the switching
       outputs (mean VDD/2) cannot reach, so it saturated, and it had no stability bench. The
       reference's own loop was shown only by its start-up transient.
     - serious
     - The common-mode loop is referred to VDD/2 from four equal resistor segments, with a
       sensing pair of 4/2. benches/limiter_cm_pm injects a common-mode signal, and
       benches/ref_loop breaks the reference at PB by Tian's double injection on a netlist
       that tools/gatesplit.tcl derives from oa_ref.
     - project rows limiter_cm_pm (at least 50 degrees) and ref_loop_margin (return difference
       no lower than -14 dB), every corner
   * - T5
     - Transitions were counted only from the first sample to the last, so chatter in the
       lead, in the first half of bit 0 and after the last sample went uncounted, and the fixed
       1.2 us sampling delay accepted any latency from -3 to +5 us.
     - serious
     - tools/biterrors.tcl counts transitions from the end of the lead to the end of the run,
       prints the median edge latency and refuses a garbled rate, lead or NaN.
     - project rows chain_2mv_latency and chain_faded_latency (0.7 to 2.7 us); tcltest cases
       for chatter outside the old window, a half-bit shift, a garbled rate or lead, and NaN
   * - T6
     - The untrimmed pulse width spread by about 8 % sigma under mismatch at tt, from MN1's
       offset on a 68 mV VX, the small PB mirror units and the threshold op-amp's offset.
     - serious
     - MN1 and MN2 are 32/1 units at a ratio of 8, every PB and DAC device is a 3/20
       pfet_01v8_lvt unit, the threshold op-amp's pair is 4 × 12/5 NMOS-lvt, and the ramp
       comparator's pair and loads are larger. On the extracted core the sigma is 1.8, 2.3 and
       1.5 % at tt, ss_cold and ff_hot (20 seeds each).
     - project row oneshot_spread (20 seeds at every corner, 73 to 137 ns)
   * - T7
     - Start-up was judged against each run's own final value, so a reference settled part-on
       at 65 % of its current, or a threshold 24 % low, passed.
     - serious
     - The startup testbench solves the intended operating point with nodesets in the same deck
       and counts a run as never started where its final current or Vth is more than 2 % away.
       Each ramp's measures have their own names.
     - rows ref_startup and vth_startup, project rows ref_startup_mismatch and
       vth_startup_mismatch, planted fault ref_startup_dead
   * - T8
     - The design notes swapped MN3 and MN4 of oa_ref, trim_dac's unit used m=8, and vcm was
       decoupled by 2 pF only, against 43 mV of 2 MHz ripple at 500 mV of IF.
     - minor
     - The notes are corrected, the DAC units are repeated instances as in the layout, and the
       gate-bias resistors are split with 5 pF at their midpoints and 5 pF on vcm, which leaves
       3 to 7 mV of ripple.
     - LVS of the drawn core (signoff/oneshot_core.toml); limiter_loop at 500 mV
   * - U1
     - With the fade and mismatch seed 2 at ss_cold, the limiter's averaging nodes started the
       pattern 1.06 mV from their settled difference (1.18 mV on the netlist without dummies),
       outside the ±1 mV of chain_faded_avg_settled, whose CI run has no mismatch.
     - minor
     - The settling pieces ran on the full, unfaded carrier, whose root lies 0.85 mV from the
       faded record's. They now run at the harmonic mean of the record's envelope and read the
       limiter over seven IF periods. The same seed reads 0.69 mV, and every run at ss_cold and
       ff_hot lies within 0.48 to 0.69 mV (2026-12-24).
     - make chain-mismatch (6 mV faded at ss_cold and ff_hot, two seeds), row
       chain_faded_avg_settled
   * - U2
     - The whole CI run took 38 minutes on 8 cores against the 30 that CI aims at.
     - minor
     - The 406 us silence run left CI for make chain-acquisition. The benches simulate the
       extracted core without its 61 shorted dummies, which carry no current or charge and cost a
       quarter of each iteration. The chain settles its averaging nodes by a secant on each of
       their difference and common mode, and limiter_duty starts from recorded slopes. The run
       took 15 minutes 21 seconds on a clean clone of 8856ca6, where the commit before these
       changes took 18 minutes 43 seconds on the same machine that day.
     - `time` of .ci/run on a clean clone (README, Open items)
   * - V1
     - The core's two loops were judged on their schematics only, while the extraction adds
       178 fF between bg and amp_cz beside the Miller capacitor and 11 fF between amp_o1 and
       amp_d1.
     - minor
     - Both loops are broken in the flat extracted netlist by tools/gatesplit.tcl at run time:
       the nine source gates on bg move to the break for the threshold loop, and the 36 gates
       on pb for the reference loop, the diode MP1 staying whole on the drain side. Both stay within
       0.3 degrees and 0.02 dB of the schematic (signoff sim of vth_pm_extracted and
       ref_loop_extracted on 2026-12-24: 85.5, 90.1 and 81.6 degrees, -11.96, -12.40 and
       -11.73 dB at tt, ss_cold and ff_hot).
     - project rows vth_pm_extracted and ref_loop_margin_extracted (every corner)
   * - V2
     - After silence the IP decides right only after 233, 392 and 167 us (tt, ss_cold, ff_hot),
       because demod idles near VDD and the threshold mean travels from there, reaching 63 %
       of a step in 60.8 to 89.6 us (model bench).
     - serious for a receiver, outside the specification
     - Mode 0 unchanged. The datasheet gives the acquisition time at each corner and the
       preamble that a receiver must send. Mode 1 (MODE high) replaces the mean by the midpoint
       of the peak and valley holders, armed by the logic, and raises SYNC within the 8-bit
       preamble (chain_mode1).
     - project row acquisition_pattern (make chain-acquisition, outside CI), listed as missed at
       ss_cold in signoff/pending
   * - V3
     - The layout script lets its channel router and trunk placer decide which nets run side by
       side, and nothing shields the ramp. It couples 12.8 fF to pb, 3.4 fF to lat_qp, 2.0 fF
       to lat_qn and 1.9 fF to rst (summed from build/pex/oneshot_core.spice), about 0.3 % of
       the width by hand estimate.
     - minor
     - None yet. The redraw with tracks assigned by hand and shields beside the ramp, vth and
       the reference's gate node comes with the next drawn blocks.
     - row oneshot_drift_extracted, and the couplings read from the extracted netlist
   * - W1
     - At ff_hot with mismatch seed 2, every other one-shot pulse fell from 87.7 to 77.6 ns in
       some of the chain's settling pieces, after DATA edges during the lead, and raised demod's
       mean by up to 39 mV. The threshold's seed hunted and the faded pattern run started
       9.9 mV off (one bit lost in a trial of the settling).
     - serious for the chain testbench, none in the core
     - The cause is the chain testbench's transient control. On steps of up to 10 ns, ngspice
       accepted steps of about 1 ns in which the one-shot's latch reset itself before the
       comparator fired, because the latch's node charges lie under the default charge
       tolerance. The same settling piece on steps of at most 1 or 2 ns, or with chgtol of
       1e-15, has no short pulse, and a copy of the faded chain testbench with chgtol of 1e-15
       read thr_err_mv = -1.19 mV at ff_hot with seed 2. The core keeps no state from one pulse to the next: the pulse
       after a 212 ns interval lies within 0.08 ns of the pulse after a 260 ns one at every
       corner with 20 seeds, also with 65 ns of recovery at ss_cold and ff_hot. The core is
       unchanged. The chain testbenches now hold their steps to 2 ns, and the faded chain at
       ff_hot with seeds 1 and 2 read thr_err_mv of -1.26 to -1.17 mV and 0 bit errors
       (`signoff sim crossings/crossings.toml chain_6mv_faded --corner ff_hot --samples 2`,
       2026-12-24, extracted core).
     - project row oneshot_alternate (make oneshot-alternate, outside CI, every corner, 20
       seeds); make chain-mismatch (thr_err_mv at ff_hot, seeds 1 and 2)
   * - X1
     - Noise before a packet fills the holders with its extremes and DATA keeps toggling, so the
       1.5-bit watchdog never fires and SYNC never rises; with SYNC high and DATA stopped, SYNC
       never falls.
     - serious
     - While SYNC is low, the logic also pulses ARM after every interval outside one bit ±20 %,
       with a two-bit hold-off, and SYNC falls after 32 bits without an edge (rtl/pohdem_ctrl.sv).
     - logic_bench cases noise_then_packet and data_stops (failures = 0); the model's
       noise-then-packet record is not built yet (listed in signoff/pending)
   * - X2
     - An OTA with an output pole driving a one-way device onto 10 pF is two integrators with
       about 4 degrees of margin, and a 1 us re-arm at 70 mV/us cannot clear an idle capture.
     - serious
     - Each holder is a current-output OTA whose output branch is the one-way device, so the
       hold node is the loop's only high-impedance node; the follow rate in ARM is 0.36 V/us or
       more and re-arm pulses last 3 us. holder_pm reads at least 62.0 degrees in ARM and in hold
       over the three corners, and an idle capture clears in 0.96 to 1.55 us without mismatch
       and in at most 2.07 us over 20 seeds.
     - project rows holder_pm and holder_recovery (every corner), holder_recovery_mismatch
       (make holder-mismatch, 20 seeds); chain_mode1
   * - X3
     - A droop of 0.2 mV/us moves the midpoint 13 mV over a 16-bit run at ff and 1.62 V, and an
       LVT one-way device leaks as much as the droop at ff_hot.
     - serious
     - Droop of about 0.5 nA on 11 pF from the reference, 0.03 to 0.08 mV/us, and long
       standard-Vt one-way devices whose gates go to the rail when off; droop measured with
       demod on both sides of each holder.
     - project rows holder_droop (every corner) and holder_droop_mismatch (make
       holder-mismatch, 0.034 to 0.064 mV/us); make chain-mode1-long (16 ones at ff_lowv, 85 C
       and 1.62 V: 0 bit errors, but 11.68 mV of overdrive against 12.02 mV, listed in
       signoff/pending)
   * - X4
     - The 12-bit pattern cannot raise SYNC, and SYNC and SDATA were held at tt only.
     - serious
     - One chain run a corner in mode 1 from silence, ACQ and the IF together, an 8-bit preamble
       and 8 data bits, carrier offsets 0, -50 and +50 kHz at tt, ss_cold and ff_hot.
     - project rows chain_mode1_bits, chain_mode1_sdata, chain_mode1_sync and chain_mode1_arm at
       each corner
   * - X5
     - Mode 1 adds about 40 minutes of CI on 8 cores by estimate.
     - serious
     - Three chain runs with the logic, one a corner; the reversed-device fault reruns only the
       12 us holder_attack bench; holder benches of 30 us or less; the holders' 60 mismatch runs
       and the trim search run outside CI (make holder-mismatch, make trim-search).
     - the CI time written in the README
   * - Y1
     - The PRBS rows were labelled 2 mV with no noise while the bench drives 10 mV, and a
       noiseless model ignores amplitude.
     - serious
     - The model bench labels the rows as run (10 mV, noiseless, threshold settled on the offset
       carrier) and prints two mode-0 records at 2 mV with the limiter's noise from `.noise`,
       started from a threshold settled at 2.000 MHz: 0 and 0 errors at tt. The mode-1 records
       come with the model's mode 1.
     - model bench figures prbs_noisy_errors_p20k and prbs_noisy_errors_m20k (printed, no row)
   * - Y2
     - The trim code was chosen at the operating corner, where a static trim is set once at test.
     - serious
     - tools/trim_search.tcl picks the code nearest 100 ns at 1.8 V and 27 C in the same sample and
       measures it at the corner. trim_error then reads -2.06 to +2.93 %, -3.51 to +3.65 % and
       -6.45 to +2.67 % at tt, ss_cold and ff_hot (±5 %): missed at ff_hot, where a fast part
       picks 010 at test, up to half a step under 100 ns, and drifts about -2 % to ff_hot.
     - project row trim_error (make trim-search, outside CI), listed as missed in signoff/pending
   * - Y3
     - The headline claimed 2 mV over -40 to 85 C, while the sensitivity estimate needs 2.31 mV at
       ff_hot for an error rate of 1e-3.
     - serious
     - The README's and the datasheet's first paragraphs say that 2 mV is error-free on the
       noiseless 12-bit pattern, and give the noise-based estimate and the acquisition time
       beside it.
     - README.md and doc/datasheet.md
   * - Y4
     - Figures disagreed between the README, the datasheet and the design notes.
     - serious
     - One source per figure: block currents from one run, the threshold's 63 % step time from
       the model bench, the latency row's text from the CI run, and the trigger width from the
       model bench.
     - README.md, doc/datasheet.md, signoff/pohdem.toml
   * - Y5
     - Every other one-shot pulse fell from 87.7 to 77.6 ns at ff_hot with mismatch seed 2.
     - serious until explained
     - The cause is the chain testbench's step control, not the core (W1). The bench
       oneshot_alternate alternates trigger spacings of 212 and 260 ns; the largest difference
       of successive widths is -0.053, -0.070 and -0.038 ns over 20 seeds at tt, ss_cold and
       ff_hot. The core is unchanged.
     - project row oneshot_alternate (make oneshot-alternate, outside CI, every corner, 20 seeds)
   * - Z1
     - The holders' own offsets move the mode-1 threshold: at tt the peak holds 9.8 mV above
       demod and the valley 6.7 mV below, and under mismatch the peak's distance to demod's
       extreme spreads with a sigma of 11 to 14 mV over 20 seeds. The midpoint carries half the
       difference into the threshold.
     - serious for mode 1 at 2 mV under mismatch
     - None yet. The architecture budgets the midpoint alone (within 3 mV). Larger pairs and
       mirrors cut the spread but cost phase margin in ARM (design notes, Holders); a holder
       with its offset stored in ARM is the candidate.
     - holder_pm prints the offsets; chain_mode1 is not run under mismatch
   * - Z2
     - The one-shot core's layout script still places its wiring with a channel router and a
       trunk placer of its own, where the project's layout rule asks for tracks assigned by
       hand.
     - serious for the layout method, none in the extracted figures
     - None yet; the redraw of the core with hand-assigned tracks comes with the next drawn
       blocks (V3).
     - the core's SIGNOFF PASS (signoff/oneshot_core.toml)
   * - Z3
     - With the holders inside the slicer, the drift bench found no operating point at ss_cold:
       every node ended in NaN, in mode 0, where the holders are unbiased.
     - serious for the bench, none in the circuit's function
     - The drift bench loads the filter with the slicer's comparator against a held threshold
       on the core's slicer bias, since its figure is the pulse width; the chain testbenches and
       the filter and slicer benches keep the whole slicer and ran at ss_cold. Switches at the
       droop gates, `.nodeset`, `.ic` and other solver settings did not help (design notes,
       Holders).
     - rows oneshot_drift and oneshot_drift_extracted (every corner); chain_2mv, chain_6mv_faded,
       chain_silence, holder_mid at ss_cold
   * - Z4
     - An unmodulated IF ahead of the preamble delays SYNC toward the preamble's end; the
       documents gave mode 1's SYNC time without that condition.
     - minor
     - README and datasheet state the condition.
     - chain_mode1
