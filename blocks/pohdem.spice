* Pohdem top level

.subckt pohdem VDD VSS IF_IN TRIM2 TRIM1 TRIM0 DATA
xlim VDD VSS IF_IN lim_out ib_lim limiter
xdbl VDD VSS lim_out trig ib_dbl doubler
xcore VDD VSS trig TRIM2 TRIM1 TRIM0 pulse_b ib_lim ib_dbl ib_lpf ib_slc oneshot_core
xlpf VDD VSS pulse_b demod ib_lpf lpf
xslc VDD VSS demod DATA ib_slc slicer

* wire loads, estimated from a floorplan of about 500 um by 300 um
cwire_lim_out lim_out VSS 15f
cwire_trig trig VSS 10f
cwire_pulse_b pulse_b VSS 20f
cwire_demod demod VSS 20f
cwire_ib_lim ib_lim VSS 40f
cwire_ib_dbl ib_dbl VSS 30f
cwire_ib_lpf ib_lpf VSS 40f
cwire_ib_slc ib_slc VSS 40f
cwire_data DATA VSS 5f
.ends pohdem
