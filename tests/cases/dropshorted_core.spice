* test core, extracted
.subckt core VDD VSS IN OUT
* shorted nfet dummy
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
* diode-connected nfet
X1 OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
* end dummy sharing its drain with OUT
X2 OUT VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=20
* shorted pnp and a diode-connected one
X3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
* shorted resistor, then a working one
X5 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=32
X6 IN OUT VSS sky130_fd_pr__res_high_po_0p69 l=32
* shorted pfet on a continuation line
X7 VDD VDD VDD
+ VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20
C0 IN OUT 1.2e-15
C1 OUT OUT 2e-16
C2 IN VSS 3.4e-15
.ends core
