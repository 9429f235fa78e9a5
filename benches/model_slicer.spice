* Slicer hysteresis and threshold time constant for the model

.include ../blocks/slicer.spice

.param mid = {0.6*vdd}
.param low = 0.58
.param high = {0.75*vdd}
.param span = 0.03
.param ramp = 200u

VDD VDD 0 {vdd}

* bias from the reference
Xref0 VDD 0 ref_pb0 ib1 ib2 ib3 ib4 oa_ref

* hold the thresholds
VTM thrm 0 {mid}
VTL thrl 0 {low}
VTH thrh 0 {high}

* Ramp demod about each threshold through the filter's output resistance. The low and high
* comparators only load the reference and share the time steps, so that the middle one
* switches exactly where it does in slicer_hyst.
VRM rampm 0 PWL(0 {mid-span} {ramp} {mid+span} {2*ramp} {mid-span})
VRL rampl 0 PWL(0 {low-span} {ramp} {low+span} {2*ramp} {low-span})
VRH ramph 0 PWL(0 {high-span} {ramp} {high+span} {2*ramp} {high-span})
RSM rampm inm 1k
RSL rampl inl 1k
RSH ramph inh 1k
Xmid VDD 0 thrm inm datam ib1 allstot_comp
Xlow VDD 0 thrl inl datal ib2 allstot_comp
Xhigh VDD 0 thrh inh datah ib3 allstot_comp

* step demod by 100 mV into a whole slicer to time its mean
VSTEP step 0 PWL(0 {mid} 10u {mid} 10.1u {mid+0.1})
RSTEP step ins 1k
Xslicer VDD 0 ins datas ib4 0 0 slicer
Xls datas 0 0 VDD VDD ys sky130_fd_sc_hd__inv_2

* Start the latch with DATA at 0, the state after the step. With demod at the threshold the
* operating point leaves the latch balanced, and the kick of its later decision moved the
* threshold at 10 us by 1.2 mV and the time constant by 3 us at ss_cold.
.ic v(xslicer.xcomparator.x)={vdd - 0.5} v(xslicer.xcomparator.y)={vdd - 0.1}

* load DATA
Xlm datam 0 0 VDD VDD ym sky130_fd_sc_hd__inv_2
Xll datal 0 0 VDD VDD yl sky130_fd_sc_hd__inv_2
Xlh datah 0 0 VDD VDD yh sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save inm datam inl datal inh datah datas VDD xslicer.thr
tran 20n 400u
let half = 0.5 * v(VDD)

* both switching points about the middle threshold
let v_up = -1
let v_down = -1
meas tran v_up find v(inm) when v(datam)=half fall=1
meas tran v_down find v(inm) when v(datam)=half rise=1

* time the threshold mean to 63 % of the step
let thr_start = -1
let t_cross = -1
let data_start = -1
let data_end = -1
meas tran data_start find v(datas) at=9u
meas tran data_end find v(datas) at=399u
echo "slicer DATA $&data_start V before the step, $&data_end V at the end"
meas tran thr_start find v(xslicer.thr) at=10u
if thr_start > 0
  let thr_target = thr_start + 0.1 * (1 - exp(-1))
  meas tran t_cross when v(xslicer.thr)=thr_target rise=1
end

if v_up > 0 and v_down > 0
  let hysteresis = 1000 * (v_up - v_down)
  echo "hyst_mv = $&hysteresis"
end
if t_cross > 10.05u
  let tau = (t_cross - 10.05u) * 1e6
  echo "tau_us = $&tau"
end
.endc
