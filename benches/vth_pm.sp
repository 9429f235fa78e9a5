Threshold loop phase margin

VDD VDD 0 {vdd}
Xref VDD 0 pb iblim ibdbl iblpf ibslc oa_ref
Xthr VDD 0 bg pb a b vth vth_gen
Xamp VDD 0 b a ao pb opamp_vth

* loop break between the op-amp output and the source gates, closed at DC
VINJ bg ao DC 0 AC 1

* loads as in the core
CWB bg 0 3f
XCL vth 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XLIM iblim iblim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDB ibdbl ibdbl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLLP iblpf iblpf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL ibslc ibslc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(ao) v(bg) v(vth)
op
print v(vth) v(ao)

* return ratio seen at the break
ac dec 40 10 1g
let rr = -v(ao) / v(bg)
let rrdb = db(rr)
let rrph = 180 / pi * cph(rr)
let gdc = -1000
let fc = -1
let phc = -1000
meas ac gdc find rrdb at=10
meas ac fc when rrdb=0 fall=1
if fc > 0
  meas ac phc find rrph at=fc
end
if phc > -1000
  let pm = 180 + phc
  echo "dc_gain_db = $&gdc"
  let fck = fc / 1e3
  echo "fc_khz = $&fck"
  echo "pm_deg = $&pm"
end
.endc
.end
