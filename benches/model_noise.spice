* Limiter noise for the model

.include ../blocks/limiter.spice
.include ../blocks/doubler.spice

VDD VDD 0 {vdd}

* bias from the reference, as in the core
Xref0 VDD 0 ref_pb ib ibd spare_lpf spare_slc oa_ref

* IF source at rest through the receiver's 1 kohm, limiter loaded by the doubler and an
* estimate of the one-shot's trigger input
VIF src 0 dc 0 ac 1
RIF src in 1k
XLIM VDD 0 in out ib limiter
XDBL VDD 0 out trig ibd doubler
CTRIG trig 0 20f

.control
set num_threads=1

* input-referred density at the IF
noise v(out) vif lin 1 2meg 2meg 1
let gain = onoise_spectrum / inoise_spectrum
let noise_nv = 1e9 * inoise_spectrum
set gain_if = "$&gain"
echo "noise_nv = $&noise_nv"
setplot previous

* noise bandwidth: the integral of |H|^2 over the gain at the IF squared
ac dec 50 100 10g
let h2 = mag(v(out))^2
let area = integ(h2)
let last = length(area) - 1
let noise_bw_mhz = area[last] / $gain_if^2 / 1e6
echo "noise_bw_mhz = $&noise_bw_mhz"
.endc
