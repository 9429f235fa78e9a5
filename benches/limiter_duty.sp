Limiter duty cycle at 6 mV

.include blocks/limiter.spice
.include blocks/doubler.spice

VDD VDD 0 {vdd}

* supply current sensing for each block
VSENSEL VDD vdd_lim 0
VSENSED VDD vdd_dbl 0

* bias from the reference, as in the core
Xref0 VDD 0 ref_pb ib ibd spare_lpf spare_slc oa_ref

* IF through the source resistance
VIF src 0 dc 0 sin(0 6m 2meg)
RIF src in 1k

XLIM vdd_lim 0 in out ib limiter

* next stage, and an estimate of the one-shot trigger input
XDBL vdd_dbl 0 out trig ibd doubler
CTRIG trig 0 20f

.control
set num_threads=1
save out trig vdd xlim.outn xlim.avgp xlim.avgn vsensel#branch vsensed#branch

* The run starts from the operating point without IF, where the loop holds nearly all
* of the offset. With 6 mV of IF the loop gain falls and the correction settles with
* about 16 us, so 120 us leaves more than seven time constants.
tran 0.5n 120.5u 0 0.5n
let vmid = v(vdd)[0]/2

* duty over the last ten IF periods
let t_first = -1
let t_last = -1
let t_high = -1
meas tran t_first when v(out)=$&vmid rise=1 td=115u
meas tran t_last when v(out)=$&vmid rise=11 td=115u
let high = v(out) gt $&vmid
meas tran t_high integ high from=$&t_first to=$&t_last
if t_first > 0 and t_last > t_first and t_high > 0
  let duty = 100*t_high/(t_last-t_first)
  echo "duty_pct = $&duty"
end

* settling: the difference of the averaging nodes against the difference of the outputs'
* means over the same ten periods. Only the difference drives the correction pair; the
* common mode of the two nodes is outside the loop and keeps the 67 us of the RC, which
* moves no duty. At the loop gain of about 4 that 6 mV leaves, a residue of r moves the
* duty by about 0.2*r/V from its settled value.
let m_out = -1
let m_outn = -1
let m_avgp = -1
let m_avgn = -1
meas tran m_out avg v(out) from=$&t_first to=$&t_last
meas tran m_outn avg v(xlim.outn) from=$&t_first to=$&t_last
meas tran m_avgp avg v(xlim.avgp) from=$&t_first to=$&t_last
meas tran m_avgn avg v(xlim.avgn) from=$&t_first to=$&t_last
if m_out > 0 and m_outn > 0 and m_avgp > 0 and m_avgn > 0
  let settle = 1000*abs((m_avgp-m_avgn)-(m_out-m_outn))
  let avg_cm_mv = 1000*((m_avgp+m_avgn)-(m_out+m_outn))/2
  echo "settle_mv = $&settle"
  echo "avg_cm_mv = $&avg_cm_mv"
end

* trigger widths over the same ten periods
let width_min = 1
let width_max = 0
let failed = 0
let k = 1
while k <= 20
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(trig)=$&vmid rise=$&k td=115u
  meas tran t_down when v(trig)=$&vmid fall=1 td=$&t_up
  if t_up < 0 or t_down < t_up
    let failed = failed + 1
  else
    let width = t_down-t_up
    if width < width_min
      let width_min = width
    end
    if width > width_max
      let width_max = width
    end
  end
  let k = k + 1
end
if failed = 0
  let trig_min_ns = width_min*1e9
  let trig_max_ns = width_max*1e9
  echo "trig_min_ns = $&trig_min_ns"
  echo "trig_max_ns = $&trig_max_ns"
end

* supply current of each block over the last 5 us
meas tran i_lim avg vsensel#branch from=115u to=120u
meas tran i_dbl avg vsensed#branch from=115u to=120u
let idd_lim_ua = 1e6*i_lim
let idd_dbl_ua = 1e6*i_dbl
echo "idd_lim_ua = $&idd_lim_ua"
echo "idd_dbl_ua = $&idd_dbl_ua"
.endc
.end
