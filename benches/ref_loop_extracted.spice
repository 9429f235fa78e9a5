* Reference loop gain at PB on the extracted core

VDD VDD 0 {vdd}

* Extracted core with PB split: the drains and the diode MP1 stay on pb, every other gate moves
* to pbg. VBREAK closes the loop at DC and carries the voltage injection, IINJ the current
* injection ("Striving for Small-Signal Stability", Tian et al.).
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc pbg pb oneshot_core_pbsplit
VBREAK pb pbg DC 0 AC 1
IINJ 0 pbg DC 0 AC 0

* one-shot idle, TRIM = 011
RTG trig 0 2k
CLW pulse_b 0 20f

* bias loads, one input mirror per block
VMI iblim iblimd 0
XLIM iblimd iblimd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDB ibdbl ibdbl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLLP iblpf iblpf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL ibslc ibslc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* closed extracted core with the same loads, for the operating point
Xclosed VDD 0 trigc 0 VDD VDD pulse_bc iblimc ibdblc iblpfc ibslcc oneshot_core
RTGC trigc 0 2k
CLWC pulse_bc 0 20f
VMIC iblimc iblimcd 0
XLIMC iblimcd iblimcd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDBC ibdblc ibdblc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLLPC iblpfc iblpfc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSLC ibslcc ibslcc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* guesses for the on state: mirror gates a threshold below VDD, Vth near 0.9 V
.nodeset v(pb)={vdd - 0.7} v(pbg)={vdd - 0.7} v(xclosed.pb)={vdd - 0.7}
.nodeset v(xcore.vth)=0.9 v(xclosed.vth)=0.9

.control
set num_threads=1
save pb pbg xclosed.pb xcore.vth i(vbreak) i(vmi) i(vmic)

* check the on state against the closed core
op
let i_split = i(vmi)
let i_closed = i(vmic)
let pb_split = v(pb)
let pb_closed = v(xclosed.pb)
let vth_op = v(xcore.vth)
let i_err_pct = 100 * (i_split - i_closed) / i_closed
let pb_err_mv = 1000 * (pb_split - pb_closed)
echo "operating point: iref $&i_split A (closed $&i_closed A, $&i_err_pct %), pb $&pb_split V (closed $&pb_closed V, $&pb_err_mv mV), vth $&vth_op V"
if i_closed < 0.5u or abs(i_err_pct) > 0.1 or abs(pb_err_mv) > 0.5 or vth_op < 0.6 or vth_op > 1.2
  echo "the operating point is not the closed core's on state: no figures"
  quit
end

* voltage injection, then current injection
ac dec 40 1 1g
let v_gate = v(pbg)
set voltage_run = $curplot
alter @vbreak[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g

* return ratio in the negative-feedback sign, and the return difference. With the + side of
* VBREAK on the drains and IINJ into the gates, 1 + RR = 1 / (1 + i(vbreak) - v(pbg)), the
* current from the current run and the voltage from the voltage run.
let rd = 1 / (1 + i(vbreak) - {$voltage_run}.v_gate)
let rr = rd - 1
let rr_mag = mag(rr)
let rd_mag = mag(rd)
let count = length(rr_mag)
if count < 360
  echo "the sweep holds $&count points: no figures"
  quit
end

* find the largest return ratio and the smallest return difference
let k = 0
let k_peak = 0
let k_min = 0
while k < count
  if rr_mag[k] > rr_mag[k_peak]
    let k_peak = k
  end
  if rd_mag[k] < rd_mag[k_min]
    let k_min = k
  end
  let k = k + 1
end

let rr_dc = real(rr[0])
let rr_peak_db = db(rr_mag[k_peak])
let f_peak_khz = real(frequency[k_peak]) / 1e3
let rd_min_db = db(rd_mag[k_min])
let f_rd_min_khz = real(frequency[k_min]) / 1e3
echo "rr_dc = $&rr_dc"
echo "rr_peak_db = $&rr_peak_db"
echo "f_peak_khz = $&f_peak_khz"
echo "f_rd_min_khz = $&f_rd_min_khz"
echo "rd_min_db = $&rd_min_db"
.endc
