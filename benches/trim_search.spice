* One-shot pulse width at every trim code

.include ../blocks/lpf.spice

* TRIM pins from the code, static
.param trim_code=3
.param bit2={floor(trim_code / 4)}
.param bit1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param bit0={trim_code - 2 * floor(trim_code / 2)}

VDD VDD 0 {vdd}
VHALF half 0 {vdd/2}
VT2 trim2 0 {vdd * bit2}
VT1 trim1 0 {vdd * bit1}
VT0 trim0 0 {vdd * bit0}
Xcore VDD 0 trig trim2 trim1 trim0 pulse_b iblim ibdbl iblpf ibslc oneshot_core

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

* The sample's mismatch stays the same through alterparam and reset, so every code sees the
* same devices. Each width is the pulse of the third trigger (0.676 us), read on steps of at
* most 1 ns as in oneshot_spread.
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  save v(half) v(pulse_b) v(trim2) v(trim1) v(trim0)
  tran 0.1n 0.9u 0 1n
  let tfall = -1
  let trise = -1
  meas tran tfall when v(pulse_b)=v(half) fall=1 td=0.62u
  if tfall > 0
    meas tran trise when v(pulse_b)=v(half) rise=1 td=$&tfall
  end
  let pins = 4 * (v(trim2)[0] gt v(half)[0]) + 2 * (v(trim1)[0] gt v(half)[0]) + (v(trim0)[0] gt v(half)[0])
  echo "pins_code$code = $&pins"
  if tfall > 0 and trise > tfall
    let pw = (trise - tfall) * 1e9
    echo "width_code$code = $&pw"
  end
  destroy all
end
.endc
