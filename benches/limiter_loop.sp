Limiter duty settling after the IF starts

.include blocks/limiter.spice
.include blocks/doubler.spice

VDD VDD 0 {vdd}

* bias from the reference, as in the core
Xref0 VDD 0 ref_pb ib ibd spare_lpf spare_slc oa_ref

* IF of amp peak from 2 us, the limiter resting before it
.param amp=2m
VIF src 0 dc 0 sin(0 {amp} 2meg 2u)
RIF src in 1k

XLIM VDD 0 in out ib limiter

* next stage, and an estimate of the one-shot trigger input
XDBL VDD 0 out trig ibd doubler
CTRIG trig 0 20f

.control
set num_threads=1
save out vdd xlim.avgp xlim.avgn
* Steps of at most 2 ns moved the last duty by under 0.01 percentage points from 0.5 ns steps,
* and the settling times by under 0.1 ns, in 40 % of the time.
tran 0.5n 42u 0 2n
let vmid = v(vdd)[0]/2
let t_start = 2u

* duty of every IF period, noting the end of the last one outside 48 to 52 %
let t_settled = -1
let periods = 0
let failed = 0
let k = 1
while k <= 78
  let t_rise = -1
  let t_next = -1
  let t_fall = -1
  meas tran t_rise when v(out)=$&vmid rise=$&k td=$&t_start
  let kn = k + 1
  meas tran t_next when v(out)=$&vmid rise=$&kn td=$&t_start
  meas tran t_fall when v(out)=$&vmid fall=1 td=$&t_rise
  if t_rise < 0 or t_next < 0 or t_fall < 0 or t_fall > t_next
    let failed = failed + 1
  else
    let duty = 100*(t_fall-t_rise)/(t_next-t_rise)
    if abs(duty-50) > 2 or t_settled < 0
      let t_settled = t_next
    end
    let periods = periods + 1
  end
  let k = k + 1
end
echo "periods measured $&periods, failed $&failed"
if failed = 0
  let settle_us = (t_settled-t_start)*1e6
  echo "duty_settle_us = $&settle_us"
  echo "duty_last_pct = $&duty"
end
.endc
.end
