Pohdem chain, acquisition after silence
.include build/stim/chain_acquisition.spice

.include blocks/limiter.spice
.include blocks/doubler.spice
.include blocks/oneshot_core.spice
.include blocks/lpf.spice
.include blocks/slicer.spice
.include blocks/pohdem.spice

* t_on must equal the -lead that the Makefile gives tools/gfsk.tcl for this stimulus
.param amp=2m fif=2e6 t_on=6u

* supplies, the load's apart from the IP's
vdd VDD 0 {vdd}
vload VDDL 0 {vdd}

* IF generator with a 1 kohm source, held at 0 V until the gate opens
vgate gate 0 pwl(0 0 {t_on} 0 {t_on+10n} 1)
bif if_source 0 V = {amp} * v(gate) * sin(2 * pi * {fif} * time + v(phase))
rsource if_source IF_IN 1k

* IP, untrimmed (TRIM = 011), DATA loaded by an inverter
xdut VDD 0 IF_IN 0 VDD VDD DATA 0 0 pohdem_analog
xload DATA 0 0 VDDL VDDL data_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(DATA) v(VDD)

* silence, then the pattern repeated four times from the opening of the gate
let t_on = 6u
let bit_time = 1/120e3
let latency = 1.2u
compose expected values 1 0 1 0 1 1 1 0 0 0 1 0 1 0 1 0 1 1 1 0 0 0 1 0 1 0 1 0 1 1 1 0 0 0 1 0 1 0 1 0 1 1 1 0 0 0 1 0
let bits = length(expected)
let t_end = t_on + bits*bit_time + latency + 0.5u
* steps of at most 2 ns, as in the chain testbench
tran 2n $&t_end 0 2n
let vmid = v(vdd)[0]/2

* DATA transitions, each at the time of its first sample on the new side
let high = v(DATA) gt $&vmid
let points = length(high)
let change = abs(high[1,points-1] - high[0,points-2])
let change_time = time[1,points-1]

* sample every bit at its centre plus the latency, and count the transitions up to the next
let clean = vector(bits)
set rx = ""
let k = 0
while k < bits
  let t_sample = t_on + (k + 0.5)*bit_time + latency
  let sample = -1
  meas tran sample find v(DATA) at=$&t_sample
  let bit = sample gt $&vmid
  set rx = "$rx$&bit"
  let ok = bit eq expected[k]
  if k < bits - 1
    let t_next = t_sample + bit_time
    let window = change * (change_time gt t_sample) * (change_time le t_next)
    let seen = mean(window)*length(window)
    let wanted = abs(expected[k+1] - expected[k])
    let ok = ok and (seen eq wanted)
  end
  let clean[k] = ok
  let k = k + 1
end
echo "received $rx"

* acquisition: the first bit from which every bit and transition is right
let first = bits
let k = bits - 1
while k >= 0
  if clean[k] eq 0
    break
  end
  let first = k
  let k = k - 1
end
let bits_acquired = bits - first
echo "bits_acquired = $&bits_acquired"
if first < bits
  let acq_us = first*bit_time*1e6
  echo "acq_us = $&acq_us"
end
.endc
.end
