* Pohdem low-pass filter

* Sallen-Key network, third order, equal resistors
.subckt lpf_rc IN OUT N1 N2 N3 VSS
XR1 IN N1 VSS sky130_fd_pr__res_high_po_0p35 L=103.7 mult=1
XR2 N1 N2 VSS sky130_fd_pr__res_high_po_0p35 L=103.7 mult=1
XR3 N2 N3 VSS sky130_fd_pr__res_high_po_0p35 L=103.7 mult=1
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4 MF=1
XC2A N2 OUT sky130_fd_pr__cap_mim_m3_1 W=59.2 L=59.2 MF=1
XC2B N2 OUT sky130_fd_pr__cap_mim_m3_1 W=59.2 L=59.2 MF=1
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1
.ends lpf_rc

.subckt lpf VDD VSS IN OUT IB
Xnetwork IN OUT sk1 sk2 sk3 VSS lpf_rc
Xamp VDD VSS sk3 OUT OUT IB opamp_lpf

* wire-load estimates
Cw1 sk3 VSS 5f
Cw2 OUT VSS 10f
.ends lpf
