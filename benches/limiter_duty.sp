Limiter duty cycle at 6 mV

.include blocks/limiter.spice
.include blocks/doubler.spice

.param avgp0=0 avgn0=0
.csparam supply = {vdd}

VDD VDD 0 {vdd}

* supply current sensing for each block
VSENSEL VDD vdd_lim 0
VSENSED VDD vdd_dbl 0

* bias from the reference, as in the core
Xref0 VDD 0 ref_pb ib ibd spare_lpf spare_slc oa_ref

* IF through the source resistance
* The first half period has half the amplitude, so that the IF's running integral starts at
* zero mean. A sine switched on at full amplitude leaves a DC step of amp/(w*RC) on the input
* coupling, which settles over several microseconds and moves the mean outputs meanwhile.
BIF src 0 V = 6m * (time < 0.25u ? 0.5 : 1) * sin(2 * pi * 2e6 * time)
RIF src in 1k

XLIM vdd_lim 0 in out ib limiter

* next stage, and an estimate of the one-shot trigger input
XDBL vdd_dbl 0 out trig ibd doubler
CTRIG trig 0 20f

* averaging nodes at a guess, and the outputs at the same values, so that the averaging
* resistors carry no charge from the operating point without IF
.ic v(xlim.avgp)={avgp0} v(xlim.avgn)={avgn0} v(out)={avgp0} v(xlim.outn)={avgn0}

.control
set num_threads=1

* start the first settling piece from the plain operating point
op
let node = v(xlim.avgp)
set avgp = "$&node"
let node = v(xlim.avgn)
set avgn = "$&node"

* Settle the averaging nodes with short pieces of IF. Each piece starts like the final run,
* from the operating point with the nodes at a guess, and reads the outputs' mean less the
* nodes' mean over its last ten IF periods. The guesses of the nodes' difference and common
* mode are solved for zero residues by Newton steps, starting from slopes of -3.7 and -1.03 and
* no cross terms and updated by Broyden's rule. A plain fixed-point step diverges, because the
* offset loop's gain is above 1 while the limiter switches. The slopes are the secants from
* the start to the root of earlier runs at the three corners (-3.0 to -4.0 and -1.01 to -1.04).
* The first piece runs on steps of at most 2 ns, which cost half the time and shift the
* difference's residue by 0.3 to 0.6 mV against 0.5 ns steps. The pieces that follow run on
* 0.5 ns steps, and only their steps update the slopes. The first of those whose residues are
* both under 0.1 mV, or the seventh piece, is the final run. A lower bound only waits for a
* lucky piece, because the residue varies by about 0.1 mV between guesses a few microvolts
* apart.
set piece = 1
set running = 1
set j11 = -3.7
set j12 = 0
set j21 = 0
set j22 = -1.03
repeat 7
  if $running = 1
  destroy all
  alterparam avgp0 = $avgp
  alterparam avgn0 = $avgn
  reset
  save out trig xlim.outn xlim.avgp xlim.avgn vsensel#branch vsensed#branch
  if $piece = 1
    tran 0.5n 7.1u 0 2n
  else
    tran 0.5n 7.1u 0 0.5n
  end
  meas tran m_out avg v(out) from=2u to=7u
  meas tran m_outn avg v(xlim.outn) from=2u to=7u
  meas tran m_avgp avg v(xlim.avgp) from=2u to=7u
  meas tran m_avgn avg v(xlim.avgn) from=2u to=7u

* residues of the difference and the common mode at this piece's guesses
  let u_diff = $avgp - $avgn
  let u_cm = ($avgp + $avgn) / 2
  let f_diff = (m_out - m_outn) - (m_avgp - m_avgn)
  let f_cm = (m_out + m_outn - m_avgp - m_avgn) / 2
  let u_mv = 1000 * u_diff
  let f_mv = 1000 * f_diff
  let c_mv = 1000 * f_cm
  echo "settling piece $piece: averaging difference from $&u_mv mV, residue $&f_mv mV, common-mode residue $&c_mv mV"

* stop at a small residue on fine steps, or after the last piece
  if $piece > 1
    if abs(f_diff) < 1e-4 and abs(f_cm) < 1e-4
      set running = 0
    end
  end
  if $piece = 7
    set running = 0
  end
  end

  if $running = 1
