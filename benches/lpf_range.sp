Filter corner, gain and input range

.include blocks/lpf.spice
.include blocks/slicer.spice

.param low = 0.58
.param high = {0.75*vdd}
.param period = 235.8n
.param width = 151n

VDD VDD 0 {vdd}
VDDM vddm 0 {vdd}

* bias from the reference
Xref0 VDD 0 ref_pb0 ib1 ib2 ib3 ib4 oa_ref
Xref1 VDD 0 ref_pb1 is1 is2 is3 is4 oa_ref

* drive filters at the lowest, middle and highest demod level
VLOW inl 0 dc {low} ac 1
VMID inm 0 dc {0.6*vdd} ac 1
VHIGH inh 0 dc {high} ac 1
Xlow VDD 0 inl outl ib1 lpf
Xmid vddm 0 inm outm ib2 lpf
Xhigh VDD 0 inh outh ib3 lpf

* drive pulse_b of the slow untrimmed case, 151 ns low at 2.12 MHz
VPULSE drive 0 PULSE({vdd} 0 20n 2n 2n {width-2n} {period})
RDRIVE drive inp 200
Xpulse VDD 0 inp outp ib4 lpf

* load each filter with a slicer
Xs1 VDD 0 outl dl is1 0 0 slicer
Xs2 VDD 0 outm dm is2 0 0 slicer
Xs3 VDD 0 outh dh is3 0 0 slicer
Xs4 VDD 0 outp dp is4 0 0 slicer
Xi1 dl 0 0 VDD VDD yl sky130_fd_sc_hd__inv_2
Xi2 dm 0 0 VDD VDD ym sky130_fd_sc_hd__inv_2
Xi3 dh 0 0 VDD VDD yh sky130_fd_sc_hd__inv_2
Xi4 dp 0 0 VDD VDD yp sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save i(VDDM) inl inm inh outl outm outh inp outp

* report the settled error of each level
op
let err_low = 1000*(v(outl)-v(inl))
let err_mid = 1000*(v(outm)-v(inm))
let err_high = 1000*(v(outh)-v(inh))
echo "offset_low_mv = $&err_low"
echo "offset_mid_mv = $&err_mid"
echo "offset_high_mv = $&err_high"
let idd = -1e6*i(VDDM)
echo "idd_ua = $&idd"

* measure gain and corner at each level
ac dec 50 1k 100meg
let gl = mag(v(outl))
let gm = mag(v(outm))
let gh = mag(v(outh))
let gpeak = vecmax(gm)
meas ac dc_gain find gm at=1k
meas ac dc_gain_low find gl at=1k
meas ac dc_gain_high find gh at=1k
let lim_mid = dc_gain/sqrt(2)
let lim_low = dc_gain_low/sqrt(2)
let lim_high = dc_gain_high/sqrt(2)
meas ac fc when gm=lim_mid fall=1
meas ac fcl when gl=lim_low fall=1
meas ac fch when gh=lim_high fall=1
let fc_khz = fc/1000
let fc_low_khz = fcl/1000
let fc_high_khz = fch/1000
let peak_db = db(gpeak/dc_gain)
let tau = cph(v(outm))
meas ac group_phase find tau at=10k
let delay_us = -group_phase/(2*pi*10k)*1e6
echo "dc_gain = $&dc_gain"
echo "dc_gain_low = $&dc_gain_low"
echo "dc_gain_high = $&dc_gain_high"
echo "fc_khz = $&fc_khz"
echo "fc_low_khz = $&fc_low_khz"
echo "fc_high_khz = $&fc_high_khz"
echo "peaking_db = $&peak_db"
echo "group_delay_us = $&delay_us"

* settle on the slow pulse train
* Steps of at most 1 ns moved demod_err_mv by 0.14 mV at most from the default of 0.5 ns (the
* output step), in two thirds of the time. At 2 ns it moved by 0.3 mV at ff_hot.
tran 0.5n 15u 9.5u 1n
meas tran in_mean avg v(inp) from=10u to=14.952u
meas tran out_mean avg v(outp) from=10u to=14.952u
meas tran out_pp pp v(outp) from=10u to=14.952u
let demod_err = 1000*(out_mean-in_mean)
let ripple = 1000*out_pp
echo "demod_v = $&out_mean"
echo "demod_err_mv = $&demod_err"
echo "ripple_mv = $&ripple"
.endc
.end
