One-shot core start-up
.include blocks/oneshot_core.spice

* The operating-point analysis sees the DC value, the transient the ramp from 0 V
.param tramp=1u guess=1
VDD VDD 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc oneshot_core
RTG trig 0 2k
CLW pulse_b 0 20f

* bias loads, one input mirror per block
VMI iblim iblimd 0
XLIM iblimd iblimd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDB ibdbl ibdbl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLLP iblpf iblpf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL ibslc ibslc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Guesses for the intended state: reference on, PMOS mirror gates a threshold below VDD,
* Vth near 0.9 V. They are set to 0 V for the ramps, which start from a dead supply.
.nodeset v(xcore.vth)={0.9 * guess} v(xcore.pb)={(vdd - 0.7) * guess}

.control
set num_threads=1

* solve the intended operating point at the full supply
op
let i_op = i(vmi)
let v_op = v(xcore.vth)
echo "operating point: iref $&i_op A, vth $&v_op V"
if i_op < 1u or v_op < 0.6 or v_op > 1.2
  echo "the operating point is not the intended state: no figures"
  quit
end
set i_op = "$&i_op"
set v_op = "$&v_op"

alterparam guess = 0
save i(vmi) v(xcore.vth)
set t_iref_worst = 0
set t_vth_worst = 0

foreach ramp 1u 1m
  alterparam tramp = $ramp
  reset

* simulate the ramp and 60 us beyond it
  let node = $ramp + 60u
  set t_end = "$&node"
  let node = $ramp / 2000
  if node < 20n
    let node = 20n
  end
  set t_max = "$&node"
  tran 1n $t_end 0 $t_max

* final values over the last 10 us, under this ramp's own names
  let t_from = $t_end - 10u
  meas tran i_final_$ramp avg i(vmi) from=$&t_from to=$t_end
  meas tran v_final_$ramp avg v(xcore.vth) from=$&t_from to=$t_end
  let i_final = i_final_$ramp
  let v_final = v_final_$ramp

* last time outside 5 % of the final value, from the end of the ramp
  let i_out = abs(i(vmi) - i_final) gt 0.05 * i_final
  let v_out = abs(v(xcore.vth) - v_final) gt 0.05 * v_final
  let t_iref = (vecmax(i_out * time) - $ramp) * 1e6
  let t_vth = (vecmax(v_out * time) - $ramp) * 1e6
  let t_iref = (t_iref + abs(t_iref)) / 2
  let t_vth = (t_vth + abs(t_vth)) / 2

* a run that ends more than 2 % from the intended state never started
  let i_off = abs(i_final - $i_op) / $i_op
  let v_off = abs(v_final - $v_op) / $v_op
  if i_off > 0.02 or v_off > 0.02
    let t_iref = 1000
    let t_vth = 1000
  end
  let i_off_pct = 100 * i_off
  let v_off_pct = 100 * v_off
  echo "ramp $ramp: iref $&i_final A ($&i_off_pct % from the operating point) after $&t_iref us, vth $&v_final V ($&v_off_pct %) after $&t_vth us"

* keep the worse ramp
  let worst = ($t_iref_worst + t_iref + abs($t_iref_worst - t_iref)) / 2
  set t_iref_worst = "$&worst"
  let worst = ($t_vth_worst + t_vth + abs($t_vth_worst - t_vth)) / 2
  set t_vth_worst = "$&worst"
end

echo "t_iref_us = $t_iref_worst"
echo "t_vth_us = $t_vth_worst"
.endc
.end
