Filter op-amp loop gain in its Sallen-Key network

.include blocks/lpf.spice
.include blocks/slicer.spice

.param level = {0.6*vdd}

VDD VDD 0 {vdd}

* bias from the reference
Xref0 VDD 0 ref_pb0 iba ibb ibc spare3 oa_ref

* hold the input at the mean of pulse_b
VIN in 0 {level}

* break the loop at the op-amp output, closed at DC
Xnetwork in out n1 n2 n3 0 lpf_rc
Xamp VDD 0 n3 out oa iba opamp_lpf
LBREAK oa out 1k
CINJ out inj 1
VINJ inj 0 dc 0 ac 1

* load the driven side with the slicer
Xslicer VDD 0 out data ibb 0 0 slicer
Xload data 0 0 VDD VDD dataload sky130_fd_sc_hd__inv_2

* The op-amp side carries a copy of the network and the slicer, because the break
* would otherwise hide the load that sets its second pole.
Xreplica in oa m1 m2 m3 0 lpf_rc
Xslicer2 VDD 0 oa data2 ibc 0 0 slicer
Xload2 data2 0 0 VDD VDD dataload2 sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save out oa

* sweep the returned ratio
ac dec 40 100 1g
let loop = -v(oa)/v(out)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)

* find crossover and margins
meas ac dc_loop_db find loop_db at=100
meas ac ugf when loop_db=0
meas ac ph_ugf find loop_ph at=ugf
let pm = 180 + ph_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_loop_db"
meas ac f180 when loop_ph=-180
meas ac gain180 find loop_db at=f180
let gm_db = -gain180
echo "gain_margin_db = $&gm_db"
.endc
.end
