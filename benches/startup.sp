One-shot core start-up
.include blocks/oneshot_core.spice

.param tramp=1u
VDD VDD 0 PWL(0 0 {tramp} {vdd})
Xcore VDD 0 trig 0 VDD VDD pulse_b iblim ibdbl iblpf ibslc oneshot_core
RTG trig 0 2k
CLW pulse_b 0 20f

* bias loads, one input mirror per block
VMI iblim iblimd 0
XLIM iblimd iblimd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDB ibdbl ibdbl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLLP iblpf iblpf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSL ibslc ibslc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vmi) v(xcore.vth)
set ramps = ( 1u 1m )
set tiw = 0
set tvw = 0

foreach tr $ramps
  alterparam tramp=$tr
  reset

* simulate the ramp and 60 us beyond it
  let tend = $tr + 60u
  let tmax = $tr / 2000
  if tmax lt 20n
    let tmax = 20n
  end
  tran 1n $&tend 0 $&tmax

* take the final values over the last 10 us
  let tf0 = tend - 10u
  meas tran ifin avg i(vmi) from=$&tf0 to=$&tend
  meas tran vfin avg v(xcore.vth) from=$&tf0 to=$&tend

* find the last time outside the 5 % band
  let ibad = abs(i(vmi) - ifin) gt 0.05 * ifin
  let vbad = abs(v(xcore.vth) - vfin) gt 0.05 * vfin
  let ti = (vecmax(ibad * time) - $tr) * 1e6
  let tv = (vecmax(vbad * time) - $tr) * 1e6
  let ti = (ti + abs(ti)) / 2
  let tv = (tv + abs(tv)) / 2

* a reference that never starts or a threshold in a false state fails
  if ifin lt 1u
    let ti = 1000
  end
  if vfin lt 0.6
    let tv = 1000
  end
  if vfin gt 1.2
    let tv = 1000
  end
  echo "ramp $tr: iref $&ifin A after $&ti us, vth $&vfin V after $&tv us"

* keep the worse ramp
  let prev = $tiw
  let worst = (prev + ti + abs(prev - ti)) / 2
  set tiw = "$&worst"
  let prev = $tvw
  let worst = (prev + tv + abs(prev - tv)) / 2
  set tvw = "$&worst"
end

echo "t_iref_us = $tiw"
echo "t_vth_us = $tvw"
.endc
.end
