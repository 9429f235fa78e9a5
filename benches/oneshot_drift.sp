One-shot pulse width drift
.include blocks/oneshot_core.spice
.include blocks/lpf.spice

VDD VDD 0 {vdd}
VHALF half 0 {vdd/2}
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc oneshot_core

* trim at the default code 011 is set by the rails above

* limiter output: a square wave at 2.1 MHz, the high symbol, driven by a logic gate
* with the edges of the limiter's comparator; the doubler makes the triggers
VSQ sq 0 PULSE(0 {vdd} 0.2u 1n 1n 237n 476n)
Xdrive sq 0 0 VDD VDD sqb sky130_fd_sc_hd__inv_2
Xdbl VDD 0 sqb trig ibdbl doubler
CWT trig 0 10f

* next stages: the filter, the slicer's comparator against a held threshold on the core's
* slicer bias, and the DATA load. The slicer's mode-1 holders, unbiased in mode 0, are left
* out: with them every operating point at ss_cold ended in NaN. Their gates add about 10 fF to
* demod, which the pulse width does not see.
Xlpf VDD 0 pulse_b demod iblpf lpf
VTHR thr 0 {0.6*vdd}
Xcmp VDD 0 thr demod data ibslc allstot_comp
Xload data 0 0 VDD VDD datab sky130_fd_sc_hd__inv_2
CLW pulse_b 0 20f

* the limiter's bias input mirror
XLIM iblim iblim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(half) v(pulse_b) v(xcore.ramp) v(xcore.vth) v(trig) i(VDD)
set run_ok = 0

* measure at the run's own supply and temperature
* The third pulse (0.68 us) is read, on steps of at most 1 ns. At tt, 1.8 V and 27 C it was
* within 0.05 ns of the fifth pulse on steps of 0.1 ns.
tran 0.1n 0.95u 0 1n
let tfall = -1
let trise = -1
let vthrun = -1
let iddrun = 0
meas tran tfall when v(pulse_b)=v(half) fall=3
meas tran trise when v(pulse_b)=v(half) rise=3
meas tran vthrun avg v(xcore.vth) from=0.438u to=0.914u
* supply current of the core with the doubler, filter and slicer that it drives, over one period
meas tran iddrun avg i(VDD) from=0.438u to=0.914u
if tfall > 0
  if trise > tfall
    if vthrun > 0
      let pwrun = (trise - tfall) * 1e9
      let iddrun = -iddrun * 1e6
      set pw_run = "$&pwrun"
      set vth_run = "$&vthrun"
      set idd_run = "$&iddrun"
      set run_ok = 1
    end
  end
end

* measure again at 1.8 V and 27 C
alterparam vdd=1.8
reset
option temp=27
tran 0.1n 0.85u 0 1n
let tfall0 = -1
let trise0 = -1
meas tran tfall0 when v(pulse_b)=v(half) fall=3
meas tran trise0 when v(pulse_b)=v(half) rise=3
if tfall0 > 0
  if trise0 > tfall0
    if $run_ok > 0
      let pwref = (trise0 - tfall0) * 1e9
      let dev = 100 * ($pw_run / pwref - 1)
      echo "pw_ns = $pw_run"
      echo "pw_ref_ns = $&pwref"
      echo "pw_dev_pct = $&dev"
      echo "vth_v = $vth_run"
      echo "idd_ua = $idd_run"
    end
  end
end
.endc
.end
