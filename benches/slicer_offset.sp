Slicer input offset against a held threshold

.param mid = {0.6*vdd}
.param span = 0.03
.param ramp = 200u

VDD VDD 0 {vdd}

* bias from the reference
Xref0 VDD 0 ref_pb0 ib spare1 spare2 spare3 oa_ref

* ramp demod about the held threshold through the filter's output resistance
VTHR thr 0 {mid}
VRAMP ramp 0 PWL(0 {mid-span} {ramp} {mid+span} {2*ramp} {mid-span})
RSOURCE ramp in 1k

* place INP at the threshold and load DATA with one gate
Xcomparator VDD 0 thr in data ib allstot_comp
Xload data 0 0 VDD VDD y sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save in data VDD
tran 20n 400u
let half = 0.5*v(VDD)

* find both switching points
meas tran up find v(in) when v(data)=half fall=1
meas tran down find v(in) when v(data)=half rise=1
let hyst = 1000*(up-down)
let offset = 1000*((up+down)/2-0.6*v(VDD)[0])
echo "offset_mv = $&offset"
echo "hyst_mv = $&hyst"
.endc
.end
