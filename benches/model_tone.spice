* Pohdem unmodulated IF testbench body

.include ../blocks/limiter.spice
.include ../blocks/lpf.spice
.include ../blocks/slicer.spice
.include ../blocks/pohdem.spice

* The filter and the threshold start at the mean that a pulse of pulse_est gives at fif, so
* that the filter's own start from the rail is not part of the settling.
.param fif=2e6 amp=10m pulse_est=100n
.param demod0={vdd * (1 - 2 * fif * pulse_est)}

* supplies, the load's apart from the IP's
vdd VDD 0 {vdd}
vload VDDL 0 {vdd}

* IF with a 1 kohm source
* The first half period has half the amplitude, so that the IF's running integral starts at
* zero mean and leaves no DC step on the limiter's input coupling.
bif if_source 0 V = {amp} * (time < 0.5 / {fif} ? 0.5 : 1) * sin(2 * pi * {fif} * time)
rsource if_source IF_IN 1k

* IP, untrimmed (TRIM = 011), DATA loaded by an inverter
xdut VDD 0 IF_IN 0 VDD VDD DATA 0 0 pohdem_analog
xload DATA 0 0 VDDL VDDL data_b sky130_fd_sc_hd__inv_2

* filter and threshold at the estimated mean
.ic v(xdut.demod)={demod0} v(xdut.xlpf.sk1)={demod0} v(xdut.xlpf.sk2)={demod0}
.ic v(xdut.xlpf.sk3)={demod0} v(xdut.xslc.thr)={demod0}
.ic v(xdut.xslc.mean1)={demod0} v(xdut.xslc.mean2)={demod0}
