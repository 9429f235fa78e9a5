* Pohdem chain testbench body

.include blocks/limiter.spice
.include blocks/doubler.spice
.include blocks/oneshot_core.spice
.include blocks/lpf.spice
.include blocks/slicer.spice
.include blocks/pohdem.spice

.param fif=2e6 modulate=0 carrier_level=1
.param avgp0=0 avgn0=0 demod0=0 thr0=0 sk1_0=0 sk2_0=0 sk3_0=0
.csparam supply = {vdd}

* supplies, the load's apart from the IP's
vdd VDD 0 {vdd}
vload VDDL 0 {vdd}

* IF generator with a 1 kohm source; the fade and the pattern only in the pattern run
* The first half period has half the amplitude, so that the IF's running integral starts at
* zero mean. A sine switched on at full amplitude leaves a DC step of amp/(w*RC) on the
* limiter's input coupling, which settles over several microseconds and moves the limiter's
* mean outputs meanwhile.
bif if_source 0 V = {amp} * {carrier_level} * (time < 0.25u ? 0.5 : 1) * (1 + {modulate} * (v(envelope) - 1))
+ * sin(2 * pi * {fif} * time + {modulate} * v(phase))
rsource if_source IF_IN 1k

* IP, untrimmed (TRIM = 011), DATA loaded by an inverter
xdut VDD 0 IF_IN 0 VDD VDD DATA 0 0 pohdem_analog
xload DATA 0 0 VDDL VDDL data_b sky130_fd_sc_hd__inv_2

* Slow nodes at their settled values. The limiter outputs start at their averages, so that
* the averaging resistors carry no charge from the operating point without IF.
.ic v(xdut.xlim.avgp)={avgp0} v(xdut.xlim.avgn)={avgn0}
.ic v(xdut.lim_out)={avgp0} v(xdut.xlim.outn)={avgn0}
.ic v(xdut.demod)={demod0} v(xdut.xslc.thr)={thr0}
.ic v(xdut.xslc.mean1)={thr0} v(xdut.xslc.mean2)={thr0}
.ic v(xdut.xlpf.sk1)={sk1_0} v(xdut.xlpf.sk2)={sk2_0} v(xdut.xlpf.sk3)={sk3_0}

* Start the slicer's latch with DATA at 0. With demod and the threshold within the
* hysteresis the operating point can land in either state, and at ff_hot the threshold at the
* end of the lead then moved by 0.8 mV from one piece to the next.
.ic v(xdut.xslc.xcomparator.x)={vdd - 0.5} v(xdut.xslc.xcomparator.y)={vdd - 0.1}

* KLU in place of the default sparse solver: about 7 % faster on the whole chain, and at tt
* the figures moved by 0.02 mV at most
.options klu

.control
set num_threads=1

* start the first settling piece from the plain operating point
op
let node = v(xdut.xlim.avgp)
set avgp = "$&node"
let node = v(xdut.xlim.avgn)
set avgn = "$&node"
let node = v(xdut.demod)
set demod = "$&node"
set thr = "$&node"
let node = v(xdut.xlpf.sk1)
set sk1 = "$&node"
let node = v(xdut.xlpf.sk2)
set sk2 = "$&node"
let node = v(xdut.xlpf.sk3)
set sk3 = "$&node"

* Run the pieces at the harmonic mean of the IF envelope over the record, 1 without a fade.
* The averaging nodes' 66 us RC holds the outputs' mean over the 36 kHz fade, and the outputs'
* mean difference from the offset that the loop holds goes nearly as 1/amplitude. Under
* mismatch, pieces at the full amplitude left the nodes 0.85 mV off the faded root at ss_cold,
* and pieces at this level put them within 0.2 mV of it at ss_cold and ff_hot.
let fade = @venvelope[pwl]
let points = length(fade) / 2
let duration = 0
let inverse = 0
let index = 1
while index < points
  let span = fade[2 * index] - fade[2 * index - 2]
  let duration = duration + span
  let inverse = inverse + span * (1 / fade[2 * index - 1] + 1 / fade[2 * index + 1]) / 2
  let index = index + 1
end
let level = 0
if inverse > 0
  let level = duration / inverse
end
if level > 0 and level <= 1
  echo "settling pieces at $&level of the IF amplitude"
