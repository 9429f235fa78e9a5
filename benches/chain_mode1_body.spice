* Pohdem mode-1 chain testbench body

.include blocks/limiter.spice
.include blocks/doubler.spice
.include blocks/oneshot_core.spice
.include blocks/lpf.spice
.include blocks/slicer.spice
.include blocks/pohdem_ctrl.spice
.include blocks/pohdem.spice

* The carrier offset is set per corner by the rows. t_on must equal the -lead that the
* Makefile gives tools/gfsk.tcl for the stimulus.
.param amp=2m offset=0 t_on=6u
.csparam supply = {vdd}

* supplies, the loads' apart from the IP's
vdd VDD 0 {vdd}
vload VDDL 0 {vdd}

* IF through 1 kohm, held at 0 V until t_on. The first half period has half the amplitude, as
* in the chain testbench, so that the IF starts at zero mean.
bif if_source 0 V = {amp} * (time < {t_on} ? 0 : (time < {t_on} + 0.25 / (2e6 + {offset}) ? 0.5 : 1))
+ * sin(2 * pi * (2e6 + {offset}) * (time - {t_on}) + v(phase))
rsource if_source IF_IN 1k

* ACQ rises with the IF, and the 16 MHz clock runs from the start, both through 200 ohm
vacq acq_source 0 PWL(0 0 {t_on} 0 {t_on + 2n} {vdd})
racq acq_source ACQ 200
vclk clk_source 0 PULSE(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk clk_source CLK 200

* IP in mode 1, untrimmed (TRIM = 011), every output loaded by an inverter
xdut VDD 0 IF_IN 0 VDD VDD DATA VDD ACQ CLK SYNC SDATA DCLK pohdem
xload_data DATA 0 0 VDDL VDDL data_b sky130_fd_sc_hd__inv_2
xload_sync SYNC 0 0 VDDL VDDL sync_b sky130_fd_sc_hd__inv_2
xload_sdata SDATA 0 0 VDDL VDDL sdata_b sky130_fd_sc_hd__inv_2
xload_dclk DCLK 0 0 VDDL VDDL dclk_b sky130_fd_sc_hd__inv_2

* KLU in place of the default sparse solver, as in the chain testbench
.options klu

.control
set num_threads=1

* Keep the transient's default trtol of 7, which the mode-0 chain testbenches use. With any
* XSPICE device in the circuit ngspice lowers trtol to 1 for the whole circuit, and a 16 us
* piece of this run then took 37 % longer for no figure that the rows read.
set xtrtol=7

* check the stimulus against the silence
if abs(pattern_lead - 6u) > 1n
  echo "error: the stimulus lead is not the deck's t_on"
  quit 1
end

* one run from the operating point without IF, to one bit after the last pattern bit plus
* the logic's latency, so that the last data bit reaches SDATA
save v(DATA) v(SYNC) v(SDATA) v(DCLK) v(ACQ) phase xdut.arm xdut.xchain.demod i(vdd)
save xdut.xchain.xslc.inp xdut.xchain.xslc.peak xdut.xchain.xslc.valley xdut.xchain.xslc.mid
let t_stop = pattern_lead + (pattern_count - 1.5) * pattern_bit + 4.5u
tran 2n $&t_stop 0 2n

* supply current of the IP in mode 1 with IF, from the end of the holders' first ARM pulse
let t_idd = pattern_lead + 8u
meas tran idd avg i(vdd) from=$&t_idd to=$&t_stop
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* The logic ran: ARM was high in reset and fell after ACQ rose. A co-simulation that did not
* start leaves every output at 0, so this measure then fails and the run has no figure.
let vmid = supply / 2
meas tran arm_reset find v(xdut.arm) at=3u
meas tran arm_fall when v(xdut.arm)=$&vmid fall=1 td=$&pattern_lead
if arm_reset > vmid
  let arm_us = (arm_fall - pattern_lead) * 1e6
  echo "arm_us = $&arm_us"
else
  echo "error: ARM was low in reset, so the logic did not run"
end

* Decision margin over the judged bits: the least of (threshold - demod) toward each bit's
* level over the middle half of the bit, 0.8 us late for the filter. Each bit's level is the
* sign of the stimulus phase slope at its centre. DATA is 1 while demod lies below the
* threshold, and the slicer switches back when the margin falls to minus half its hysteresis.
let error_v = v(xdut.xchain.xslc.inp) - v(xdut.xchain.demod)
let margin = 10
let missing = 0
let index = judged_first
while index <= judged_last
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
  let t_quarter = pattern_lead + (index + 0.25) * pattern_bit + 0.8u
  let t_three = pattern_lead + (index + 0.75) * pattern_bit + 0.8u
  let peak_high = -1e9
  let peak_low = 1e9
  meas tran peak_high max error_v from=$&t_quarter to=$&t_three
  meas tran peak_low min error_v from=$&t_quarter to=$&t_three
  if peak_high = -1e9 or peak_low = 1e9
    let missing = missing + 1
  end
  let least = level * peak_low - (1 - level) * peak_high
  if least < margin
    let margin = least
  end
  let index = index + 1
end
if missing = 0
  let margin_mv = 1000 * margin
  echo "margin_mv = $&margin_mv"
else
  echo "error: $&missing measures of the decision margin failed"
end

wrdata data.txt v(DATA)
wrdata sync.txt v(SYNC)
wrdata sdata.txt v(SDATA)
wrdata dclk.txt v(DCLK)
wrdata wave.txt v(xdut.xchain.demod) v(xdut.xchain.xslc.peak) v(xdut.xchain.xslc.valley) v(xdut.xchain.xslc.mid) v(DATA) v(xdut.arm) v(SYNC) v(DCLK) v(SDATA)
.endc
