* Pohdem limiter

* The offset loop is split at the averaging nodes so that the loop-gain bench can
* open it there. limiter joins the two halves.

* coupling, gain chain and comparator
.subckt limiter_core VDD VSS IN OUT OUTN AVGP AVGN IB

* input coupling and gate bias
* Each bias resistor is split with 5 pF at its middle. A 500 mV IF drives about 1 uA at
* 2 MHz into a single 450 kohm, which put 40 mV of ripple on vcm through its own 2 pF.
XCC1 IN gp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCC2 VSS gn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XRB1 gp bp VSS sky130_fd_pr__res_high_po_0p35 L=225 mult=1 m=1
XRB2 bp vcm VSS sky130_fd_pr__res_high_po_0p35 L=225 mult=1 m=1
XCB1 bp VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XRB3 gn bn VSS sky130_fd_pr__res_high_po_0p35 L=225 mult=1 m=1
XRB4 bn vcm VSS sky130_fd_pr__res_high_po_0p35 L=225 mult=1 m=1
XCB2 bn VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* gate bias reference at 0.55 of the supply
XRV1 VDD vcm VSS sky130_fd_pr__res_high_po_0p35 L=405 mult=1 m=1
XRV2 vcm VSS VSS sky130_fd_pr__res_high_po_0p35 L=495 mult=1 m=1
XCV vcm VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* output common-mode reference at half the supply
* Rail-to-rail complementary outputs average VDD/2 while they switch, so the common-mode
* loop is referred to VDD/2 from equal units and stays in its range with or without IF.
XRM1 VDD vm1 VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRM2 vm1 vmid VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRM3 vmid vm2 VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRM4 vm2 VSS VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XCM vmid VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1

* gain chain
X1 VDD VSS gp gn AVGP AVGN s1p s1n IB lim_first
X2 VDD VSS s1p s1n s2p s2n IB lim_stage
X3 VDD VSS s2p s2n s3p s3n IB lim_stage
X4 VDD VSS s3p s3n AVGP AVGN vmid OUT OUTN IB lim_comp

* wire-load estimates
CW1 s1p VSS 3f
CW2 s1n VSS 3f
CW3 s2p VSS 3f
CW4 s2n VSS 3f
CW5 s3p VSS 3f
CW6 s3n VSS 3f
CW7 OUT VSS 5f
CW8 OUTN VSS 5f
CW9 AVGP VSS 5f
CW10 AVGN VSS 5f
.ends limiter_core

* averaging of the complementary outputs
* Keep about 1.7 Mohm with 40 pF a side. A line twice as long with half the capacitance
* keeps the corner but its distributed capacitance costs about 30 degrees of loop phase at ss_cold.
.subckt limiter_avg VSS OUT OUTN AVGP AVGN
XRA1 OUT ap1 VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRA2 ap1 ap2 VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRA3 ap2 ap3 VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRA4 ap3 AVGP VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XCA1 AVGP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA2 AVGP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA3 AVGP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA4 AVGP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA5 AVGP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA6 AVGP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA7 AVGP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA8 AVGP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XRA5 OUTN an1 VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRA6 an1 an2 VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRA7 an2 an3 VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XRA8 an3 AVGN VSS sky130_fd_pr__res_high_po_0p35 L=450 mult=1 m=1
XCA9 AVGN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA10 AVGN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA11 AVGN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA12 AVGN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA13 AVGN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA14 AVGN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA15 AVGN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCA16 AVGN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
.ends limiter_avg

* limiter block
.subckt limiter VDD VSS IN OUT IB
XCORE VDD VSS IN OUT outn avgp avgn IB limiter_core
XAVG VSS OUT outn avgp avgn limiter_avg
.ends limiter
