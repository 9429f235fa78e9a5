# Design notes

Each entry is a failure met while designing Pohdem, with its cause and its fix. Figures are
schematic figures from `signoff sim` runs unless an entry says otherwise.

## Filter and slicer

**Slicer hysteresis fell with temperature.** The first Allstot comparator gave 8.7, 9.6 and
6.2 mV of hysteresis at ss_cold, tt and ff_hot, although weak-inversion theory predicts a rise
with temperature. When latched, the pair's drains swing apart by most of a volt, and the DIBL of
the L = 2 um pair with the soft edge of weakly inverted PMOS loads tripped the latch early. The
pair is now 128/4 um, the load fingers 1/4 um in strong inversion, with a cross-to-diode ratio of
14/11. The hysteresis is now 12.0 to 14.9 mV over the three corners.

**The filter peaked by 0.5 dB.** The op-amp's input capacitance (about 0.2 pF) adds to C3, and a
7 MHz crossover added phase lag to the follower. C3 was cut to 0.6 pF and the Miller capacitor
from 1.46 to 0.8 pF (12 MHz crossover). Peaking is now 0.06 to 0.2 dB.

**res_high_po_0p35 came out 10 % low.** The first lengths were set from the sheet resistance
alone. The kit's model gives about 994 ohm/um plus 1.2 kohm of contact ends at tt, and the
lengths are now set from simulated values.

**The threshold followed the first bit.** With the threshold settled on the carrier, a single
mean of 3.3 Mohm and 20 pF followed the first half of bit 0 by 1.7 to 2.0 mV at tt and ss_cold
(schematic core) and by 2.2 mV at ff_hot. Runs of the lead and four bits at ff_hot (extracted
core) gave thr_err_mv of -3.27 mV at 2 mV and -3.15 mV with the fade, of which about 1 mV had
built up over the lead, where the first bit's Gaussian edge already lowers demod by up to
15 mV. The mean is now three sections of 1.65 Mohm with 5, 5 and 10 pF. Its time to 63 % of a step
stays near 65 us by hand, and a new level reaches the threshold with zero slope, so the first half of bit 0 moves
it by under 0.1 mV. The results below are from whole chain runs with the extracted core.

| bench | corner | thr_err_mv | thr_lead_err_mv | avg_err_mv | latency | bit errors | idd |
|---|---|---|---|---|---|---|---|
| chain_2mv | tt | -1.245 | -1.068 | 0.494 | 2.085 us | 0 | 224.5 uA |
| chain_2mv | ss_cold | -0.707 | -0.268 | 0.388 | 2.172 us | 0 | 198.5 uA |
| chain_2mv | ff_hot | -1.403 | -1.385 | 0.530 | 1.744 us | 0 | 257.8 uA |
| chain_6mv_faded | ff_hot | -0.939 | -0.923 | 0.505 | 1.763 us | 0 | 256.1 uA |

The slower rise lengthens the time to 63 % of a step to 75.0, 89.6 and 60.8 us at tt, ss_cold
and ff_hot (model bench; slicer_hyst's tau_us, with the latch kick below, read 75.2, 88.9 and
61.0 us), and the hysteresis is unchanged (14.9, 13.5 and 12.0 mV).

**The larger slicer pair cost filter phase margin.** Its gate loads demod, and the margin fell
from 77 to 66 degrees at typical. This was kept, because the lowest margin anywhere is 62
degrees. The lpf_pm testbench carries a copy of the network and a slicer on the op-amp side of
the break, because a plain break would hide the load that sets the second pole.

## One-shot core

**The Oguey-Aebischer core did not fit the supply in its textbook form.** With both devices of
the core in saturation the loop needs two stacked gate-source voltages, which the slow corner at
1.62 V and -40 C does not leave. The core now runs MN3 in triode as the reference resistor and
MN4 as the saturated diode that biases its gate, the Oguey-Aebischer form, so one gate-source
voltage and one drain-source drop of about 0.1 V set the current.

**The start-up left the reference part-on.** The first start-up injected current until a node
crossed a fixed level, and at some corners the loop settled in a state with part of its current.
The injection now goes through series 0.42/20 um pfets, and the sensor that turns it off is gated
by the node H, so it releases only when the loop carries its own current.

**The threshold loop could rest in a false low state.** Below pnp turn-on both op-amp inputs see
equal currents in equal resistors, so the op-amp's offset alone steers the loop, and an offset of
the wrong sign holds Vth near 0.2 V. The start-up now senses the pnp current rather than a node
voltage. The startup testbench marks a run as never started (1000 us) when the reference current
is under 1 uA or Vth is outside 0.6 to 1.2 V, so a false state is judged against the correct
operating point rather than the run's own last value.

**At -40 C the start-up deadlocked.** At ss_cold the start-up device and the loop met in a state
where neither could move PB. MS3 now pulls PB down directly while the loop is off.

**The model cards stop at L = 20 um.** Longer devices fall outside the binned models and the run
stops, so every long device is a series chain of devices of 20 um or less.

**The op-amp's input pair left saturation at ff_hot.** With VEB down to 0.59 V at 85 C the NMOS
pair went into triode. Its inputs came from taps at 0.7 of the VEB resistors for a while, with
pfet_01v8_lvt loads. The pair that replaced it for matching (below) is NMOS-lvt again, at VEB
itself, but in weak inversion with four 12/5 units a side, which leaves room for its tail at
ff_hot.

**Mismatch moved Vth by 6.5 % (one sigma).** The first op-amp pair was small. The pair became
16/4 um with loads of 4/8 um, and ten mismatch samples of the startup testbench at ss_cold and ff_hot at both temperature
ends gave Vth from 0.729 to 1.026 V with every run in the correct state.

**The pulse width spread by about 8 % (one sigma) under mismatch.** Most of it came from the
reference. Its branches each had one 2/8 unit of pfet_01v8_lvt, the kit's worst-matched device,
and the loop amplifies a branch ratio error, because MN2's branch balances the square of VX
against the currents of the other two branches. MN1 (16/1) and the small triode pair MN3 and MN4
added to it. On the threshold side the PMOS-lvt pair of the op-amp sat behind the 0.7 tap, so
its offset reached the 54 mV ΔVEB scaled by 1.43, and the single 4/4 devices MA, MB and MO
added their own ratio errors. The fix works at each source:

- Every PB and BG device is now one unit, pfet_01v8_lvt 3/20. The kit's matching constant gives
  it 1.4 mV of Vt sigma, and the long L holds gm/I near 4 /V, so a unit matches to about 0.6 %
  in current. The gate still leaves room for the cascodes at ss_cold.
- The reference runs four units in each branch. MN1 and MN2 are two and sixteen units of 32/1
  (K = 8), and MN3 and MN4 are four slices each of the former 0.95/5 and 0.7/10. Wider devices
  would match better, but their Vt no longer tracks over temperature and the current's drift
  turned negative, so the slices keep the +0.15 %/K.
- The op-amp's pair is NMOS-lvt, four 12/5 units a side, driven from A and B directly. The taps
  are gone, and nfet_01v8_lvt matches twice as well as pfet_01v8_lvt.
- MA, MB and MO are three units each, the comparator's pair is two 6/1 units a side, and its
  loads are 2/1.

oneshot_spread (`signoff sim signoff/pohdem.toml oneshot_spread --corner CORNER --samples 20`,
schematic) gave 84.1 to 115.0 ns at tt with the first cut's cells (sigma 9.1 ns), and now gives
the widths below, each at the corner's own supply and temperature.

| corner | 20 seeds | sigma |
|---|---|---|
| tt | 94.9 to 103.4 ns | 1.9 ns |
| ss_cold | 106.1 to 118.1 ns | 2.7 ns |
| ff_hot | 82.0 to 88.2 ns | 1.4 ns |

**A higher bias current made the faded chain chatter at ff_hot.** The first rebuild used 32/2
units for MN1 and MN2, twice the current density of the sized core, which raised Iu, the bias
of every block, by a few percent. chain_6mv_faded (`signoff sim signoff/pohdem.toml
chain_6mv_faded --corner ff_hot`, schematic) then counted two DATA transitions beyond the
pattern's seven, just after the run of three ones, while the first cut's cells gave none in the
same run. The units are now 32/1, which restores the first cut's Iu, and the run is error-free
again. The row has little margin at ff_hot, so check it there after any change of Iu.

