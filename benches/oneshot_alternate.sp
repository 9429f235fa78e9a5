One-shot pulse width under alternating trigger spacing
.include blocks/oneshot_core.spice
.include blocks/lpf.spice

.param high=212n low=260n
.csparam t_high = {high}
.csparam t_low = {low}

VDD VDD 0 {vdd}
VHALF half 0 {vdd/2}
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc oneshot_core

* trim at the default code 011 is set by the rails above

* limiter output at 2.12 MHz and 45 % duty, the shortest recovery that the budget allows:
* triggers 212 and 260 ns apart, edges of the limiter's comparator, through the doubler
VSQ sq 0 PULSE(0 {vdd} 0.2u 1n 1n {high - 1n} {high + low})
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
save v(half) v(pulse_b) v(sq)
* four periods, on steps of at most 1 ns as in oneshot_spread
let t_start = 0.2u
let t_period = t_high + t_low
let t_stop = t_start + 4 * t_period
tran 0.1n $&t_stop 0 1n

* Time each pulse from its square-wave edge. Odd pulses start at a falling edge, 212 ns after
* the trigger before, even ones 260 ns after it. Pulses 0 to 2 are not compared, because the
* latch can start set from the operating point and pulse 1 follows the first trigger.
let count = 8
let widths = vector(count)
let missing = 0
let index = 0
while index < count
  let period_index = floor(index / 2)
  let t_edge = t_start + period_index * t_period + (index - 2 * period_index) * t_high
  let tfall = -1
  let trise = -1
  meas tran tfall when v(pulse_b)=v(half) fall=1 td=$&t_edge
  if tfall > t_edge
    meas tran trise when v(pulse_b)=v(half) rise=1 td=$&tfall
  end
  if tfall > t_edge and trise > tfall and tfall < t_edge + 100n
    let widths[index] = (trise - tfall) * 1e9
  else
    let missing = missing + 1
  end
  let index = index + 1
end

* width after the short interval less the width after the long one, for each pair of
* successive pulses from pulse 3; the largest in size is printed with its sign
if missing = 0
  let short_sum = 0
  let long_sum = 0
  let step = 0
  let index = 3
  while index < count
    let width = widths[index]
    let previous = widths[index - 1]
    if index - 2 * floor(index / 2) = 1
      let short_sum = short_sum + width
      let difference = width - previous
    else
      let long_sum = long_sum + width
      let difference = previous - width
    end
    if abs(difference) > abs(step)
      let step = difference
    end
    let index = index + 1
  end
  let pairs = (count - 3) / 2
  let pw_short = short_sum / ceil(pairs)
  let pw_long = long_sum / floor(pairs)
  let index = 3
  while index < count
    let width = widths[index]
    echo "pulse $&index: $&width ns"
    let index = index + 1
  end
  echo "pw_short_ns = $&pw_short"
  echo "pw_long_ns = $&pw_long"
  echo "pw_step_ns = $&step"
else
  echo "error: $&missing of the pulses were not found"
end
.endc
.end