else
  echo "error: the IF envelope gives no level in 0 to 1 for the settling pieces"
end
alterparam carrier_level = $&level

* Settle the slow nodes with 7 us pieces of unmodulated IF. Each piece starts like the
* pattern run, from the operating point with the slow nodes at a guess. It reads the filter's
* means over its last three IF periods, after the filter has forgotten the start (at ss_cold
* it still moves demod by 7 mV at 4.5 us), and the limiter's over its last seven. Three periods
* read the limiter's residue only to about 0.4 mV at ss_cold, and ten from 2 us cost the 2 mV
* runs one or two pieces more.
* The averaging nodes' difference and common mode are solved for zero residue (outputs' mean
* less nodes' mean) by secant steps, each on its own. The difference starts from a slope of -4.0
* and the common mode from -1.15, the secants from the start to the root of earlier runs at the
* three corners and both amplitudes (-2.6 to -5.3 and -1.0 to -1.1). Each slope then takes the
* secant of its last two pieces, on a step over 0.1 mV, because smaller steps read the residue's
* variation between pieces. Slopes outside -8 to -1 and -2 to -0.5 are not taken. The cross
* terms are left out, because Broyden's rule on them followed that variation and held the
* difference back by one or two pieces at ss_cold. A plain fixed-point step diverges, because
* the offset loop's gain is above 1 while the limiter switches.
* The filter's nodes take the means of the last piece. The threshold's three nodes take the
* mean of demod less the threshold's own shift up to the end of the lead, because demod is
* disturbed while the pulse train starts from the operating point and the threshold's RC
* keeps that disturbance. That step cuts the threshold's error about thirtyfold a piece.
* The pieces stop from the second on, once both residues are under 0.1 mV and the threshold is
* within 1 mV, or after the sixth.
set piece = 1
set running = 1
set j11 = -4.0
set j22 = -1.15
repeat 6
  if $running = 1
  alterparam avgp0 = $avgp
  alterparam avgn0 = $avgn
  alterparam demod0 = $demod
  alterparam thr0 = $thr
  alterparam sk1_0 = $sk1
  alterparam sk2_0 = $sk2
  alterparam sk3_0 = $sk3
  reset
  save xdut.lim_out xdut.xlim.outn xdut.xlim.avgp xdut.xlim.avgn xdut.demod xdut.xslc.thr xdut.xlpf.sk1 xdut.xlpf.sk2 xdut.xlpf.sk3
* Steps are held to 2 ns. With steps of up to 10 ns, the one-shot's latch reset itself within
* one step before its comparator fired, because the latch's charges lie under the default
* charge tolerance, and at ff_hot with mismatch every other pulse came out 10 ns short.
  tran 2n 7u 0 2n
  meas tran m_out avg v(xdut.lim_out) from=3.5u to=7u
  meas tran m_outn avg v(xdut.xlim.outn) from=3.5u to=7u
  meas tran m_avgp avg v(xdut.xlim.avgp) from=3.5u to=7u
  meas tran m_avgn avg v(xdut.xlim.avgn) from=3.5u to=7u
  meas tran m_demod avg v(xdut.demod) from=5.5u to=7u
  meas tran m_sk1 avg v(xdut.xlpf.sk1) from=5.5u to=7u
  meas tran m_sk2 avg v(xdut.xlpf.sk2) from=5.5u to=7u
  meas tran m_sk3 avg v(xdut.xlpf.sk3) from=5.5u to=7u
  meas tran thr_end find v(xdut.xslc.thr) at=$&pattern_lead
  let thr_mv = 1000 * (thr_end - m_demod)
  echo "settling piece $piece: threshold at the end of the lead $&thr_mv mV from the mean of demod"

* residues of the difference and the common mode at this piece's guesses
  let u_diff = $avgp - $avgn
  let u_cm = ($avgp + $avgn) / 2
  let f_diff = (m_out - m_outn) - (m_avgp - m_avgn)
  let f_cm = (m_out + m_outn - m_avgp - m_avgn) / 2
  let u_mv = 1000 * u_diff
  let f_mv = 1000 * f_diff
  let c_mv = 1000 * f_cm
  echo "settling piece $piece: averaging difference from $&u_mv mV, residue $&f_mv mV, common-mode residue $&c_mv mV"

