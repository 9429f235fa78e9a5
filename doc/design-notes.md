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
