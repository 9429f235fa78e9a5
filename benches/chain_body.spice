* Pohdem chain testbench body

.include blocks/limiter.spice
.include blocks/doubler.spice
.include blocks/oneshot_core.spice
.include blocks/lpf.spice
.include blocks/slicer.spice
.include blocks/pohdem.spice

.param fif=2e6 modulate=0
.param avgp0=0 avgn0=0 demod0=0 thr0=0 sk1_0=0 sk2_0=0 sk3_0=0

* supplies, the load's apart from the IP's
vdd VDD 0 {vdd}
vload VDDL 0 {vdd}

* IF generator with a 1 kohm source
bif if_source 0 V = {amp} * v(envelope) * sin(2 * pi * {fif} * time + {modulate} * v(phase))
rsource if_source IF_IN 1k

* IP, untrimmed (TRIM = 011), DATA loaded by an inverter
xdut VDD 0 IF_IN 0 VDD VDD DATA pohdem
xload DATA 0 0 VDDL VDDL data_b sky130_fd_sc_hd__inv_2

.ic v(xdut.xlim.avgp)={avgp0} v(xdut.xlim.avgn)={avgn0}
.ic v(xdut.demod)={demod0} v(xdut.xslc.thr)={thr0}
.ic v(xdut.xlpf.sk1)={sk1_0} v(xdut.xlpf.sk2)={sk2_0} v(xdut.xlpf.sk3)={sk3_0}

.control
set num_threads=1

* start the settling run from the plain operating point
op
let avgp_now = v(xdut.xlim.avgp)
let avgn_now = v(xdut.xlim.avgn)
let demod_now = v(xdut.demod)
let thr_now = v(xdut.xslc.thr)
let sk1_now = v(xdut.xlpf.sk1)
let sk2_now = v(xdut.xlpf.sk2)
let sk3_now = v(xdut.xlpf.sk3)
alterparam avgp0 = $&avgp_now
alterparam avgn0 = $&avgn_now
alterparam demod0 = $&demod_now
alterparam thr0 = $&thr_now
alterparam sk1_0 = $&sk1_now
alterparam sk2_0 = $&sk2_now
alterparam sk3_0 = $&sk3_now
reset

* settle with the unmodulated IF
save v(xdut.xlim.avgp) v(xdut.xlim.avgn) v(xdut.demod) v(xdut.xlpf.sk1) v(xdut.xlpf.sk2) v(xdut.xlpf.sk3)
tran 2n 20u
meas tran demod_mean avg v(xdut.demod) from=17u to=20u
meas tran sk1_mean avg v(xdut.xlpf.sk1) from=17u to=20u
meas tran sk2_mean avg v(xdut.xlpf.sk2) from=17u to=20u
meas tran sk3_mean avg v(xdut.xlpf.sk3) from=17u to=20u
let last = length(time) - 1
let avgp_now = v(xdut.xlim.avgp)[last]
let avgn_now = v(xdut.xlim.avgn)[last]
set settled = "$&demod_mean"
alterparam avgp0 = $&avgp_now
alterparam avgn0 = $&avgn_now
alterparam demod0 = $&demod_mean
alterparam thr0 = $&demod_mean
alterparam sk1_0 = $&sk1_mean
alterparam sk2_0 = $&sk2_mean
alterparam sk3_0 = $&sk3_mean
alterparam modulate = 1
reset

* send the pattern, the threshold starting at its settled value
save v(DATA) v(xdut.demod) v(xdut.xslc.thr) i(vdd)
tran 2n 103.5u
meas tran idd avg i(vdd) from=0 to=103.5u
meas tran thr_start find v(xdut.xslc.thr) at=5u
let idd_ua = -idd * 1e6
let thr_err_mv = (thr_start - $settled) * 1000
echo "idd_ua = $&idd_ua"
echo "thr_err_mv = $&thr_err_mv"
wrdata data.txt v(DATA)
.endc
