One-shot pulse width, untrimmed, at the corner
.include blocks/oneshot_core.spice
.include blocks/lpf.spice

VDD VDD 0 {vdd}
VHALF half 0 {vdd/2}
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc oneshot_core

* trim at the default code 011 is set by the rails above

* limiter output: a 2.1 MHz square wave with the edges of the limiter's comparator,
* turned into triggers by the doubler
VSQ sq 0 PULSE(0 {vdd} 0.2u 1n 1n 237n 476n)
Xdrive sq 0 0 VDD VDD sqb sky130_fd_sc_hd__inv_2
Xdbl VDD 0 sqb trig ibdbl doubler
CWT trig 0 10f

* next stage: the filter
Xlpf VDD 0 pulse_b demod iblpf lpf
CLW pulse_b 0 20f

* bias input mirrors of the limiter and the slicer
XLIM iblim iblim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL ibslc ibslc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(half) v(pulse_b)
* Steps of at most 1 ns read the pulse 0.015 to 0.03 ns under 0.5 ns steps. The run ends at
* 0.9 us, after the end of the widest pulse that the row passes (0.813 us).
tran 0.1n 0.9u 0 1n

* time the pulse of the third trigger (0.676 us)
* The latch can start set from the operating point, so edges are counted from 0.62 us on.
let tfall = -1
let trise = -1
meas tran tfall when v(pulse_b)=v(half) fall=1 td=0.62u
meas tran trise when v(pulse_b)=v(half) rise=1 td=0.62u
if tfall > 0
  if trise > tfall
    let pw = (trise - tfall) * 1e9
    echo "pw_ns = $&pw"
  end
end
.endc
.end
