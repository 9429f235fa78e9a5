Slicer hysteresis and offset against a held threshold

.param mid = {0.6*vdd}
.param low = 0.58
.param high = {0.75*vdd}
.param span = 0.03
.param ramp = 200u

.include blocks/slicer.spice

VDD VDD 0 {vdd}
VDDM vddm 0 {vdd}

* bias from the reference
Xref0 VDD 0 ref_pb0 ib1 ib2 ib3 ib4 oa_ref

* hold the thresholds
VTM thrm 0 {mid}
VTL thrl 0 {low}
VTH thrh 0 {high}

* ramp demod about each threshold through the filter's output resistance
VRM rampm 0 PWL(0 {mid-span} {ramp} {mid+span} {2*ramp} {mid-span})
VRL rampl 0 PWL(0 {low-span} {ramp} {low+span} {2*ramp} {low-span})
VRH ramph 0 PWL(0 {high-span} {ramp} {high+span} {2*ramp} {high-span})
RSM rampm inm 1k
RSL rampl inl 1k
RSH ramph inh 1k

* place INP at the threshold
Xmid vddm 0 thrm inm datam ib1 allstot_comp
Xlow VDD 0 thrl inl datal ib2 allstot_comp
Xhigh VDD 0 thrh inh datah ib3 allstot_comp

* step demod by 100 mV into a whole slicer to time its mean
VSTEP step 0 PWL(0 {mid} 10u {mid} 10.1u {mid+0.1})
RSTEP step ins 1k
Xslicer VDD 0 ins datas ib4 0 0 slicer
Xls datas 0 0 VDD VDD ys sky130_fd_sc_hd__inv_2

* load DATA
Xlm datam 0 0 VDD VDD ym sky130_fd_sc_hd__inv_2
Xll datal 0 0 VDD VDD yl sky130_fd_sc_hd__inv_2
Xlh datah 0 0 VDD VDD yh sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save i(VDDM) inm inl inh datam datal datah VDD xslicer.thr
tran 20n 400u
let half = 0.5*v(VDD)

* find both switching points of each comparator
meas tran upm find v(inm) when v(datam)=half fall=1
meas tran dnm find v(inm) when v(datam)=half rise=1
meas tran upl find v(inl) when v(datal)=half fall=1
meas tran dnl find v(inl) when v(datal)=half rise=1
meas tran uph find v(inh) when v(datah)=half fall=1
meas tran dnh find v(inh) when v(datah)=half rise=1
meas tran idd avg i(VDDM) from=10u to=390u
meas tran thr_start find v(xslicer.thr) at=10u

* time the threshold mean
let thr_target = thr_start+0.1*(1-exp(-1))
meas tran thr_cross when v(xslicer.thr)=thr_target rise=1
let tau_us = (thr_cross-10.05u)*1e6
let hyst = 1000*(upm-dnm)
let offset = 1000*((upm+dnm)/2-0.6*v(VDD)[0])
let hyst_low = 1000*(upl-dnl)
let offset_low = 1000*((upl+dnl)/2-0.58)
let hyst_high = 1000*(uph-dnh)
let offset_high = 1000*((uph+dnh)/2-0.75*v(VDD)[0])
let idd_ua = -1e6*idd
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offset"
echo "hyst_low_mv = $&hyst_low"
echo "offset_low_mv = $&offset_low"
echo "hyst_high_mv = $&hyst_high"
echo "offset_high_mv = $&offset_high"
echo "idd_ua = $&idd_ua"
echo "tau_us = $&tau_us"
.endc
.end
