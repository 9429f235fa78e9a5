* Filter corner for the model

.include ../blocks/lpf.spice
.include ../blocks/slicer.spice

VDD VDD 0 {vdd}

* bias from the reference
Xref VDD 0 ref_pb iblim ibdbl iblpf ibslc oa_ref

* filter at the middle demod level, loaded by the slicer and its DATA load
VIN in 0 dc {0.6*vdd} ac 1
Xlpf VDD 0 in out iblpf lpf
Xslc VDD 0 out data ibslc 0 0 slicer
Xload data 0 0 VDD VDD data_b sky130_fd_sc_hd__inv_2

* the limiter's and the doubler's bias input mirrors
XLIM iblim iblim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDB ibdbl ibdbl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save in out
ac dec 50 1k 100meg
let gain = mag(v(out))
let g_dc = -1
let f_corner = -1
meas ac g_dc find gain at=1k
if g_dc > 0
  let g_corner = g_dc / sqrt(2)
  meas ac f_corner when gain=g_corner fall=1
end
if f_corner > 0
  let fc = f_corner / 1000
  echo "dc_gain = $&g_dc"
  echo "fc_khz = $&fc"
end
.endc
