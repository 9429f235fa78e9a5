Limiter common-mode loop phase margin at rest

.include blocks/limiter.spice
.include blocks/doubler.spice

VDD VDD 0 {vdd}

* bias from the reference, as in the core
Xref0 VDD 0 ref_pb ib ibd spare_lpf spare_slc oa_ref

* IF source at rest
VIF src 0 dc 0 ac 0
RIF src in 1k

* loop broken after the averaging network; the inductors close it at DC
* Both sides are driven in phase, so the common-mode loop through XM18 to XM24 of the
* comparator is opened and the offset loop is not excited.
XCORE VDD 0 in out outn corrp corrn ib limiter_core
XAVG 0 out outn avgp avgn limiter_avg
LBP avgp corrp 1G
LBN avgn corrn 1G
CBP corrp injp 1
CBN corrn injn 1
VINJP injp 0 dc 0 ac 0.5
VINJN injn 0 dc 0 ac 0.5

* next stage
XDBL VDD 0 out trig ibd doubler
CTRIG trig 0 20f

.control
set num_threads=1
save avgp avgn corrp corrn out outn
op
print v(out) v(outn) v(avgp) v(avgn)

* loop gain and phase margin
ac dec 20 10 1g
let loop = -(v(avgp)+v(avgn))/(v(corrp)+v(corrn))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let loop_dc_db = -1000
let fc = -1
let ph_c = -1000
meas ac loop_dc_db find loop_db at=20
meas ac fc when loop_db=0 fall=1
meas ac ph_c find loop_ph at=fc
if loop_dc_db > 0 and fc > 0 and ph_c > -1000
  let pm = 180 + ph_c
  let fc_khz = fc/1000
  echo "cm_pm_deg = $&pm"
  echo "cm_loop_db = $&loop_dc_db"
  echo "cm_fc_khz = $&fc_khz"
end
.endc
.end
