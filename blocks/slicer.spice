* Pohdem slicer

.subckt slicer VDD VSS IN OUT IB MODE ARM

* threshold mean, three RC sections of 1.65 Mohm with 5, 5 and 10 pF
* One section of 3.3 Mohm and 20 pF followed the first half of bit 0 by 2.2 mV at ff_hot.
* Three sections keep its 65 us main pole and meet a new level with zero slope.
XR1 IN r1 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR3 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR4 r3 r4 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR5 r4 r5 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR6 r5 mean1 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR7 mean1 r6 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR8 r6 r7 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR9 r7 r8 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR10 r8 r9 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR11 r9 r10 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR12 r10 mean2 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR13 mean2 r11 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR14 r11 r12 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR15 r12 r13 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR16 r13 r14 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR17 r14 r15 VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XR18 r15 thr VSS sky130_fd_pr__res_high_po_0p35 L=260.6 mult=1
XC1 mean1 VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2 mean2 VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC3 thr VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC4 thr VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

Xcomparator VDD VSS thr IN OUT IB allstot_comp

* wire-load estimates
Cw1 IN VSS 10f
Cw2 thr VSS 10f
Cw3 OUT VSS 5f
Cw4 mean1 VSS 5f
Cw5 mean2 VSS 5f
.ends slicer
