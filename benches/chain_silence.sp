Pohdem chain, supply current in silence and with a 2 mV IF

.include blocks/limiter.spice
.include blocks/doubler.spice
.include blocks/oneshot_core.spice
.include blocks/lpf.spice
.include blocks/slicer.spice
.include blocks/pohdem.spice

.param amp=2m fif=2e6 t_on=10u

* supplies, the load's apart from the IP's
vdd VDD 0 {vdd}
vload VDDL 0 {vdd}

* Unmodulated IF through 1 kohm, held at 0 V until t_on. The first half period has half the
* amplitude, as in the chain testbench, so that the IF starts at zero mean.
bif if_source 0 V = {amp} * (time < {t_on} ? 0 : (time < {t_on + 0.25u} ? 0.5 : 1))
+ * sin(2 * pi * {fif} * (time - {t_on}))
rsource if_source IF_IN 1k

* IP, untrimmed (TRIM = 011), DATA loaded by an inverter
xdut VDD 0 IF_IN 0 VDD VDD DATA 0 0 pohdem_analog
xload DATA 0 0 VDDL VDDL data_b sky130_fd_sc_hd__inv_2

* KLU in place of the default sparse solver, as in the chain testbench
.options klu

.control
set num_threads=1
save i(vdd)

* silence from the operating point, then 16 us of IF
tran 2n 26u 0 2n

* Supply current in silence from 5 us, because over the first 3 us the chain still leaves its
* operating point and draws 2 % more at ff_hot, and with IF after its first 6 us
let idd_idle = 1
let idd_if = 1
meas tran idd_idle avg i(vdd) from=5u to=10u
meas tran idd_if avg i(vdd) from=16u to=26u
if idd_idle < 0 and idd_if < 0
  let idd_idle_ua = -idd_idle * 1e6
  let idd_if_ua = -idd_if * 1e6
  let idle_ratio = idd_idle / idd_if
  echo "idd_idle_ua = $&idd_idle_ua"
  echo "idd_if_ua = $&idd_if_ua"
  echo "idle_ratio = $&idle_ratio"
end
.endc
.end
