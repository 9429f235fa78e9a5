* Pohdem control logic

* The logic itself is rtl/pohdem_ctrl.sv, run by Icarus through ngspice's co-simulation. Its
* bridges stand at the logic's own boundary only: every pin passes a sky130_fd_sc_hd cell on
* the analog side, so the bridges see real edges and the chain sees real drivers.
.subckt pohdem_ctrl VDD VSS CLK ACQ DATA MODE ARM SYNC SDATA DCLK

* input buffers
xin_clk CLK VSS VSS VDD VDD clk_in sky130_fd_sc_hd__buf_2
xin_acq ACQ VSS VSS VDD VDD acq_in sky130_fd_sc_hd__buf_1
xin_data DATA VSS VSS VDD VDD data_in sky130_fd_sc_hd__buf_1
xin_mode MODE VSS VSS VDD VDD mode_in sky130_fd_sc_hd__buf_1

* Logic between its bridges. Each input bridge has one threshold: with a band, a crossing
* edge passes through an unknown state that Icarus counts as a second edge.
aadc [clk_in acq_in data_in mode_in] [clk_d acq_d data_d mode_d] pohdem_ctrl_in
alogic [clk_d acq_d data_d mode_d] [arm_d sync_d sdata_d dclk_d] pohdem_ctrl_logic
adac [arm_d sync_d sdata_d dclk_d] [arm_out sync_out sdata_out dclk_out] pohdem_ctrl_out
.model pohdem_ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model pohdem_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* output drivers
xout_arm arm_out VSS VSS VDD VDD ARM sky130_fd_sc_hd__buf_2
xout_sync sync_out VSS VSS VDD VDD SYNC sky130_fd_sc_hd__buf_2
xout_sdata sdata_out VSS VSS VDD VDD SDATA sky130_fd_sc_hd__buf_2
xout_dclk dclk_out VSS VSS VDD VDD DCLK sky130_fd_sc_hd__buf_2
.ends pohdem_ctrl

* signoff links the image built by make into each run folder
.model pohdem_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pohdem_ctrl.vvp"] delay=1e-10
