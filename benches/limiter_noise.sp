Limiter input-referred noise at rest

.include blocks/limiter.spice
.include blocks/doubler.spice

VDD VDD 0 {vdd}

* bias from the reference, as in the core
Xref0 VDD 0 ref_pb ib ibd spare_lpf spare_slc oa_ref

* IF source at rest through the receiver's 1 kohm
VIF src 0 dc 0 ac 1
RIF src in 1k

XLIM VDD 0 in out ib limiter

* next stage, and an estimate of the one-shot trigger input
XDBL VDD 0 out trig ibd doubler
CTRIG trig 0 20f

.control
set num_threads=1

* check that the comparator rests in its linear range
op
let vmid = v(vdd) / 2
let out_mv = 1000 * (v(out) - vmid)
let split_mv = 1000 * (v(out) - v(xlim.outn))
echo "rest_out_mv = $&out_mv"
echo "rest_split_mv = $&split_mv"

* density at the IF, with every device's contribution
noise v(out) vif lin 1 2meg 2meg 1
let gain = onoise_spectrum / inoise_spectrum
let noise_nv = 1e9 * inoise_spectrum
let source_nv = 1e9 * onoise_rif / gain
let own_nv = sqrt(noise_nv^2 - source_nv^2)
set gain_if = "$&gain"
echo "gain_if = $gain_if"
echo "noise_nv = $&noise_nv"
echo "source_nv = $&source_nv"
echo "own_nv = $&own_nv"
print all > contributions.txt

* whole output noise over the band
noise v(out) vif dec 20 100 10g
let out_rms_uv = 1e6 * onoise_total
set out_rms = "$&onoise_total"
echo "out_rms_uv = $&out_rms_uv"
setplot previous
wrdata spectrum.txt inoise_spectrum onoise_spectrum

* Noise bandwidth: the integral of |H|^2 over the gain at the IF squared. The model takes it
* with the density at the IF.
ac dec 50 100 10g
let h2 = mag(v(out))^2
let area = integ(h2)
let last = length(area) - 1
let noise_bw_mhz = area[last] / $gain_if^2 / 1e6
let peak_db = 10 * log10(vecmax(h2) / $gain_if^2)
echo "noise_bw_mhz = $&noise_bw_mhz"
echo "peak_over_if_db = $&peak_db"

* white density that gives the same output noise over that bandwidth
let white_nv = 1e9 * $out_rms / $gain_if / sqrt(noise_bw_mhz * 1e6)
echo "white_nv = $&white_nv"
.endc
.end
