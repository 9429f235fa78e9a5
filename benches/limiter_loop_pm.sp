Limiter offset loop phase margin at rest

.include blocks/limiter.spice
.include blocks/doubler.spice

VDD VDD 0 {vdd}

* bias from the reference, as in the core
Xref0 VDD 0 ref_pb ib ibd spare_lpf spare_slc oa_ref

* IF source at rest
VIF src 0 dc 0 ac 0
RIF src in 1k

* loop broken after the averaging network; the inductors close it at DC
XCORE VDD 0 in out outn corrp corrn ib limiter_core
XAVG 0 out outn avgp avgn limiter_avg
LBP avgp corrp 1G
LBN avgn corrn 1G
CBP corrp injp 1
CBN corrn injn 1
VINJP injp 0 dc 0 ac 0.5
VINJN injn 0 dc 0 ac 0.5 180

* next stage
XDBL VDD 0 out trig ibd doubler
CTRIG trig 0 20f

.control
set num_threads=1
save avgp avgn corrp corrn out outn xcore.gp xcore.gn
op
print v(out) v(outn) v(avgp) v(avgn)

* loop gain and phase margin
ac dec 20 10 1g
let loop = -(v(avgp)-v(avgn))/(v(corrp)-v(corrn))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=20
meas ac fc when loop_db=0 fall=1
meas ac ph_c find loop_ph at=fc
let pm = 180 + ph_c
echo "pm_deg = $&pm"
echo "loop_rest = $&loop_dc_db"
let fc_khz = fc/1000
echo "fc_khz = $&fc_khz"

* single-ended gain from the first gates to OUT with the loop open
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vif[acmag] = 1
ac dec 20 1e5 1e9
let a0 = mag(v(out)/(v(xcore.gp)-v(xcore.gn)))
meas ac a0_2m find a0 at=2e6
echo "a0 = $&a0_2m"
.endc
.end