**The larger BG load slowed the threshold loop.** Nine 3/20 units on BG put several pF on the
op-amp's output, and the second pole came down towards the crossover. The Miller capacitor is
now 45 by 45 um (about 4 pF) and the zero-nulling resistor is three segments, and vth_pm
(`signoff sim signoff/pohdem.toml vth_pm --corner CORNER`, schematic) gives 85.7, 90.4 and
81.8 degrees at tt, ss_cold and ff_hot.

**Longer comparator loads delayed the reset.** Loads of 2/4 match well, but the pole at the
comparator's first-stage output moved with them, and oneshot_drift (`signoff sim
signoff/pohdem.toml oneshot_drift --corner tt`, schematic) gave a 133 ns pulse at 1.8 V and
27 C with the old capacitor. The loads are now 2/1, a compromise between offset and delay, and
the capacitor is 21.25 by 21.25 um, which gives 99.96 ns in the same run.

**Ratioed resistors drawn as one body change their ratio.** Each res_high_po body has a head
of fixed resistance with no temperature coefficient, so a short resistor carries a larger share
of it than a long one. Every threshold resistor is now built from one segment,
res_high_po_0p69 of 32 um (about 15.5 kohm), so each ratio is a count: R0 is two pairs in series
and parallel (one segment in value), RA and RB are 26 segments each, and R3 is 11. The count of
RA against R0 sets the slope of VTH. The zero-nulling resistor of the op-amp uses three of the
same segments.

**The drawn wiring lengthened the pulse.** In the layout the ramp node also carries its trunk, the
DAC's drain junctions and the comparator's gate, which the 5 fF estimate of the schematic did not
hold. The ramp capacitor went from 21.25 to 19.35 um a side, which gives 100.05 ns at tt on the
extracted core, and the schematic's wire-load estimates were removed, since every bench that
uses the core now simulates its extraction.

## Limiter

**The averaging resistor cost the offset loop its phase margin.** The first averaging network
was about 3.3 Mohm of res_high_po_0p35 (eight 450 um segments) and 20 pF a side. The distributed
capacitance of that long poly line adds phase lag near the 1 to 1.5 MHz crossover of the resting
loop, and limiter_loop_pm gave 54.5, 36.8 and 68.1 degrees at tt, ss_cold and ff_hot. The line
is now four segments (about 1.7 Mohm) with 40 pF a side, which keeps the 2 kHz corner and gives
76.8, 69.0 and 81.7 degrees.

**limiter_duty read the resting correction.** Each sample starts from an operating point without
IF, where the resting loop gain of about 560 holds nearly all of the offset. With 6 mV of IF the
loop gain falls to a few units and the correction settles with about 16 us, so a short run reads a
duty that is still moving. The testbench first ran 120 us. It now settles the averaging nodes by
short pieces, as described below under the partly settled limiter, and prints settle_mv, the
difference of the averaging nodes against the difference of the outputs' means over the ten
periods it reads, which the project holds under 1 mV. The common mode of the two nodes is outside the loop and keeps
the 67 us of the RC, so it is printed (avg_cm_mv) but not held.

**Without IF the comparator and the doubler rested at their trip points.** An offset-nulled linear
chain rests at its own trip point, so with IF_IN held at 0 V the comparator's transimpedance
inverters sat at mid-supply and lim_out held the doubler's input inverter at its threshold. In an
operating point of the limiter and doubler at ff_hot, the doubler drew 115 uA (1.2 uA with IF) and
each comparator inverter 23 uA, and at ss_cold the same input stage was off, so the idle state
depended on the corner. The whole chain drew 250.9 uA in silence against 196.7 uA with a 2 mV IF
at tt (chain_silence before the change). A level forced at the output cannot cure this, because
the offset and common-mode loops hold the outputs linear at rest, so every stage that follows must
tolerate a mid-supply input. The doubler now takes lim_out into an input stage whose head and foot
are mirrors of IB, the foot twice the head. Its current stays at one unit whatever the input, a
mid-supply input gives a defined level, and its trip sits near the NMOS threshold. That moves
rising and falling triggers apart by a small part of the 8 to 12 ns lim_out edges, which the 2 MHz
ripple budget of the filter covers. The comparator's inverters are now 0.42/3 and 0.84/3 um, which
rest at 3.2 uA each at ff_hot. The chain_silence testbench (`signoff sim signoff/pohdem.toml
chain_silence --corner CORNER`, schematic) now gives an idle current of 1.025, 1.015 and 1.026
times the current with IF at tt, ss_cold and ff_hot.

**The output common-mode loop saturated while the limiter switched.** XM18 to XM24 of lim_comp
compared the mean of AVGP and AVGN with vcm, 0.55 of the supply. Rail-to-rail complementary
outputs average VDD/2 while they switch, so the loop ran to its end and drew a fixed current out
of xa and xb. That current moves the switching point of both outputs the same way, which the
offset loop cannot see. In a copy of limiter_duty without mismatch that also reads the currents of
XM23 and XM25, the net current after 120 us of 6 mV IF at tt was -387 nA and the duty 50.57 %. The
loop is now referred to VDD/2 from four equal res_high_po_0p35 units, a target that it holds both
at rest and while switching, and its sensing pair is 4/2 um. The same run now gives -79 nA and
50.06 %. Its phase margin at rest, from a common-mode injection at the averaging-node break (bench
limiter_cm_pm), is 96 to 97 degrees at every corner.

**A large IF put ripple on the gate bias.** The gate bias vcm had 2 pF against the 2 MHz current
that a large IF drives through the 450 kohm bias resistor of gp, and a 500 mV IF gave 76 mV
peak-to-peak on vcm at tt. Each bias resistor is now two 225 um segments with 5 pF at the middle,
and vcm has 5 pF. In a copy of limiter_loop at 100 and 500 mV, a 500 mV IF now leaves 4.5 mV
peak-to-peak at tt and 6.7 mV at ff_hot, and 100 mV leaves under 1.4 mV at every corner. The
comparator's common-mode reference no longer shares this node.

## Benches

**The threshold error compared the threshold with itself.** The chain testbench seeded the
adaptive threshold with the settled mean of demod and printed the threshold at 5 us less that
same number, so it read only the first 7 % of the RC's approach and a 27 mV seed error read as
2 mV. thr_err_mv is now the threshold at the centre of the first bit less the mean of demod over
the preamble (centre of bit 0 to centre of bit 3, 0.8 us late for the filter), both from the
pattern run, and thr_lead_err_mv gives the same difference at the end of the lead.

**At ff_hot the level of demod moved with the IF.** With the schematic core, thr_lead_err_mv
read -4.2 mV at 2 mV and +5.0 mV with the fade at ff_hot, and the settling pieces put the
carrier's level of demod at 1.2974 V at 2 mV and 1.3065 V at 6 mV. The drawn core does not
show this. Its pulse at ff_hot is 87.23 to 87.26 ns whether the interval before it is 245 or
255 ns (first piece of chain_2mv). In the whole runs the six pieces' means of demod lie within
0.7 mV and the last three within 0.05 mV, the 2 mV and 6 mV carriers lie 0.5 mV apart, and the
threshold's seed converges to 0.02 mV (chain_2mv and chain_6mv_faded at ff_hot, extracted
core).

**The threshold's seed moved with the latch's start.** Without an initial state for the
slicer's latch, the sixth piece at ff_hot put the threshold 0.8 mV from where the fifth had, in
both chain testbenches, although the seeds had barely moved. With demod within the hysteresis
of the threshold, the operating point can start DATA either way, and the edge that follows
moves the threshold. The chain testbench now starts DATA at 0 in every run, and the last
pieces agree within 0.04 mV.

**The extracted core doubled the chain's run time.** The first 7 us piece of chain_2mv at ff_hot
took 124 s with the extracted core against 58 s with its schematic, and a whole chain run took over 30 minutes.
The chain testbenches now let steps grow to 10 ns between edges, and the piece takes 87 s. This
moved its mean of demod by 0.5 mV and the pulse by 0.04 ns. trtol=1 moved them by 0.4 mV and
0.05 ns at 45 % more time, and reltol=1e-3 put the edges on a 1 ns grid with pulses alternating
between 86.0 and 87.1 ns, so neither was kept. chain_2mv and chain_6mv_faded still take 25 to
26 minutes at ff_hot on a shared machine.

**The chain started from a partly settled limiter.** The averaging nodes were seeded from a
20 us run, against their 66 us RC. The chain and limiter_duty testbenches now run short pieces of
unmodulated IF, each started from the operating point with the nodes at a guess, and solve the
nodes' difference and common mode for zero residue (outputs' mean less nodes' mean) by Newton
steps on slopes from the first three pieces, updated by Broyden's rule. A fixed-point step
diverges because the offset loop's gain is above 1 while the limiter switches. Solving the
difference and the common mode as two separate secants failed as well: the common mode moves
by about 100 mV from its resting value, and that moves the difference's residue by several
millivolts, so the difference's slope came out wrong. Six pieces bring both residues under
0.5 mV.

**A sine switched on at a zero crossing upset the input coupling.** A full-amplitude sine that
starts at zero has a running integral of mean amp/w, which leaves a DC step of about
amp/(w·RC) on the limiter's coupling network. It settles with about 3 us and meanwhile moves the
outputs' mean difference by up to 15 mV at 6 mV of IF, so a residue read at 3 us and one read at
8 us disagreed by 3 mV. The first half period of the IF now has half the amplitude, which
starts the running integral at zero mean whatever the coupling's RC, and cut the step by a
factor of 15 at tt. A raised-cosine rise over 2 us removed the step too, but left the
outputs at a rail for the first few hundred nanoseconds, which charged the averaging nodes by
1 to 2.5 mV depending on the guess and broke the slopes.

**The operating point charged the averaging resistors.** Without IF the limiter is linear, and
with its averaging nodes held at a guess its outputs rest near a rail, so the segments of the
averaging resistors start between the rail and the node. The outputs are now held at the
nodes' values as well for the operating point.

**Three IF periods read the residue to about 0.5 mV.** The edge times of the rail-to-rail
outputs carry the timestep's error, and over three periods that moved the residue by 0.3 to
0.7 mV from one run to the next, near the 1 mV limit of limiter_settled. limiter_duty now reads
ten periods from 2 us, in the pieces and in the final run. settle_mv then lay between 0.04 and
0.67 mV over the 60 samples of the three corners, and lies between 0.05 and 0.35 mV with the
pieces that stop on a residue bound (the CI run named in the README).

**Slopes updated from 0.5 ns residues went wrong.** To save time, limiter_duty takes its slopes
from three pieces on steps of at most 2 ns, which cost less than half of a piece on 0.5 ns steps
but read the difference's residue 0.3 to 0.6 mV off. The pieces that follow run on 0.5 ns steps
and stop at the first whose residues are both under 0.1 mV. On 0.5 ns steps the residue still
varies by up to 0.2 mV between guesses a few microvolts apart, so a Broyden update from a step of
0.02 to 0.04 mV gave a slope of the wrong size, and the next piece landed 0.2 to 0.4 mV off
(seeds 1 and 2 at tt and ff_hot). The slopes are now updated only on steps of the difference over
0.1 mV, and a bound of 0.05 mV was dropped, because it ran most samples to the seventh piece. The
first slope piece steps towards the root, because a step of 2 mV away from it read a slope 10 %
under the one at the root, and at a start 11 mV off (ss_cold, seed 4) the first Newton step left
a residue of 12 mV. The same variation limits settle_mv itself, which moved by up to 0.1 mV when
the final guess moved by 0.02 mV.

**At ss_cold the filter had not forgotten the start by 4.5 us.** Each piece starts with the
one-shot idle and the filter's nodes held, and at ss_cold demod was still 7 mV under its final
mean at 3 to 4.5 us, so the seeds reproduced a wrong mean and thr_lead_err_mv read -8.6 mV. The
chain's pieces now run 7 us and read their means from 5.5 us.

**The averaging nodes follow the data at 2 mV.** With the loop gain of about 20 that 2 mV
leaves, the nodes' difference follows each bit's frequency within about 3 us and swings by
about 1.3 mV over the preamble. Its value at one instant therefore does not show the settling,
so avg_err_mv compares the nodes' mean difference with the outputs' mean difference over the
same whole IF periods of the preamble. By the RC's arithmetic a node that starts 1 mV off reads
about 2 mV there.

**Start-up was judged against each run's own end.** A reference that settled part-on at 1.1 uA
(65 % of its 1.64 uA at ss, -40 C) passed, as did any Vth from 0.6 to 1.2 V. The startup
testbench now solves the intended operating point first, at the full supply with nodesets on
Vth and PB, and counts a ramp whose final current or Vth lies more than 2 % from it as never
started. The planted fault ref_startup_dead gives 1000 us on both ramps at ss_cold at -40 and
85 C.

**The bit-error window missed chatter.** tools/biterrors.tcl counted transitions from the first
sample to the last, so chatter in the first half of bit 0 and after the last sample went
uncounted, and the fixed 1.2 us sampling latency passed any real latency from -3 to +5 us. It now
counts from the end of the lead to the end of the run, taking DATA's level at the end of the lead
as the bit before the first, and prints the median latency of DATA's edges against the
pattern's bit boundaries.

**The drift bench ran for minutes a point.** On the extracted core one point of oneshot_drift took
about 6.5 CPU-minutes, two runs of 2.4 us on steps of 0.1 ns, which made the two sign-off
configurations 350 CPU-minutes of drift alone. The runs now stop after the third pulse (0.95 us
and 0.85 us) on steps of at most 1 ns, which takes about 30 s a point. Against the fifth pulse on
0.1 ns steps the nine points at tt moved by 0.03 percentage points at most, and against the
fifth pulse on 0.5 ns steps the 27 points of the three corners moved by 0.03 points at most
(`signoff run signoff/oneshot_core.toml` and `signoff sim signoff/oneshot_core.toml
oneshot_drift`, extracted).

**The three-section threshold mean slowed acquisition at ss_cold.** The three sections rise
from a step with zero slope, and the threshold reaches 63 % of a step in 89 us at ss_cold
against 78 us before. After 6 us of silence the first bit from which every bit is right came at
392 us, so only one bit of the 48 was received after it, against the 12 that acquisition_pattern
asks (tt 233 us and 20 bits, ff_hot 167 us and 28 bits; the 406 us silence bench, then named
chain_silence and now chain_acquisition, extracted core, in the CI run of 296c2bd). This is the first recorded attempt. The row stays unmet until the
threshold acquires faster after silence or the pattern is lengthened.

**CI took 105 minutes.** `make test` on a clean clone of 296c2bd took 105 minutes on 8 cores
against the 30 that CI aims at, and 465 CPU-minutes (run folder times). The three 406 us silence
runs took 193 of them (63 to 100 minutes each) and the six chain runs 151 (25 minutes each).
The silence bench is now split. chain_silence keeps the idle_current row from 10 us of silence
and 16 us of unmodulated IF (3 minutes a corner), reading the idle current from 5 us because
the chain leaves its operating point over the first 3 us and draws 2 % more meanwhile at
ff_hot. The acquisition from silence needs the whole 406 us run, so it moved to
`make chain-acquisition`, outside CI, with its row listed as open.

The chain testbench now starts Newton's method on the averaging nodes from slopes read off the
earlier runs, in place of two pieces spent measuring them, stops its pieces once both residues
are under 0.1 mV, and uses KLU. It settles in 3 to 6 pieces (4 on average, against 6), and a
chain run takes 19 to 21 minutes with eight runs sharing the machine, against 25. The figures
moved by 0.02 mV at most, except avg_err_mv with the fade at ss_cold, which fell from 0.94 to
0.48 mV because its last pieces now converge (`signoff sim` of chain_2mv and chain_6mv_faded at
the three corners, extracted core).

Looser tolerances were tried on chain_2mv at tt and rejected. reltol of 1e-3 or 3e-4, or trtol
of 35 or 70 against 7, cut the run by 1.5 to 4 times but moved thr_err_mv from -1.25 mV to
-8.6, +17.6, +7.5 and +4.5 mV. The stimulus's phase on 100 ns or 250 ns points in place of 25 ns
gave -27.1 and +16.7 mV. With the phase in a behavioural source, which sets no breakpoints, the
threshold's seed was still 12 mV off after four pieces. One millivolt of demod is 0.14 ns of a
100 ns pulse, so a pulse-timing error of a few tenths of a nanosecond that differs between the
unmodulated settling pieces and the modulated pattern shows as a threshold error. With the
core's schematic a settling piece takes 21 s against 59 s with its extraction, each iteration
costing 0.79 against 1.73 ms. The extraction adds 992 coupling capacitors among its 118 nets and
52 transistors (dummies and split fingers).

The `.ci/run` of bdd5fea on a clean clone then took 38 minutes (`time`, 274 CPU-minutes). The six
chain runs took 130 CPU-minutes (21 to 24 minutes each with the machine full), limiter_duty's
60 samples 65, and the other benches 77. All eight cores were busy from the second minute to the
34th, so the run is bound by its CPU time, and 30 minutes needs about a fifth less of it.

**The extracted core's dummies cost a quarter of every run.** Magic's netlist of the core holds
61 dummies (MOS, pnp and resistor units) whose terminals all lie on one net. They carry no current
and no charge, but ngspice evaluates their models at every iteration. A 4 us transient of the
whole chain at tt took 17.0 s with them and 13.0 s without, on the same 5016 time points, while
moving every coupling capacitor to ground saved nothing. `make` now writes
build/pex/oneshot_core.spice from Magic's extraction less those devices (tools/dropshorted.tcl),
and both configurations sign off on it as the project's extraction, which signoff matches
against the schematic. chain_2mv at ss_cold gave the same figures to 0.01 mV. Under mismatch the
seeds now draw other values, because the dummies no longer take draws, so oneshot_spread and the
start-up rows under mismatch moved within their old spread.

The extraction still takes 43 % more time points than the schematic core (5016 against 3499 in
the same 4 us). Nearly all of them come from eight capacitors of 5 fF or more on the ramp and on
the comparator's and latch's switching nodes, most of them to the rails. Leaving out the 12.8 fF
between the ramp and PB alone changed nothing.

**The slopes' cross terms held the chain's settling back.** At ss_cold with 2 mV, Broyden's
update after the second piece gave the difference a step that landed at a residue of -1.6 mV,
and three more pieces followed. The chain testbench now takes each slope from the secant of its
own last two pieces, starting from the recorded -3.3 and -1.15, and may stop from the second
piece. The common mode's first step from the recorded slope lands within 1.4 mV, so it no longer
disturbs the difference's secant as it did when both slopes were measured from the operating
point (above). The pieces fell from 3, 6 and 5 to 3, 3 and 4 at 2 mV (tt, ss_cold, ff_hot) and
stay 3, 3 and 4 with the fade, and thr_err_mv at ss_cold moved from -0.72 to -0.63 mV and
avg_err_mv from 0.46 to 0.56 mV. limiter_duty likewise starts from recorded slopes (-3.7 and
-1.03, the secants of earlier runs at the three corners) in place of three pieces spent
measuring them, with one piece on 2 ns steps and the rest on 0.5 ns. Its six trial samples took
18 pieces against 25, a piece on 2 ns steps counted as half.

The `.ci/run` of 8856ca6 on a clean clone then took 15 minutes 21 seconds (`time`, 107
CPU-minutes): 7 to 7.5 minutes for each chain run, 31 CPU-minutes for limiter_duty's 60 samples.
On the same machine that day a clean clone of 76450d9, the commit before, took 18 minutes 43
seconds and 134 CPU-minutes, so these changes saved a fifth and the rest of the difference from
the 38 minutes above is the machine's speed.

**`make chain-mismatch` ran without mismatch.** It passed `--samples 2` to the chain benches
through signoff/pohdem.toml, where no row of those benches asks for samples, and signoff then
simulated them nominal (MC_MM_SWITCH=0 in each deck), so the target ran the nominal chain twice
over. No figure had been taken from it. The mismatch rows chain_2mv_mismatch and
chain_faded_mismatch (stretch, two seeds) now sit in crossings/crossings.toml, and the target
runs through that configuration.

## Model and its benches

**The faster stimulus writer risked other digits.** tools/gfsk.tcl evaluated two erf terms per
symbol and time point, and took 66 s for 200 bits, about 11 minutes for a 2000-bit record.
tcllib's erf differs from libm's by up to 1.3e-14 at large arguments, so a closed form with
another erf could move printed digits of the existing stimuli. The writer now tabulates the
pulse once for each class of symbol position with the same erf. The symbol grid repeats every
three bits, so the first three symbols take the old values exactly and later ones agree within
1e-6 Hz. The four stimuli of the chain benches came out byte-equal (`cmp`), and 2000 bits take
about 6 s. Records longer than 1 ms print their times with one more digit, because 7 digits
rounded times past 10 ms to 10 ns on a 25 ns grid.

**The model ran a 2000-bit record in 91 s.** Verilator's default -Os left the queue operations
as calls. The Makefile builds with -O2, seven times faster. The PWL reader also went back to the
first point whenever it was asked for an earlier time, so reading the phase at each bit centre
scanned the whole record. It now steps back from the current segment, which halved the time
again, to 5 to 6 s.

**The threshold's travel read 0.18 mV off in the model's own test.** With a 5 us lead, the
Gaussian pulses of a 10 kbps record start their ramp before time 0, so the IF stepped at the
start. That test's stimulus has a 100 us lead, and its expected travel takes the filter's
3.2 us group delay into the threshold's time constant.

**Under noise, demod's mean is not the zero-crossing rate.** The 100 ns one-shot ignores
crossings closer together than its pulse, so Rice's crossing rate does not give the mean of
demod with noise. With a 10 ns pulse the model gave 1.727844 V against Rice's 1.727836 V, which
checks the centre and width of its IF noise band.

**The fault left the pulse deck without its triggers.** The model bench's pulse deck first
timed four triggers with `meas`. With the doubler fault only two exist, the failed measure
printed an error line, and signoff voided the run, which is no catch. The deck now writes the
trigger waveform, and the bench takes the mean width of the triggers that are there (at least
one).

**The threshold's time constant moved with the slicer's latch.** With demod at the threshold the
operating point leaves the Allstot latch balanced, and its later decision kicks the threshold by
about 1.2 mV. In the model bench's copy of the slicer_hyst circuit the 63 % time read 91.9 us at
ss_cold against slicer_hyst's 88.9 us. The model's slicer deck starts the latch at DATA 0, as
the chain testbench does, and reads 75.0, 89.6 and 60.8 us (tt, ss_cold, ff_hot). slicer_hyst
keeps its balanced start, so its tau_us carries this latch kick.

**ngspice run by hand gave other figures.** signoff starts ngspice with its own `.spiceinit`
(ngbehavior=hsa, found through SPICE_USERINIT_DIR). A run without it gave 15.46 mV of
hysteresis against 14.91 mV. The command benches inherit the setting from signoff, and a run by
hand must set SPICE_USERINIT_DIR the same way.

**The core's bg and pb are not ports.** The extracted core is flat, so tools/gatesplit.tcl could
move the gates on bg or pb but the break could not be reached from a testbench. Its -expose
option makes the split net a port of the new subcircuit as well.

**The trim search picked the code at the corner.** A static trim is set once, at test, but the
trim search picked for each mismatch sample the code nearest 100 ns at the corner's own supply
and temperature, so trim_error left out the drift between test and use (-2.06 to +2.93 %,
-3.43 to +3.39 % and -4.38 to +4.59 % at tt, ss_cold and ff_hot in the CI run of 5870988). It
now runs every code at 1.8 V and 27 C (alterparam, reset, then option temp), picks the code
nearest 100 ns there, and runs that code at the corner in a second deck of the same sample,
which repeats it at test and must match the first deck's width. With 20 seeds a corner
(`signoff sim signoff/pohdem.toml trim_search --corner tt,ss_cold,ff_hot -j 2`, extracted core)
the figures are these.

| corner | codes picked at test | trim_err_pct at the corner |
|---|---|---|
| tt | 011 in all 20 | -2.06 to +2.93 % |
| ss_cold | 101 in 13, 100 in 7 | -3.51 to +3.65 % |
| ff_hot | 010 in 18, 001 in 2 | -6.45 to +2.67 %, 9 of 20 under -5 % |

Without mismatch (`--samples 0`) the picks are 011, 101 and 010, and the errors +0.01, -2.73 and
-5.41 %.

A fast part's untrimmed width at test is 87.1 to 91.4 ns. The 18 samples that pick 010 read
95.5 to 99.3 ns there, and 001 lies about 9 % longer, so the pick can leave up to half a step
under 100 ns. From test to ff_hot the trimmed pulse drifts by a further -1.8 to -2.7 %, and the
row fails there. This is
the first recorded attempt, and the row stands in signoff/pending.

## Sensitivity and the model's checks

**The limiter's own noise sets the sensitivity at ff_hot.** The limiter's input-referred noise
from `.noise` is 19.6, 15.9 and 23.1 nV/√Hz at 2 MHz with the 1 kohm source (tt, ss_cold,
ff_hot), over noise bandwidths of 20, 9.5 and 30 MHz, because its gain at 2 MHz falls from 14179
at ss_cold to 5002 at ff_hot. With that noise the model's bit-error rate at 2 mV and ff_hot was
3.2e-3 (32 errors in 10000 bits), all of them extra DATA transitions in the nine-bit runs of
PRBS-9, where the fast threshold mean (60.8 us) brings demod within about 1 mV of the threshold.
No row of the specification covers this, because the transistor runs are noiseless. It is
recorded in the datasheet as an estimate, and the SNR sweep runs at 6 mV, where the IP's own
noise lies about 10 dB lower, because at 2 mV it set a floor above 1e-3 at ff_hot.

**`.noise` stopped with "no data saved".** The noise deck had a `save` line for two nodes, and
ngspice's noise analysis then found no vector to write. The deck saves nothing.

**The model decides 0.6 to 0.7 us earlier than the transistors.** On the 12-bit pattern at 2 mV
its median DATA latency is 1.49, 1.59 and 1.02 us against 2.08, 2.17 and 1.74 us on the
transistors (tt, ss_cold, ff_hot), with overdrive within 2.3 mV. The model's slicer has no delay
of its own. The Allstot comparator, at a few millivolts of overdrive and 6 uA, is the likely
cause, which no bench has measured yet.
Bit errors are sampled at bit centre plus 1.2 us, so neither is near a wrong sample, but the
model's latency must not be read as the IP's.

## Chain settling under mismatch

**The fade moved the averaging nodes' settled value.** With the fade and mismatch seed 2 at
ss_cold, avg_err_mv read -1.18 mV (`signoff sim crossings/crossings.toml chain_6mv_faded
--corner ss_cold,ff_hot --samples 2`, 2026-12-24, extracted core), although the settling pieces
had stopped on their 0.1 mV bound after three pieces. Split into its parts, the pattern run gave
+0.06 mV with the carrier alone, +0.51 mV with the data, and -1.62 mV with the fade alone. The
averaging nodes' 66 us RC holds the outputs' mean over the 36 kHz fade, and with a mismatch
offset of 15.8 mV held by the loop, the outputs' mean moves nearly as 1/amplitude, so the faded
record's root lay 0.85 mV from the full carrier's. The pieces now run at the time-weighted
harmonic mean of the record's own envelope (0.7015 with the fade, 1 without), which lands within
0.2 mV of the faded root. The same seed then read 0.69 mV.

**Three IF periods read the limiter's residue only to about 0.4 mV at ss_cold.** With the level
above alone, the same guess read +0.42 and -0.007 mV in two pieces, and the nominal run at
ss_cold took six pieces. Ten periods from 2 us settled the faded runs but cost the 2 mV runs one
or two more pieces, and at ff_hot a run ended on the six-piece cap. The limiter's means are now
read over seven periods (3.5 to 7 us) with a first slope of -4.0, and CI's six nominal chain
runs take 22 pieces against 20.

**At ff_hot with mismatch seed 2 the one-shot shortened every other pulse in some pieces.**
After the slicer's DATA edges during the lead, every other pulse fell from 87.7 to 77.6 ns, on
the pulse after the shorter of the alternating 243 and 257 ns trigger intervals, and raised
demod's mean by up to 39 mV. The threshold's seed then hunted from piece to piece (-23, +24, -12
and +13 mV) and stopped on the six-piece cap, and the pattern run read thr_err_mv = +9.9 mV with
no bit error. In an earlier trial of the settling the same hunt ended 11.6 mV off and cost one
bit. The cause is the chain testbench's time step, not the core. The attempts below, in order,
all ran on the extracted core.

1. A one-shot testbench with alternating intervals (oneshot_alternate: the doubler driven by a
   2.12 MHz square wave of 45 % duty, so triggers 212 and 260 ns apart, the filter as load,
   steps of at most 1 ns) gave a pulse after the short interval 0.013 to 0.053 ns shorter than
   the one after the long interval at tt, 0.033 to 0.070 ns at ss_cold and 0.028 to 0.038 ns at
   ff_hot, over 20 seeds each (`signoff sim signoff/pohdem.toml oneshot_alternate --corner
   CORNER`). The core does not remember the interval before a pulse. The project row
   oneshot_alternate now holds this within 0.12 ns, run outside CI by `make oneshot-alternate`
   (crossings/alternate.toml) to keep CI near its 30 minutes.
2. The same testbench with 65 ns between the nominal pulse and the next trigger (`--at
   high=152n` at ff_hot, `--at high=177n` at ss_cold, 60 ns after the widest samples) gave
   0.030 to 0.043 ns and 0.055 to 0.080 ns. The ramp's discharge and the comparator's recovery
   end well within the shortest recovery of the budget.
3. Settling piece six of the faded chain at ff_hot with seed 2, run again alone from the node
   values it started with and on steps of at most 1 ns, gave every pulse between 87.80 and
   87.88 ns. At each trigger, after both intervals, the ramp stood at 4.0 mV, the comparator's
   first and second stages at 1.980 V and 0.9 mV, its bias NB at 0.5878 V, vth at 0.9789 to
   0.9790 V and pb at 1.1096 V. Over the whole piece pb moved by 1.7 mV. Neither the latch's
   kick on pb nor the comparator nor the ramp carries a state from one pulse to the next.
4. The same piece on the chain's own steps of up to 10 ns shortened the eight pulses after the
   243 ns intervals from 1.52 to 5.02 us to 77.6 ns. In each, the latch went from set to reset
   within one accepted step of 1.07 to 1.09 ns while the comparator's output stayed under 10 mV, and
   the ramp, 40 mV above vth, fell to 0.6 V in the same step. The comparator had not fired, and
   it fires about 10 ns after the ramp crosses vth, which is the 10 ns missing. No circuit path
   does this, because the ramp couples to the latch's nodes through 0.5 to 3.4 fF. The latch's
   node charges are a few femtocoulombs, under ngspice's default charge tolerance (chgtol, 10 fC),
   so the truncation-error control does not see a latch that changes state within a step, and
   Newton's method settled in the latch's other stable state (whether each such step followed a
   rejected longer one was not traced). The first short pulse came before the piece's first DATA edge (1.79 us). The DATA
   edges change the sequence of steps, which is why only some pieces show it. The chain's
   supply is an ideal source and the kit's models have no substrate, so a DATA edge cannot
   reach the core through either in these runs.
5. The piece's short pulses went away with steps of at most 2 ns (widths 87.74 to 87.86 ns),
   1 ns, chgtol = 1e-15 or 1e-16 with 10 ns steps, or trtol = 1. The mean of demod over the
   piece's last 1.5 us was 1.2971 V on the 10 ns steps and 1.2822 to 1.2826 V with each of these.
   The piece alone took 16.9 s on 10 ns steps, 21.5 s on 2 ns, 22.8 s on 1 ns and 28.9 s with
   chgtol = 1e-15 on a shared machine.
6. The whole faded chain at ff_hot with seeds 1 and 2, from a copy of the chain testbench that
   only adds chgtol = 1e-15 to its options (`signoff sim` of that copy through an uncommitted
   configuration in build/ that includes crossings/crossings.toml), settled in four pieces each and
   gave thr_err_mv = -1.22 and -1.19 mV, avg_err_mv = 0.66 and 0.68 mV and no bit error, against
   -1.10 and +9.92 mV from `make chain-mismatch`. The two runs took 10.4 minutes side by side.

The core is unchanged. The chain testbench (the settling pieces and the pattern run of
benches/chain_body.spice) must bound its step or its charge tolerance so that the latch cannot
change state within an unchecked step, and the item stays open in signoff/pending until it does.

**A signoff deck run by hand stopped in BSIM4's checks.** Without signoff's `.spiceinit`
(ng_nomodcheck, ngbehavior=hsa), a mismatch sample stopped with "Pclm is not positive". A run by
hand must set SPICE_USERINIT_DIR to signoff's start-up folder.

## Logic

`pohdem_ctrl` (rtl/pohdem_ctrl.sv) arms the slicer's holders, finds the preamble and recovers
the bit clock from DATA. It reads DATA alone, so SYNC, SDATA and DCLK work in both modes. The
16 MHz CLK is divided by four by a two-bit Johnson counter, and everything after it runs on
divider[1] (4 MHz, 33.33 clocks a bit). ACQ low resets the logic at once. The reset is
released through two flip-flops on CLK, and the divider starts two CLK periods after that, so
the first 4 MHz edge never meets a releasing reset. DATA passes a two-flop synchroniser and a
filter that takes a new level only after it has held for three clocks (0.75 us).

The bit clock is a phase accumulator in hundredths of a bit that advances by 3 each clock, so
a bit is exactly 33.33 clocks. Until SYNC, each DATA edge sets the phase to zero, and the phase
with a count of bit centres since the last edge times the interval. After SYNC, each edge moves
the phase toward itself by a quarter of its error. An interval is one bit ±20 % when its closing
edge comes between phase 80 of the first bit and phase 20 of the second. Three such intervals in
a row, counted from the first edge after ARM falls, raise SYNC. After SYNC an edge is off the
grid when it lands between phase 25 and 75, which is how "not a whole number of bits ±25 %" is
judged.

The sequencer holds ARM high from reset until 25 clocks after the release (6.19 to 6.25 us
after ACQ rises). Each arming is followed by a hold-off of 67 clocks (two bits). While SYNC is
low and no hold-off runs, ARM pulses high for 12 clocks (3 us) when 1.5 bits pass with no edge,
or when an interval outside one bit ±20 % closes. Edges are ignored while ARM is high, and
while SYNC is low the phase and the interval count are held at zero, so the first edge after
ARM falls is only a reference.

### Timing of the outputs

Times are from the DATA pin. The path through the synchroniser and the filter adds 1.0 to
1.25 us, depending on where the edge falls against the 4 MHz clock.

| signal | changes | when |
|---|---|---|
| SYNC rises | on the edge that closes the third interval of one bit ±20 % after ARM fell | 1.0 to 1.25 us after that DATA edge |
| SYNC falls | when ACQ falls | at once (asynchronous) |
| SYNC falls | on the edge that makes two of the last four intervals off the grid | 1.0 to 1.25 us after that DATA edge |
| SYNC falls | at the 33rd bit centre with no edge | 32.5 bits after the last edge seen (a run of 32 equal bits keeps SYNC) |
| DCLK rises | at the recovered bit centre (phase 50), where DATA is sampled | 16 clocks after the filtered edge, 0.5 bit plus 0.83 to 1.08 us after a DATA edge in lock |
| DCLK falls | at the recovered bit boundary (phase 100) | half a bit after it rose |
| SDATA | one 4 MHz clock (250 ns) after DCLK falls, to the sample taken at the DCLK rise before | valid from 0.5 bit less 250 ns before each DCLK rise to 0.5 bit plus 250 ns after it |

At the n-th rising edge of DCLK, SDATA holds DATA as sampled at the (n-1)-th. DCLK and SDATA are
held low while SYNC is low. The logic samples at every recovered centre, and SDATA takes the
last sample on the clock that raises SYNC, so the first DCLK rise after SYNC hands over the bit
before it, as every later rise does.

### Mode changes

MODE only selects the slicer's threshold. When MODE rises, the holders were unbiased in mode 0
and hold stale levels, so the logic pulses ARM for 3 us. With SYNC high, the pulse starts at the
next bit centre, just after that bit's sample, and ends before the next boundary. The bit clock
runs free through it, and SYNC, DCLK and SDATA carry on. With SYNC low, the pulse starts at once
and the preamble count starts again. A MODE rise during the start arming only stretches ARM to
3 us after it if less is left. When MODE falls nothing happens, because the RC mean of mode 0
follows demod in both modes. Note that after a mode change mid-packet the holders need a bit of
each level before the midpoint is right, so DATA can be wrong for the length of a run. The
logic cannot see that, and SYNC falls only if the edges leave the grid.

### Registers

Yosys (`read_slang`, `synth -top pohdem_ctrl`, run by `make logic-lint`) maps 45 flip-flops: 41
on the 4 MHz clock and 4 on CLK.

| function | flip-flops | clock |
|---|---|---|
| reset release | 2 | CLK |
| divider | 2 | CLK |
| DATA synchroniser | 2 | 4 MHz |
| glitch filter (count and level) | 3 | 4 MHz |
| MODE synchroniser, rise and pending | 4 | 4 MHz |
| phase | 7 | 4 MHz |
| bit centres since the last edge | 6 | 4 MHz |
| reference edge and good-interval count | 3 | 4 MHz |
| off-grid history | 3 | 4 MHz |
| SYNC | 1 | 4 MHz |
| ARM, hold-off and sequencer count | 9 | 4 MHz |
| sample, SDATA, DCLK | 3 | 4 MHz |

`verilator --lint-only -Wall` reports nothing. Yosys reports no warning of its own. ABC prints
its usual note that the network it was given is combinational.

### Testbench

rtl/pohdem_ctrl_tb.sv drives DATA, ACQ, MODE and CLK and checks ARM, SYNC, SDATA and DCLK. At
every DCLK rise it checks that the rise lies within a quarter bit of the bit centre (after a
fixed 1.0 us latency), that no bit was skipped or repeated, and that SDATA is the bit of the
rise before. It also checks that DCLK stays high for half a bit, that SDATA moves only while DCLK
is low, and that no output is x or z from the first clock edge on. Each case prints its name and
its result, and the end prints `failures = N`. A run that hangs stops at 100 ms of simulated time
with `$fatal`, which exits 1 and prints no figure.

| case | what it drives | what must hold |
|---|---|---|
| reset | ACQ low from time zero with no edge, DATA toggling | outputs known from the first clock edge on, ARM high, SYNC, SDATA and DCLK low; ARM falls 6.0 to 6.5 us after ACQ rises |
| idle_rearm | DATA still for 100 us | ARM pulses of 3 us, the first two bits after the start arming, none inside a hold-off |
| preamble_jitter | the chain's packet (1010 1010, 1110 0010, 24 seeded bits), edges moved up to ±3 % of a bit | SYNC on the third one-bit interval after ARM falls, no ARM pulse, SDATA right |
| preamble_inverted | as preamble_jitter with the preamble 0101 0101 | SYNC once, SDATA right from the first DCLK after SYNC, which hands over a 1 here |
| runs_1_to_32 | preamble, then runs of 1 to 32 equal bits, ±3 % | SYNC stays, SDATA right at every DCLK |
| clock_plus_200ppm, clock_minus_200ppm | as runs_1_to_32 with CLK 200 ppm fast and slow | as runs_1_to_32 |
| glitches_filtered | 400 ns pulses 0.3 bit into every other bit after SYNC | SYNC stays, SDATA right |
| noise_then_packet | 100 us of seeded random intervals (mean 2 us), then the packet with its edges moved a quarter bit (4.2 and 12.5 us intervals) until an ARM pulse ends | no SYNC on the noise, ARM pulses during it, SYNC within the 8-bit preamble, SDATA right |
| acq_drop_2us, acq_drop_100ns | ACQ low mid-packet with SYNC high, then a new packet | outputs reset 1 ns after ACQ falls, ARM 6 us after it rises, the new packet syncs |
| data_stops | DATA still after the packet | SYNC falls 32 to 33.5 bits after the last edge, ARM pulses at once |
| mode_change | MODE rises and later falls with SYNC high, chatter on DATA in the ARM pulse | one 3 us ARM pulse at a DCLK rise, the next DCLK rise one bit ±5 % later, SYNC stays, SDATA right |
| mode_before_sync | MODE rises after two good intervals, chatter across the end of the pulse | ARM at once, SYNC on the third interval after the pulse |
| mode_in_start_arm | MODE rises 1 us and 5 us after ACQ | the start arming ends 6.0 to 6.5 us after ACQ for the first, and 3.0 to 4.2 us after MODE for the second |
| two_good_then_bad | intervals of 1, 1, 0.6, 1 and 1 bit after the reference edge | no SYNC, an ARM pulse for the bad interval |
| interval_window | intervals of 0.85, 1.15, 0.75 and 1.25 bit | SYNC for the first two, none for the last two |
| timing_lost | one edge 0.4 bit late, later two within four, then an interval of 0.72 bit and good ones | the late edge moves DCLK by 0.05 to 0.15 bit, SYNC stays for one and falls for two, and rises again on the third interval after the loss |

`make logic-bench` (Icarus 13.0, RTL) printed a pass for each of the 18 cases and
`failures = 0`, in 1.2 s. With the first DCLK after SYNC handing over 0 (the first cut),
preamble_inverted fails. Each of 27 single changes to the RTL (a window, a count, a time, the
pull, the blanking, the MODE path, the reset values, the SDATA timing) was run with the
testbench from a scratch script outside the project, and every one failed at least one case. The planted fault tests/faults/preamble_two_intervals.patch, applied
to a copy and run with the same testbench, gave `failures = 5` in preamble_jitter,
mode_before_sync, two_good_then_bad and timing_lost.

### d_cosim

`make` builds build/rtl/pohdem_ctrl.vvp from rtl/pohdem_ctrl.sv alone, with pohdem_ctrl as its
root. In a trial deck, CLK, ACQ and DATA came from voltage sources through one adc_bridge, the
module ran as `d_cosim simulation="ivlng"`, and its outputs went through a dac_bridge. The
bridges' vectors follow the module's port order: inputs clk, acq, data, mode and outputs arm,
sync, sdata, dclk. With ACQ low from time zero and raised at 2 us, ARM was 1.8 V during reset
and fell at 8.19 us, SYNC rose 1.19 us after the DATA edge that closed the third interval, and
DCLK and SDATA followed the table above. 70 us of simulated time took 0.8 s. When you use the
module in a deck, note the following:

- Give every adc_bridge at the logic's inputs in_low equal to in_high. Between the two levels
  the bridge gives x, and Icarus takes 0 to x and x to 1 as two rising edges.
- The path in sim_args is read from ngspice's working folder, and it must end in .vvp.
- An unknown output reaches ngspice as 0, so a bench must check that the logic ran, for example
  that ARM is high during reset.

### Failures met

**Every output stayed unknown under d_cosim with ACQ low from time zero.** The first cut released
its reset through two flip-flops on the 4 MHz clock and stopped the divider while ACQ was low.
In simulation an asynchronous reset acts only on an edge, and a bridge gives ACQ its first level
with no edge. Nothing reset, and the 4 MHz clock never ran. The testbench had missed it, because
its reset case drove ACQ from x to 0. The release flip-flops now run on CLK, so the first CLK
edge applies the level of ACQ, and their output's fall resets the rest. The testbench now
starts with ACQ low and no edge, and the first cut fails it.

**The divider counted some clock edges twice under d_cosim.** With in_low at 0.8 V and in_high at
1.0 V the adc_bridge gave x while CLK crossed the band, and each rise reached Icarus as two
rising edges. ARM fell 4.94 us after ACQ rose. With in_low equal to in_high the divider counts
every edge, and ARM falls 6.19 us after ACQ.

**Blanking edges after ARM fell did nothing that a case could see.** Edges were first ignored for
six clocks after ARM, the latency of the DATA path. A chatter edge there either lands on the
grid after SYNC or becomes the reference edge before it, and a bad interval starts a new count
anyway, so no mutant without the blanking failed a case. It was removed. Edges are ignored
while ARM is high, and mode_change shows that chatter in the pulse does not move DCLK.

**signoff runs a no_corners command bench at every corner at once.** no_corners only excuses a
figure that is the same at every corner, so the command still runs three times at once. Runs of
one make target that rebuild one testbench image could then race. Each run builds its own image
in its run folder (`make logic-bench LOGIC_BENCH_DIR=$SIGNOFF_DIR`).

**A MODE rise at the end of the start arming let ARM fall for one clock.** The synchronised rise
first set a pending flag, and the pulse started one clock later. When the rise came on the last
clock of the start arming, ARM fell for 250 ns and then rose for 3 us. A fresh rise now starts
the pulse on the clock it is seen, unless SYNC is high and the bit centre has not come.

**A run of 32 equal bits became 33 in the testbench.** The tail of the run pattern started with
the level of the last run, so SYNC fell, correctly, at 32.5 bits. The tail now starts with the
other level.

## Mode 1 on the whole chain

The chain's mode-1 testbench (benches/chain_mode1.sp) runs the whole IP, `pohdem`, with its logic
in Icarus through ngspice's co-simulation. The logic's bridges stand at its own pins, each
behind a sky130_fd_sc_hd buffer from the kit's netlist (blocks/pohdem_ctrl.spice), and the
16 MHz CLK comes from a pulse source with 2 ns edges through 200 ohm.

**The co-simulation did not restart after a reset.** In a trial deck, a second `tran` after
`reset` printed "mismatched XSPICE/co-simulator input counts: 2/0" and the logic's outputs
stayed at 0. The mode-0 chain testbenches settle their slow nodes in pieces, each started by
a reset, so they take the analog chain alone (`pohdem_analog`, with MODE and ARM at 0 V), and
only the mode-1 testbench, which runs once from its operating point, takes the logic. Mode 0's
rows do not depend on the logic, because ARM reaches only the holders, which are unbiased in
mode 0.

**The co-simulation lowered trtol for the whole circuit.** With any XSPICE device, ngspice sets
trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices"). A 16 us piece of the mode-1 run
(6 us of silence and 10 us of IF, tt) took 125 s with it and 92 s with `set xtrtol=7`, the
default trtol that the mode-0 chain testbenches run at. The testbench sets xtrtol to 7.

**The clock's edges double the time points.** The same 16 us piece took 47 s with CLK held low
and 92 s with it running, with 10,400 and 19,700 time points, because every CLK edge through
its input buffer sets small steps for the whole circuit. Edges of 8 ns at the source, or
100 fF on the buffer's output, did not help (19,700 and 26,500 points). Steps held to 2 ns
cost 2 % on this run (104 s against 102 s), because the clock's edges already hold them short.

**A threshold band at the logic's inputs doubled its clock.** With in_low and in_high of 0.8 and
1.0 V, an adc_bridge gives an unknown state while its input crosses, and Icarus counted 0 to x
to 1 as two rising edges. Each adc_bridge of the logic has one threshold, VDD/2.

**The first DCLK after SYNC handed over 0.** The logic held SDATA at 0 until SYNC and moved it
only at bit boundaries after, so the first rising edge of DCLK after SYNC carried 0 whatever the
bit before it was. SDATA now takes the last sample on the clock that raises SYNC, and the
logic's testbench has a case with the preamble inverted, which fails on the first cut.

**One run with the logic took 17 minutes.** Before the rows were set, `signoff sim
signoff/pohdem.toml chain_mode1 --corner tt` ran the whole 148 us (6 us of silence, 18 bits,
4.5 us of tail) with the logic from rtl/pohdem_ctrl.sv at the three carrier offsets side by side
in 17 min 12 s wall and 50 CPU-minutes, with three other workers on the machine, on steps of
up to 10 ns and with xtrtol at 7 (212,000 time points). ARM fell 6.21 us after ACQ rose and the
supply current was 224.2 uA. The slicer then still had no holders, so DATA did not follow the
packet. A first run with the logic's inputs on a threshold band and trtol at 1 had taken
24 min 40 s.

**With the holders, each corner took 25 to 29 minutes.** `signoff sim signoff/pohdem.toml
chain_mode1 --corner X --at offset=Y` at the three corners side by side, with four other runs
on the machine, on steps of at most 2 ns: ss_cold (-50 kHz) ended after 25 min 29 s, tt (0) and
ff_hot (+50 kHz) after about 29 minutes. Every corner gave 0 bit errors and 0 SDATA errors,
SYNC 44.7 us after the IF started (ARM fell 6.21 us after ACQ rose), and a least decision margin over the data bits of 21.2, 14.4 and 18.4 mV at
tt, ss_cold and ff_hot, against half hysteresis of about 7.5, 6.8 and 6.0 mV. The IP drew 230.0,
203.4 and 264.5 uA, 5 to 7 uA above mode 0. The first-cut holders (five one-way and five reset
units) had given the same bits, SYNC and a margin of 20.4 mV at tt.

## Holders

The peak and valley holders (cells/hold_peak.sch, cells/hold_valley.sch) are current-output
OTAs whose output branch is the one-way device onto about 11 pF of cap_mim_m3_1 (74 by 74 um).
A five-transistor pair on demod and on the hold node feeds two mirrors: the demod side's current,
through an NMOS mirror, pulls on the one-way device's diode, and the hold side's current pushes
against it, so the one-way device conducts only while demod lies beyond the hold node. In ARM a
second pair of mirror branches drives the reset device the other way, and both carry a standing
current, so the holder follows demod both ways. A droop current of about 0.5 nA from the
reference (cells/hold_bias.sch) pulls each hold node toward demod. The midpoint
(cells/hold_mid.sch) is a unity-gain amplifier with two input pairs, one on each hold node, so
that the hold nodes carry gates only, and thr_mux puts the RC mean or the midpoint on the
comparator's threshold gate. In mode 0 the holders' bias and their header switch are off.

**Five units of one-way device attacked in up to 1.6 us.** With the one-way devices five times
their diodes, holder_attack read 1.17 and 1.64 us at tt for the peak and the valley on a 70 mV
step at 0.6 V (the first bench placed its low level at 0.33 VDD) against 1 us. The hold node
first slewed at 0.14 V/us and then closed the last 20 mV with a time constant of 0.44 us, the
loop's small-signal bandwidth at 11 pF. Ten units halve that time constant and double the slew.

**Ten units and a larger pair left 36 to 54 degrees in ARM.** A first try also made the input
pair and the PMOS mirrors four times larger (W/L kept) to cut the holders' offset, and
holder_pm read 36.3 to 50.9 degrees in ARM (60 needed), because the loop's internal mirror poles
fell as its gain rose. With the first-cut pair, ten one-way units alone gave 55 degrees at tt.
The NMOS mirror of the demod side, four fingers of 1/4 um at 0.4 uA, held the lowest internal
pole; at 0.5/2 um (W/L kept) holder_pm read 62.2 to 74.5 degrees in ARM at every corner.

**The bench's low level lay under demod's range at ss_cold.** At 0.33 VDD (0.53 V at 1.62 V) the
valley's step ended at 0.47 V, where the NMOS pair's tail leaves saturation, and the valley never
got there. Demod's range with IF is 0.60 to 1.45 V (the architecture's table), so holder_attack and
holder_pm now sit at 0.67 V, whose valley step ends at 0.60 V, and at 0.70 VDD.

**The midpoint had 31 to 35 degrees.** Its Miller nulling resistor of L = 130 um placed the zero
above the output pole. L = 320 places it under the crossover: 70.1 to 98.0 degrees.

**Five reset units left an idle capture in ARM at ss_cold under mismatch.** holder_mid's 20 seeds at
ss_cold gave five seeds in which the peak holder, coming down from VDD on its reset device, was
still 33 mV above demod and falling at the end of the 3 us ARM pulse. Eight reset units clear the same
seed in 2.07 us and leave the peak holder 62.0 to 63.7 degrees in ARM; ten left 60.4. The
peak holder's extra ARM branch had been raised from 0.2 to 0.4 of the demod current for 1 degree
more; with eight reset units it then drew up to 10.18 uA in ARM at ff_hot over 20 seeds (10 uA
budget). Back at 0.2 it drew 0.37 uA less on the seed tried, but left 59.9 degrees in ARM at
ss_cold, so it stays at 0.4. The valley holder's ARM branch had 1.2 of the demod current where
its margin had 8 degrees to spare; at 1.0 both of its output devices carry about 0.3 uA in ARM in
place of 0.57 uA, the set draws 0.34 to 0.39 uA less in ARM, at most 9.76 uA at ff_hot over 20
seeds, and the valley keeps 66.4 degrees in ARM.

**The holders' offsets are not budgeted.** holder_pm prints each holder's offset at its operating
point: the peak holds 9.8 mV above demod and the valley 6.7 mV below at tt in hold (13.5 and
6.2 mV at ff_hot), because the NMOS mirror at L = 2 um has a larger drain-voltage error than the
10 % wide hold-side mirror was set to cancel. Under mismatch the peak's distance to demod's
extreme spreads with a sigma of 11 to 14 mV over 20 seeds (holder_mid, inward_peak_w2). The
midpoint carries half the difference of the two offsets into the threshold, on top of
holder_mid_error. The architecture budgets the midpoint alone; the holders' offset is listed as
open in doc/design_review.rst.

**Sixteen equal ones at ff_lowv left 11.68 mV of overdrive.** `make chain-mode1-long` (the
whole IP in mode 1 with its logic, the preamble, sixteen ones, a zero and two guard bits, at ff,
85 C and 1.62 V, 44 minutes on one core with other runs on the machine) received every bit, SDATA
handed over every bit, and SYNC rose 44.46 us after the IF. The least overdrive over the judged
bits, threshold less demod toward each bit's level over the middle half of the bit, was
11.68 mV, under the 12.02 mV that the architecture asks for (twice the half-hysteresis of
slicer_hyst at ff_lowv). Over the 133 us run the far holder droops toward demod (0.044 to
0.064 mV/us at ff_hot over 20 seeds, holder_mid), which moves the midpoint by half as much, by
hand 3 to 4 mV. The item is listed in signoff/pending, first recorded attempt.

**The drift bench found no operating point at ss_cold with the holders in its slicer.** The
first CI run with the holders (clean clone of 3bb14fc) lost all nine ss_cold runs of
oneshot_drift: ngspice named the NMOS droop diode of hold_bias singular, gmin stepping, source
stepping and the transient operating point failed, and every node ended in NaN. Switches holding
the droop gates at the rails in mode 0, `.nodeset` and `.ic` on the hold nodes, KLU, gear,
rshunt and more iterations each still failed, and the switches made holder_mid fail at ss_cold
as well, so they were taken out again. Without the bias cell, or without the holders and the
midpoint, the bench still failed; without all four it ran. The chain testbenches, holder_mid,
lpf_pm, lpf_range and slicer_hyst, which also hold the whole slicer in mode 0, ran at ss_cold.
The drift bench, whose figure is the pulse width, now loads the filter with the slicer's
comparator against a held threshold on the core's slicer bias, and reads -2.75 to +1.41 % at
ss_cold as before. The same run also lost the model bench, whose cell list lacked the holder
cells now inside the slicer.

**The reversed one-way device left no operating point at ss_cold.** With the peak holder's
one-way device pulling its hold node toward VSS, holder_attack found no operating point at
ss_cold (gmin, source stepping and the transient operating point failed, with `.nodeset`,
rshunt and more iterations tried as well), so the fault's row had no value there and signoff
could not count it as caught. The fault is planted against holder_attack_typical, holder_attack
at tt alone, which reads 1000 us with the fault and 0.55 us without.
