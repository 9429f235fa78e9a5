* Pohdem slicer

.subckt slicer VDD VSS IN OUT IB MODE ARM

* threshold mean, three RC sections of 1.65 Mohm with 5, 5 and 10 pF
* One section of 3.3 Mohm and 20 pF followed the first half of bit 0 by 2.2 mV at ff_hot.
* Three sections reach 63 % of a step in 75.0 us at tt (model bench) and meet a new level
* with zero slope.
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

* mode 1: peak and valley holders and their midpoint, unbiased in mode 0
Xbias VDD VSS IB MODE ARM nb modeb armb vddh nd pd hold_bias
Xpeak VDD VSS vddh IN peak nb nd ARM armb MODE modeb peak hold_peak
Xvalley VDD VSS vddh IN valley nb pd ARM armb MODE modeb valley hold_valley
Xmid VDD VSS vddh peak valley mid nb mid hold_mid

* threshold gate: the RC mean in mode 0, the midpoint in mode 1
Xmux VDD VSS thr mid MODE modeb inp thr_mux
Xcomparator VDD VSS inp IN OUT IB allstot_comp

* wire-load estimates
Cw1 IN VSS 10f
Cw2 thr VSS 10f
Cw3 OUT VSS 5f
Cw4 mean1 VSS 5f
Cw5 mean2 VSS 5f
Cw6 inp VSS 10f
Cw7 peak VSS 10f
Cw8 valley VSS 10f
Cw9 mid VSS 10f
Cw10 nb VSS 10f
Cw11 vddh VSS 10f
.ends slicer
