Holders, midpoint and mux on a preamble-shaped pulse train

.include build/stim/holder_mid.spice
.include blocks/lpf.spice
.include blocks/slicer.spice

.param demod0 = {(1 - pulse_duty0) * vdd}

VDD VDD 0 {vdd}
VDRV vdrv 0 {vdd}
VCOPY vcopy 0 {vdd}

* bias from the reference
Xref0 VDD 0 ref_pb0 ib_lim0 ib_dbl0 ib_lpf ib_slc oa_ref

* pulse_b from a kit inverter, as the one-shot's latch drives it
Xdrive pulse 0 0 vdrv vdrv pulse_b sky130_fd_sc_hd__inv_2
Xlpf VDD 0 pulse_b demod ib_lpf lpf

* slicer in mode 1, ARM high for the first 3 us from a kit buffer
VARM arm_in 0 PWL(0 {vdd} 3u {vdd} 3.002u 0)
Xarm arm_in 0 0 vdrv vdrv arm sky130_fd_sc_hd__buf_2
Xmode 0 0 0 vdrv vdrv mode sky130_fd_sc_hd__inv_2
Xslc VDD 0 demod data ib_slc mode arm slicer
Xload data 0 0 VDD VDD dataload sky130_fd_sc_hd__inv_2

* Start the filter and the RC mean at the train's mean and both holders at VDD, as after idle.
.ic v(demod)={demod0} v(xlpf.sk1)={demod0} v(xlpf.sk2)={demod0} v(xlpf.sk3)={demod0}
.ic v(xslc.thr)={demod0} v(xslc.mean1)={demod0} v(xslc.mean2)={demod0}
.ic v(xslc.peak)={vdd} v(xslc.valley)={vdd}

* The holder cells again on a supply of their own, at a DC demod, for their current. MODE
* is low for 12 us and high after it, ARM high for the first 6 us of each half, so that the
* mode-0 figures come from the operating point.
Xref1 VDD 0 ref_pb1 ib_lim1 ib_dbl1 ib_lpf1 ib_copy oa_ref
VINC in_copy_src 0 {0.6 * vdd}
RINC in_copy_src in_copy 1k
VMC mode_copy_in 0 PWL(0 {vdd} 12u {vdd} 12.002u 0)
VAC arm_copy_in 0 PWL(0 {vdd} 6u {vdd} 6.002u 0 12u 0 12.002u {vdd} 18u {vdd} 18.002u 0)
Xmc mode_copy_in 0 0 vdrv vdrv mode_copy sky130_fd_sc_hd__inv_2
Xac arm_copy_in 0 0 vdrv vdrv arm_copy sky130_fd_sc_hd__buf_2
Xbias_copy vcopy 0 ib_copy mode_copy arm_copy nb_copy modeb_copy armb_copy vddh_copy nd_copy pd_copy hold_bias
Xpeak_copy vcopy 0 vddh_copy in_copy peak_copy nb_copy nd_copy arm_copy armb_copy mode_copy modeb_copy peak_copy
+ hold_peak
Xvalley_copy vcopy 0 vddh_copy in_copy valley_copy nb_copy pd_copy arm_copy armb_copy mode_copy modeb_copy
+ valley_copy hold_valley
Xmid_copy vcopy 0 vddh_copy peak_copy valley_copy mid_copy nb_copy mid_copy hold_mid
Xmux_copy vcopy 0 thr_copy mid_copy mode_copy modeb_copy inp_copy thr_mux

* The copy's threshold comes from a DC source through the RC mean's 5 Mohm, so that a leak
* of the mux into the comparator gate shows as a shift in mode 0.
VTC thr_copy_src 0 {0.6 * vdd}
XRT1 thr_copy_src rt1 0 sky130_fd_pr__res_high_po_0p35 L=1563.6 mult=1
XRT2 rt1 rt2 0 sky130_fd_pr__res_high_po_0p35 L=1563.6 mult=1
XRT3 rt2 thr_copy 0 sky130_fd_pr__res_high_po_0p35 L=1563.6 mult=1
XCT thr_copy 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Xcomp_copy VDD 0 inp_copy in_copy data_copy ib_copy allstot_comp
Xload_copy data_copy 0 0 VDD VDD dataload_copy sky130_fd_sc_hd__inv_2
.ic v(peak_copy)={0.6 * vdd} v(valley_copy)={0.6 * vdd} v(mid_copy)={0.6 * vdd}

.control
set num_threads=1
save demod xslc.peak xslc.valley xslc.inp arm i(vcopy) ib_copy inp_copy thr_copy_src
tran 5n 30u

