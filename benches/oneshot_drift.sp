One-shot pulse width drift
.include blocks/oneshot_core.spice

VDD VDD 0 {vdd}
VHALF half 0 {vdd/2}
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc oneshot_core

* trim at the default code 011 is set by the rails above

* trigger stand-in
VTS trigsrc 0 PULSE(0 {vdd} 1u 2n 2n 25n 250n)
RTS trigsrc trig 2k

* filter input estimate
RLF pulse_b lpfin 30k
CLF lpfin 0 10p
CLW pulse_b 0 20f

* bias loads
XLIM iblim iblim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDB ibdbl ibdbl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLLP iblpf iblpf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL ibslc ibslc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(half) v(pulse_b) v(xcore.ramp) v(xcore.vth) v(trig) i(VDD)

* measure at the run's own supply and temperature
tran 0.1n 2.4u
meas tran tfall when v(pulse_b)=v(half) fall=5
meas tran trise when v(pulse_b)=v(half) rise=5
let pwrun = (trise - tfall) * 1e9
meas tran vthrun avg v(xcore.vth) from=1.5u to=2.4u
meas tran iddrun avg i(VDD) from=1.4u to=2.4u
let iddrun = -iddrun * 1e6
set pw_run = "$&pwrun"
set vth_run = "$&vthrun"
set idd_run = "$&iddrun"

* measure again at 1.8 V and 27 C
alterparam vdd=1.8
reset
option temp=27
tran 0.1n 2.4u
meas tran tfall0 when v(pulse_b)=v(half) fall=5
meas tran trise0 when v(pulse_b)=v(half) rise=5
let pwref = (trise0 - tfall0) * 1e9
let dev = 100 * ($pw_run / pwref - 1)
echo "pw_ns = $pw_run"
echo "pw_ref_ns = $&pwref"
echo "pw_dev_pct = $&dev"
echo "vth_v = $vth_run"
echo "idd_ua = $idd_run"
.endc
.end
