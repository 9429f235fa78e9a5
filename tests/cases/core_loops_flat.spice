* Flat core in the form of Magic's extraction, with a schematic cell after it
.subckt oneshot_core VDD VSS TRIG TRIM2 TRIM1 TRIM0 PULSE_B IB_LIM IB_DBL IB_LPF IB_SLC
X1 bg xamp_o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=5
X2 bg xamp_nb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X3 vth bg VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=20
X4 a bg VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=20
X5 bg xamp_cz sky130_fd_pr__cap_mim_m3_1 l=45 w=45
X6 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=20
X7 IB_LIM pb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=20
X8 pb xref_s VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X9 xamp_nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=20
Cw1 bg xamp_cz 1.78e-13
Cw2 VDD pb 2.1e-14
.ends
.subckt doubler VDD VSS IN TRIG IB
XM1 TRIG IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
