Holders' and midpoint's loop phase margin, in ARM and in hold

* Each holder's loop is broken at its hold node: the node keeps its capacitor and the
* midpoint's gate, and reaches the feedback gate through 1 kH, closed at DC and open at
* the frequencies of the loop, while the test signal drives the feedback gate through 1 F.
* Demod sits at 0.67 V and 0.70 VDD, which span its range of 0.60 to 1.45 V. In hold the one-way device
* carries the droop current alone, as after ARM with demod steady at the holder's level.
.param low = 0.67
.param high = {0.70 * vdd}


VDD VDD 0 {vdd}
VDRV vdrv 0 {vdd}

* bias from the reference, MODE high, ARM high for bias a and low for bias h
Xref0 VDD 0 ref_pb0 ib1 ib2 ib3 ib_slc oa_ref
Xmode 0 0 0 vdrv vdrv mode sky130_fd_sc_hd__inv_2
Xarm_a 0 0 0 vdrv vdrv arm_a sky130_fd_sc_hd__inv_2
Xarm_h vdrv 0 0 vdrv vdrv arm_h sky130_fd_sc_hd__inv_2
Xbias_a VDD 0 ib_slc mode arm_a nb_a modeb_a armb_a vddh_a nd_a pd_a hold_bias
Xbias_h VDD 0 ib_slc mode arm_h nb_h modeb_h armb_h vddh_h nd_h pd_h hold_bias
Xcomp_ref VDD 0 thr_c in_c data_c ib_slc allstot_comp
VTC thr_c 0 {0.5 * vdd}
VINC in_c 0 {0.5 * vdd}

* demod levels
VLOW dlow 0 {low}
VHIGH dhigh 0 {high}

* holders: name, state (a = ARM, h = hold), level
.subckt peak_loop VDD VSS VDDH IN NB ND ARM ARMB MODE MODEB OUT FB AC
Xh VDD VSS VDDH IN FB NB ND ARM ARMB MODE MODEB OUT hold_peak
Lb OUT FB 1k
Cb FB AC 1
.ends
.subckt valley_loop VDD VSS VDDH IN NB PD ARM ARMB MODE MODEB OUT FB AC
Xh VDD VSS VDDH IN FB NB PD ARM ARMB MODE MODEB OUT hold_valley
Lb OUT FB 1k
Cb FB AC 1
.ends
VAC ac 0 dc 0 ac 1
Xpal VDD 0 vddh_a dlow nb_a nd_a arm_a armb_a mode modeb_a opal fpal ac peak_loop
Xpah VDD 0 vddh_a dhigh nb_a nd_a arm_a armb_a mode modeb_a opah fpah ac peak_loop
Xphl VDD 0 vddh_h dlow nb_h nd_h arm_h armb_h mode modeb_h ophl fphl ac peak_loop
Xphh VDD 0 vddh_h dhigh nb_h nd_h arm_h armb_h mode modeb_h ophh fphh ac peak_loop
Xval VDD 0 vddh_a dlow nb_a pd_a arm_a armb_a mode modeb_a oval fval ac valley_loop
Xvah VDD 0 vddh_a dhigh nb_a pd_a arm_a armb_a mode modeb_a ovah fvah ac valley_loop
Xvhl VDD 0 vddh_h dlow nb_h pd_h arm_h armb_h mode modeb_h ovhl fvhl ac valley_loop
Xvhh VDD 0 vddh_h dhigh nb_h pd_h arm_h armb_h mode modeb_h ovhh fvhh ac valley_loop

* the midpoint of each pair of holders, its own loop closed, as their gate load
Xmal VDD 0 vddh_a opal oval mal nb_a mal hold_mid
Xmah VDD 0 vddh_a opah ovah mah nb_a mah hold_mid
Xmhl VDD 0 vddh_h ophl ovhl mhl nb_h mhl hold_mid
Xmhh VDD 0 vddh_h ophh ovhh mhh nb_h mhh hold_mid

* the midpoint's own loop, broken at its output, between held levels 60 mV apart, loaded by
* the mux and a comparator's threshold gate
VPL pl 0 {low + 0.03}
VVL vl 0 {low - 0.03}
VPH ph 0 {high + 0.03}
VVH vh 0 {high - 0.03}
Xmidl VDD 0 vddh_h pl vl fml nb_h oml hold_mid
Xmidh VDD 0 vddh_h ph vh fmh nb_h omh hold_mid
Lml oml fml 1k
Cml fml ac 1
Lmh omh fmh 1k
Cmh fmh ac 1
Xmuxl VDD 0 thr_c oml mode modeb_h inpl thr_mux
Xmuxh VDD 0 thr_c omh mode modeb_h inph thr_mux
Xcl VDD 0 inpl dlow dcl ib_slc allstot_comp
Xch VDD 0 inph dhigh dch ib_slc allstot_comp

.control
set num_threads=1
op
* each holder's offset from demod at the operating point, in mV
let off_peak_arm_low = 1000 * (v(opal) - v(dlow))
let off_peak_hold_low = 1000 * (v(ophl) - v(dlow))
let off_valley_arm_low = 1000 * (v(oval) - v(dlow))
let off_valley_hold_low = 1000 * (v(ovhl) - v(dlow))
echo "off_peak_arm_low_mv = $&off_peak_arm_low"
echo "off_peak_hold_low_mv = $&off_peak_hold_low"
echo "off_valley_arm_low_mv = $&off_valley_arm_low"
echo "off_valley_hold_low_mv = $&off_valley_hold_low"

ac dec 40 10 1g
foreach loop pal pah phl phh val vah vhl vhh ml mh
  let gain = -v(o$loop) / v(f$loop)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let ugf = -1
  meas ac ugf when gain_db=0 fall=1
  if ugf > 0
    meas ac phase_ugf find phase at=$&ugf
    let pm = 180 + phase_ugf
    * fold into -180 to 180 degrees: the continuous phase may start a turn away
    let pm = pm - 360 * floor((pm + 180) / 360)
    let ugf_khz = ugf / 1000
    echo "pm_deg = $&pm"
    echo "pm_$loop = $&pm"
    echo "ugf_khz_$loop = $&ugf_khz"
  else
    echo "error: loop $loop has no unity-gain crossing"
  end
end
.endc
.end