* update the slopes on a step over 0.1 mV between two fine pieces
  let j11 = $j11
  let j12 = $j12
  let j21 = $j21
  let j22 = $j22
  if $piece > 2
    let s1 = u_diff - $base_diff
    let s2 = u_cm - $base_cm
    if abs(s1) + abs(s2) > 1e-4
      let r1 = (f_diff - $base_f_diff) - (j11 * s1 + j12 * s2)
      let r2 = (f_cm - $base_f_cm) - (j21 * s1 + j22 * s2)
      let norm = s1 * s1 + s2 * s2
      let j11 = j11 + r1 * s1 / norm
      let j12 = j12 + r1 * s2 / norm
      let j21 = j21 + r2 * s1 / norm
      let j22 = j22 + r2 * s2 / norm
    end
  end

* Newton step of both guesses
  let next_diff = u_diff
  let next_cm = u_cm
  let det = j11 * j22 - j12 * j21
  if abs(det) > 1e-9
    let next_diff = u_diff - (j22 * f_diff - j12 * f_cm) / det
    let next_cm = u_cm - (j11 * f_cm - j21 * f_diff) / det
  end
  set j11 = "$&j11"
  set j12 = "$&j12"
  set j21 = "$&j21"
  set j22 = "$&j22"
  set base_diff = "$&u_diff"
  set base_cm = "$&u_cm"
  set base_f_diff = "$&f_diff"
  set base_f_cm = "$&f_cm"
  let node = next_cm + next_diff / 2
  set avgp = "$&node"
  let node = next_cm - next_diff / 2
  set avgn = "$&node"
  let node = $piece + 1
  set piece = "$&node"
  end
end

* The final run is the last piece, on 0.5 ns steps. The nodes no longer move, so the
* outputs repeat every period.
let vmid = supply / 2

* duty over ten IF periods from 2 us, the same periods as the pieces read
meas tran t_first when v(out)=$&vmid rise=1 td=2u
meas tran t_last when v(out)=$&vmid rise=11 td=2u
let high = v(out) gt $&vmid
meas tran t_high integ high from=$&t_first to=$&t_last
let duty = 100 * t_high / (t_last - t_first)
echo "duty_pct = $&duty"

* Settling: the difference of the averaging nodes against the difference of the outputs'
* means over the same ten periods, measured in this run and not in the pieces that chose
* the nodes' values, which is the residue that still moves the nodes. At the loop gain of
* about 4 that 6 mV leaves, a residue of r moves the duty by about 0.2*r/V from its settled
* value.
* Drop the pieces' means first, because a failed measure keeps its old value.
unlet m_out m_outn m_avgp m_avgn
meas tran m_out avg v(out) from=$&t_first to=$&t_last
meas tran m_outn avg v(xlim.outn) from=$&t_first to=$&t_last
meas tran m_avgp avg v(xlim.avgp) from=$&t_first to=$&t_last
meas tran m_avgn avg v(xlim.avgn) from=$&t_first to=$&t_last
let settle = 1000 * abs((m_avgp - m_avgn) - (m_out - m_outn))
let avg_cm_mv = 1000 * ((m_avgp + m_avgn) - (m_out + m_outn)) / 2
echo "settle_mv = $&settle"
echo "avg_cm_mv = $&avg_cm_mv"

* trigger widths over the same ten periods
let width_min = 1
let width_max = 0
let failed = 0
let k = 1
while k <= 20
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(trig)=$&vmid rise=$&k td=$&t_first
  meas tran t_down when v(trig)=$&vmid fall=1 td=$&t_up
  if t_up < 0 or t_down < t_up
    let failed = failed + 1
  else
    let width = t_down - t_up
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
  let trig_min_ns = width_min * 1e9
  let trig_max_ns = width_max * 1e9
  echo "trig_min_ns = $&trig_min_ns"
  echo "trig_max_ns = $&trig_max_ns"
end

* supply current of each block over the same ten periods
meas tran i_lim avg vsensel#branch from=$&t_first to=$&t_last
meas tran i_dbl avg vsensed#branch from=$&t_first to=$&t_last
let idd_lim_ua = 1e6 * i_lim
let idd_dbl_ua = 1e6 * i_dbl
echo "idd_lim_ua = $&idd_lim_ua"
echo "idd_dbl_ua = $&idd_dbl_ua"
.endc
.end
