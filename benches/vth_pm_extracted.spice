* Threshold loop phase margin on the extracted core

VDD VDD 0 {vdd}

* extracted core with the source gates of the threshold generator apart from the op-amp output
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc bg_gate bg oneshot_core_bgsplit

* loop break between the op-amp output and the source gates, closed at DC
VINJ bg_gate bg DC 0 AC 1

* one-shot idle, TRIM = 011
RTG trig 0 2k
CLW pulse_b 0 20f

* bias loads, one input mirror per block
XLIM iblim iblim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDB ibdbl ibdbl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLLP iblpf iblpf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL ibslc ibslc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* guesses for the on state: mirror gates a threshold below VDD, Vth near 0.9 V
.nodeset v(xcore.pb)={vdd - 0.7} v(xcore.vth)=0.9

.control
set num_threads=1
save v(bg) v(bg_gate) v(xcore.vth)

* check the on state
op
let vth_op = v(xcore.vth)
let bg_op = v(bg)
echo "operating point: vth $&vth_op V, op-amp output $&bg_op V"
if vth_op < 0.6 or vth_op > 1.2
  echo "the operating point is not the on state: no figures"
  quit
end
echo "vth_v = $&vth_op"

* return ratio seen at the break
ac dec 40 10 1g
let rr = -v(bg) / v(bg_gate)
let rrdb = db(rr)
let rrph = 180 / pi * cph(rr)
let gdc = -1000
let f_cross = -1
let ph_cross = -1000
meas ac gdc find rrdb at=10
meas ac f_cross when rrdb=0 fall=1
if f_cross > 0
  meas ac ph_cross find rrph at=f_cross
end
if ph_cross > -1000
  let pm = 180 + ph_cross
  let fck = f_cross / 1e3
  echo "dc_gain_db = $&gdc"
  echo "fc_khz = $&fck"
  echo "pm_deg = $&pm"
end
.endc
