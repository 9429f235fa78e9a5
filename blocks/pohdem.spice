* Pohdem top level

* Analog chain. The mode-0 testbenches take this cell alone, because ngspice's co-simulation
* does not restart after a reset and their settling pieces reset between transients.
.subckt pohdem_analog VDD VSS IF_IN TRIM2 TRIM1 TRIM0 DATA MODE ARM
xlim VDD VSS IF_IN lim_out ib_lim limiter
xdbl VDD VSS lim_out trig ib_dbl doubler
xcore VDD VSS trig TRIM2 TRIM1 TRIM0 pulse_b ib_lim ib_dbl ib_lpf ib_slc oneshot_core
xlpf VDD VSS pulse_b demod ib_lpf lpf
xslc VDD VSS demod DATA ib_slc MODE ARM slicer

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
.ends pohdem_analog

* Whole IP: the analog chain and its control logic
.subckt pohdem VDD VSS IF_IN TRIM2 TRIM1 TRIM0 DATA MODE ACQ CLK SYNC SDATA DCLK
xchain VDD VSS IF_IN TRIM2 TRIM1 TRIM0 DATA MODE arm pohdem_analog
xctrl VDD VSS CLK ACQ DATA MODE arm SYNC SDATA DCLK pohdem_ctrl

* wire loads of the logic's nets, placed beside the slicer
cwire_arm arm VSS 30f
cwire_mode MODE VSS 20f
.ends pohdem
