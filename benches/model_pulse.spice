* One-shot pulse and doubler trigger widths for the model

.include ../blocks/lpf.spice

VDD VDD 0 {vdd}
VHALF half 0 {vdd/2}
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc oneshot_core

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
save v(half) v(trig) v(pulse_b)
tran 0.1n 1.2u 0 1n

* time the first pulse from 0.62 us, where the latch has forgotten its operating point
let tfall = -1
let trise = -1
meas tran tfall when v(pulse_b)=v(half) fall=1 td=0.62u
if tfall > 0
  meas tran trise when v(pulse_b)=v(half) rise=1 td=$&tfall
end

* write the triggers, whose widths are read from 0.4 us on
wrdata trigger.txt v(trig)

if tfall > 0 and trise > tfall
  let pw = (trise - tfall) * 1e9
  echo "pulse_ns = $&pw"
end
.endc