* secant slopes from the last two pieces
  let j11 = $j11
  let j22 = $j22
  if $piece > 1
    let s1 = u_diff - $base_diff
    let s2 = u_cm - $base_cm
    if abs(s1) > 1e-4
      let slope = (f_diff - $base_f_diff) / s1
      if slope > -8 and slope < -1
        let j11 = slope
      end
    end
    if abs(s2) > 1e-4
      let slope = (f_cm - $base_f_cm) / s2
      if slope > -2 and slope < -0.5
        let j22 = slope
      end
    end
  end

* secant step of both averaging guesses
  let next_diff = u_diff - f_diff / j11
  let next_cm = u_cm - f_cm / j22
  set j11 = "$&j11"
  set j22 = "$&j22"
  set base_diff = "$&u_diff"
  set base_cm = "$&u_cm"
  set base_f_diff = "$&f_diff"
  set base_f_cm = "$&f_cm"

* next guesses of every slow node
  let node = next_cm + next_diff / 2
  set avgp = "$&node"
  let node = next_cm - next_diff / 2
  set avgn = "$&node"
  let node = $thr + m_demod - thr_end
  set thr = "$&node"
  set demod = "$&m_demod"
  set sk1 = "$&m_sk1"
  set sk2 = "$&m_sk2"
  set sk3 = "$&m_sk3"

* stop on small residues from the second piece
  if $piece > 1
    if abs(f_diff) < 1e-4 and abs(f_cm) < 1e-4 and abs(thr_end - m_demod) < 1e-3
      set running = 0
    end
  end
  let node = $piece + 1
  set piece = "$&node"
  destroy all
  end
end
let pieces = $piece - 1
echo "settling pieces: $&pieces"

* send the pattern, every slow node starting at its settled value
alterparam avgp0 = $avgp
alterparam avgn0 = $avgn
alterparam demod0 = $demod
alterparam thr0 = $thr
alterparam sk1_0 = $sk1
alterparam sk2_0 = $sk2
alterparam sk3_0 = $sk3
alterparam carrier_level = 1
alterparam modulate = 1
reset
save v(DATA) phase xdut.demod xdut.xslc.thr xdut.lim_out xdut.xlim.outn xdut.xlim.avgp xdut.xlim.avgn i(vdd)
let t_stop = pattern_lead + pattern_count * pattern_bit - 1.5u
tran 2n $&t_stop 0 2n

* supply current over the whole run
meas tran idd avg i(vdd) from=0 to=$&t_stop
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* threshold at the first bit centre against the mean of demod over the preamble, from the
* centre of bit 0 to the centre of bit 3 (one and a half ones and zeros each, whatever
* follows), 0.8 us later for the filter
let t_bit0 = pattern_lead + pattern_bit / 2
let t_from = t_bit0 + 0.8u
let t_to = t_from + 3 * pattern_bit
meas tran thr_bit0 find v(xdut.xslc.thr) at=$&t_bit0
meas tran demod_preamble avg v(xdut.demod) from=$&t_from to=$&t_to
let thr_err_mv = 1000 * (thr_bit0 - demod_preamble)
echo "thr_err_mv = $&thr_err_mv"

* the same at the end of the lead, before the first bit pulls the threshold
meas tran thr_lead find v(xdut.xslc.thr) at=$&pattern_lead
let thr_lead_err_mv = 1000 * (thr_lead - demod_preamble)
echo "thr_lead_err_mv = $&thr_lead_err_mv"

* Averaging nodes against the limiter outputs over the whole IF periods of the preamble, which
* starts at the first bit. Both sides are means, because at 2 mV the offset loop's gain of about
* 20 makes the nodes follow each bit's frequency within a few microseconds, so a value at one
* instant carries that response. A node still settling drifts, and the mean residue is then
* about twice the start error.
let vmid = supply / 2
meas tran t_first when v(xdut.lim_out)=$&vmid rise=1 td=$&pattern_lead
meas tran t_last when v(xdut.lim_out)=$&vmid rise=61 td=$&pattern_lead
meas tran out_preamble avg v(xdut.lim_out) from=$&t_first to=$&t_last
meas tran outn_preamble avg v(xdut.xlim.outn) from=$&t_first to=$&t_last
meas tran avgp_preamble avg v(xdut.xlim.avgp) from=$&t_first to=$&t_last
meas tran avgn_preamble avg v(xdut.xlim.avgn) from=$&t_first to=$&t_last
let avg_err_mv = 1000 * ((avgp_preamble - avgn_preamble) - (out_preamble - outn_preamble))
let avg_cm_err_mv = 1000 * ((avgp_preamble + avgn_preamble) - (out_preamble + outn_preamble)) / 2
echo "avg_err_mv = $&avg_err_mv"
echo "avg_cm_err_mv = $&avg_cm_err_mv"

