* One-shot pulse width at every trim code

.include ../blocks/lpf.spice

* TRIM pins from the code, static
.param trim_code=3
.param bit2={floor(trim_code / 4)}
.param bit1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param bit0={trim_code - 2 * floor(trim_code / 2)}

VDD VDD 0 {vdd}
VHALF half 0 {vdd/2}
VT2 trim2 0 {vdd * bit2}
VT1 trim1 0 {vdd * bit1}
VT0 trim0 0 {vdd * bit0}
Xcore VDD 0 trig trim2 trim1 trim0 pulse_b iblim ibdbl iblpf ibslc oneshot_core

* limiter output: a 2.1 MHz square wave with the edges of the limiter's comparator,
* turned into triggers by the doubler
VSQ sq 0 PULSE(0 {vdd} 0.2u 1n 1n 237n 476n)
Xdrive sq 0 0 VDD VDD sqb sky130_fd_sc_hd__inv_2
Xdbl VDD 0 sqb trig ibdbl doubler
CWT trig 0 10f

* next stage: the filter
Xlpf VDD 0 pulse_b demod iblpf lpf
CLW pulse_b 0 20f

* bias input mirrors of the limiter and the slicer
XLIM iblim iblim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL ibslc ibslc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
