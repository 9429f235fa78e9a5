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
1.62 V and -40 C does not leave. The core now runs MN4 in triode as the reference resistor and
MN3 as the saturated device, the Oguey-Aebischer form, so one gate-source voltage and one
drain-source drop of about 0.1 V set the current.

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
pair went into triode. Its inputs now come from taps at 0.7 of the VEB resistors, and the loads
are pfet_01v8_lvt.

**Mismatch moved Vth by 6.5 % (one sigma).** The first op-amp pair was small. The pair is now
16/4 um with loads of 4/8 um, and ten mismatch samples of the startup testbench at ss_cold and ff_hot at both temperature
ends give Vth from 0.729 to 1.026 V with every run in the correct state.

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