* the nodes' difference at the first bit centre, for the record
meas tran avgp_bit0 find v(xdut.xlim.avgp) at=$&t_bit0
meas tran avgn_bit0 find v(xdut.xlim.avgn) at=$&t_bit0
let avg_bit0_err_mv = 1000 * ((avgp_bit0 - avgn_bit0) - (out_preamble - outn_preamble))
echo "avg_bit0_err_mv = $&avg_bit0_err_mv"

* Decision margins. Each bit's value is the sign of the stimulus phase slope at its centre.
* DATA is 1 while demod lies below the threshold, so over a bit that DATA must switch to, the
* peak of (thr - demod) toward the bit's level is its overdrive. Over the middle half of a bit
* equal to both its neighbours, the peak the other way is the backswing. Windows are 0.8 us
* late for the filter. The slicer switches when either reaches half its hysteresis.
let error_v = v(xdut.xslc.thr) - v(xdut.demod)
let overdrive = 10
let backswing = -10
let missing = 0
let previous = -1
let index = 0
while index < pattern_count
  let t_centre = pattern_lead + (index + 0.5) * pattern_bit
  let t_before = t_centre - 50n
  let t_after = t_centre + 50n
  let phase_before = -1e9
  let phase_after = -1e9
  meas tran phase_before find v(phase) at=$&t_before
  meas tran phase_after find v(phase) at=$&t_after
  if phase_before = -1e9 or phase_after = -1e9
    let missing = missing + 1
  end
  let level = phase_after gt phase_before
  let sign = 2 * level - 1
  let next_level = -1
  if index < pattern_count - 1
    let t_next_before = t_before + pattern_bit
    let t_next_after = t_after + pattern_bit
    let phase_next_before = -1e9
    let phase_next_after = -1e9
    meas tran phase_next_before find v(phase) at=$&t_next_before
    meas tran phase_next_after find v(phase) at=$&t_next_after
    if phase_next_before = -1e9 or phase_next_after = -1e9
      let missing = missing + 1
    end
    let next_level = phase_next_after gt phase_next_before
  end
  let t_start = pattern_lead + index * pattern_bit + 0.8u
  let t_end = t_start + pattern_bit
  let t_quarter = t_start + pattern_bit / 4
  let t_three = t_start + 3 * pattern_bit / 4
  let peak_high = -1e9
  let peak_low = 1e9
  if level = previous and level = next_level
    meas tran peak_high max error_v from=$&t_quarter to=$&t_three
    meas tran peak_low min error_v from=$&t_quarter to=$&t_three
    let wrong_way = -sign * ((1 - level) * peak_high + level * peak_low)
    if peak_high = -1e9 or peak_low = 1e9
      let missing = missing + 1
    end
    if wrong_way > backswing
      let backswing = wrong_way
    end
  end
  if index > 0 and level <> previous
    meas tran peak_high max error_v from=$&t_start to=$&t_end
    meas tran peak_low min error_v from=$&t_start to=$&t_end
    let right_way = sign * (level * peak_high + (1 - level) * peak_low)
    if peak_high = -1e9 or peak_low = 1e9
      let missing = missing + 1
    end
    if right_way < overdrive
      let overdrive = right_way
    end
  end
  let previous = level
  let index = index + 1
end
if missing = 0
  let overdrive_mv = 1000 * overdrive
  let backswing_mv = 1000 * backswing
  echo "overdrive_mv = $&overdrive_mv"
  echo "backswing_mv = $&backswing_mv"
end

wrdata data.txt v(DATA)
wrdata wave.txt v(xdut.demod) v(xdut.xslc.thr) v(DATA)
.endc
