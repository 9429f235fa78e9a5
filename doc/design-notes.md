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
duty that is still moving. The testbench now runs 120 us and prints settle_mv, the difference of
the averaging nodes against the difference of the outputs' means over the ten periods it reads,
which the project holds under 1 mV. The common mode of the two nodes is outside the loop and keeps
the 67 us of the RC, so it is printed (avg_cm_mv) but not held.
