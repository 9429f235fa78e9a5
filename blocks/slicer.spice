* Pohdem slicer

.subckt slicer VDD VSS IN OUT IB

* threshold mean, 3.3 Mohm and 20 pF
XR1 IN r1 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR3 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR4 r3 r4 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR5 r4 r5 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR6 r5 r6 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR7 r6 r7 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR8 r7 r8 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR9 r8 r9 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR10 r9 r10 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR11 r10 r11 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR12 r11 thr VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XC1 thr VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2 thr VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC3 thr VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC4 thr VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

Xcomparator VDD VSS thr IN OUT IB allstot_comp

* wire-load estimates
Cw1 IN VSS 10f
Cw2 thr VSS 10f
Cw3 OUT VSS 5f
.ends slicer