* recovery: each holder's gap to demod, from VDD to within 5 mV of its gap over the last
* 0.3 us of the ARM pulse (its offset and its lag behind demod, which still moves), the last
* time it crosses that band. A gap that moved by more than 10 mV from the 0.3 us before has
* not settled, and reads 1000 us: a holder still slewing at 0.3 V/us moves 90 mV in 0.3 us,
* while the lag behind demod here changed by up to 6 mV (ss_cold). A gap over 60 mV at the end
* has not recovered either, however still it is: a holder that came down too slowly or not at
* all (its gap here spread over -19 to +33 mV with 20 mismatch seeds).
let peak_gap = v(xslc.peak) - v(demod)
let valley_gap = v(xslc.valley) - v(demod)
meas tran peak_end avg peak_gap from=2.69u to=2.99u
meas tran valley_end avg valley_gap from=2.69u to=2.99u
meas tran peak_late avg peak_gap from=2.39u to=2.69u
meas tran valley_late avg valley_gap from=2.39u to=2.69u
let peak_band = peak_end + 0.005
let valley_band = valley_end + 0.005
let t_peak = 1000e-6
let t_valley = 1000e-6
meas tran t_peak when peak_gap=$&peak_band fall=last from=0 to=2.99u
meas tran t_valley when valley_gap=$&valley_band fall=last from=0 to=2.99u
if abs(peak_end - peak_late) > 0.01 or abs(peak_end) > 0.06
  let t_peak = 1000e-6
end
if abs(valley_end - valley_late) > 0.01 or abs(valley_end) > 0.06
  let t_valley = 1000e-6
end
let recovery_peak = t_peak * 1e6
let recovery_valley = t_valley * 1e6
echo "recovery_us = $&recovery_peak"
echo "recovery_us = $&recovery_valley"

* windows: demod inward of the valley (w1), then inward of the peak (w2)
let w1_start = segment_3 + 2.5e-6
let w1_end = segment_4 - 0.5e-6
let w2_start = segment_4 + 4.5e-6
let w2_end = 30e-6
let edge = 0.5e-6

* droop toward demod over each window, from 0.5 us means at its ends
let mid_hold = (v(xslc.peak) + v(xslc.valley)) / 2
let mid_error = v(xslc.inp) - mid_hold
foreach window 1 2
  if $window = 1
    let t0 = w1_start
    let t1 = w1_end
  else
    let t0 = w2_start
    let t1 = w2_end
  end
  let t0e = t0 + edge
  let t1e = t1 - edge
  meas tran peak_a avg v(xslc.peak) from=$&t0 to=$&t0e
  meas tran peak_b avg v(xslc.peak) from=$&t1e to=$&t1
  meas tran valley_a avg v(xslc.valley) from=$&t0 to=$&t0e
  meas tran valley_b avg v(xslc.valley) from=$&t1e to=$&t1
  meas tran demod_max max v(demod) from=$&t0 to=$&t1
  meas tran demod_min min v(demod) from=$&t0 to=$&t1
  meas tran error_mean avg mid_error from=$&t0 to=$&t1
  let span = (t1 - t0 - edge) * 1e6
  let droop_peak = 1000 * (peak_a - peak_b) / span
  let droop_valley = 1000 * (valley_b - valley_a) / span
  let inward_peak = 1000 * (peak_b - demod_max)
  let inward_valley = 1000 * (demod_min - valley_b)
  let mid_err = 1000 * error_mean
  echo "droop_mv_per_us = $&droop_peak"
  echo "droop_mv_per_us = $&droop_valley"
  echo "droop_peak_w$window = $&droop_peak"
  echo "droop_valley_w$window = $&droop_valley"
  echo "inward_peak_w$window = $&inward_peak"
  echo "inward_valley_w$window = $&inward_valley"
  echo "mid_err_mv = $&mid_err"
end

* current of the holder copy: mode 1 in ARM and in hold, mode 0 with ARM high and low
meas tran i_off_arm avg i(vcopy) from=4u to=6u
meas tran i_off_hold avg i(vcopy) from=10u to=12u
meas tran i_arm avg i(vcopy) from=16u to=18u
meas tran i_hold avg i(vcopy) from=26u to=30u
let idd_arm = -1e6 * i_arm
let idd_hold = -1e6 * i_hold
let idd_off_arm = -1e6 * i_off_arm
let idd_off_hold = -1e6 * i_off_hold
echo "idd_mode1_ua = $&idd_arm"
echo "idd_mode1_ua = $&idd_hold"
echo "idd_mode0_ua = $&idd_off_arm"
echo "idd_mode0_ua = $&idd_off_hold"

* the comparator's bias with the holders on and off, and the threshold in mode 0
meas tran ib_on avg v(ib_copy) from=26u to=30u
meas tran ib_off avg v(ib_copy) from=10u to=12u
meas tran thr_gate avg v(inp_copy) from=2u to=6u
meas tran thr_source avg v(thr_copy_src) from=2u to=6u
let ib_shift = 1000 * (ib_on - ib_off)
let thr_shift = 1000 * (thr_gate - thr_source)
echo "ib_shift_mv = $&ib_shift"
echo "mode0_thr_shift_mv = $&thr_shift"
.endc
.end
