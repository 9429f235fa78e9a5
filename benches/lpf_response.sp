Filter response for the datasheet

.include blocks/lpf.spice
.include blocks/slicer.spice

VDD VDD 0 {vdd}

* bias from the reference
Xref0 VDD 0 ref_pb0 ib1 ib2 ib3 ib4 oa_ref

* drive at the middle demod level through the 200 ohm of lpf_range's pulse drive
VIN drive 0 dc {0.6*vdd} ac 1
RDRIVE drive in 200
Xlpf VDD 0 in out ib1 lpf

* slicer and DATA load
Xslc VDD 0 out data ib2 0 0 slicer
Xload data 0 0 VDD VDD datab sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save out
op
ac dec 50 1k 100meg
let gain_db = db(v(out))
let phase_deg = 180 / pi * cph(v(out))
meas ac dc_db find gain_db at=1k
let corner_db = dc_db - 3.0103
meas ac fc when gain_db=corner_db fall=1
meas ac at_2meg_db find gain_db at=2meg
let fc_khz = fc / 1000
let ripple_2meg_db = at_2meg_db - dc_db
echo "fc_khz = $&fc_khz"
echo "gain_2meg_db = $&ripple_2meg_db"
wrdata response.txt gain_db phase_deg
.endc
.end
