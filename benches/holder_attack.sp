Holders' attack on a 70 mV step of demod, in mode 1

* Two base levels span demod's range of 0.60 to 1.45 V: 0.67 V, whose valley step ends at
* the bottom of the range, and 0.70 VDD, whose peak step ends at 1.46 V at 1.98 V. Each gets
* an ARM pulse, then a step of 70 mV up (the peak holder's attack) and one of 140 mV down,
* 70 mV under the held valley (the valley holder's attack).
.param low = 0.67
.param high = {0.70 * vdd}
.param dv = 0.07
.param edge = 10n

.include blocks/slicer.spice
.csparam low_level = {low}
.csparam high_level = {high}

VDD VDD 0 {vdd}
VDRV vdrv 0 {vdd}

* bias from the reference
Xref0 VDD 0 ref_pb0 ib1 ib2 ib3 ib_slc oa_ref

* demod through the filter's output resistance
VIN in_src 0 PWL(0 {low} 5u {low} {5u + edge} {low + dv} 9u {low + dv} {9u + edge} {low - dv}
+ 13u {low - dv} {13u + edge} {high} 18u {high} {18u + edge} {high + dv} 22u {high + dv}
+ {22u + edge} {high - dv})
RIN in_src demod 1k

* MODE high and ARM high for the first 3 us of each base level, from kit cells
VARM arm_in 0 PWL(0 {vdd} 3u {vdd} 3.002u 0 13u 0 13.002u {vdd} 16u {vdd} 16.002u 0)
Xarm arm_in 0 0 vdrv vdrv arm sky130_fd_sc_hd__buf_2
Xmode 0 0 0 vdrv vdrv mode sky130_fd_sc_hd__inv_2
Xslc VDD 0 demod data ib_slc mode arm slicer
Xload data 0 0 VDD VDD dataload sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save demod xslc.peak xslc.valley xslc.mid arm
tran 2n 26u 0 2n

* attack: from the step's start until the holder lies within 5 mV of the new level. A holder
* that never gets there reads 1000 us.
foreach index 1 2
  if $index = 1
    set base = low
    let level = low_level
    let t_up = 5u
  else
    set base = high
    let level = high_level
    let t_up = 18u
  end
  let t_down = t_up + 4u
  let t_end = t_down + 4u
  let peak_target = level + 0.07 - 0.005
  let valley_target = level - 0.07 + 0.005
  let t_peak = 1000e-6 + t_up
  let t_valley = 1000e-6 + t_down
  meas tran t_peak when v(xslc.peak)=$&peak_target rise=1 from=$&t_up to=$&t_down
  meas tran t_valley when v(xslc.valley)=$&valley_target fall=1 from=$&t_down to=$&t_end
  let attack_peak = (t_peak - t_up) * 1e6
  let attack_valley = (t_valley - t_down) * 1e6
  echo "attack_us = $&attack_peak"
  echo "attack_us = $&attack_valley"
  echo "attack_peak_$base = $&attack_peak"
  echo "attack_valley_$base = $&attack_valley"
end
.endc
.end
