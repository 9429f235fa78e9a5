* One-shot core

.subckt oneshot_core VDD VSS TRIG TRIM2 TRIM1 TRIM0 PULSE_B IB_LIM IB_DBL IB_LPF IB_SLC

* reference and threshold
Xref VDD VSS pb IB_LIM IB_DBL IB_LPF IB_SLC oa_ref
Xthr VDD VSS bg pb a b vth vth_gen
Xamp VDD VSS b a bg pb opamp_vth

* ramp, comparator and latch
Xdac VDD VSS pb TRIM2 TRIM1 TRIM0 ramp trim_dac
Xcmp VDD VSS ramp vth rst pb os_comp
Xlat VDD VSS TRIG rst ramp PULSE_B os_latch
XCR ramp VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35 MF=1

.ends
