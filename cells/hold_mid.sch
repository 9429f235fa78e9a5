v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VDDH}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=PEAK}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VALLEY}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=FB}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=NB}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ta}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Tail of the peak pair, about 0.3 uA; large so the two tails match and weight peak and valley alike} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=8 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=tb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {Tail of the valley pair, matched to M1} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=PEAK}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=ta}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {Peak input, gate only on the hold node} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=m}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=FB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=ta}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {Feedback of the peak pair} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M5 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=VALLEY}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=tb}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {Valley input, gate only on the hold node} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M6 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=m}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=FB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=tb}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {Feedback of the valley pair; the output settles at the mean of the two inputs} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=M7 L=12 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 lab=VDDH}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=m}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 lab=m}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=VDD}
T {Mirror diode, large for an offset sigma near 0.75 mV} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M8 L=12 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l29 lab=VDDH}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 lab=m}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l31 lab=x}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 lab=VDD}
T {Mirror output, matched to M7} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M9 L=2 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l33 lab=VDDH}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l35 lab=MID}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l36 lab=VDD}
T {Output stage, sized for about 0.2 mV of systematic offset at 1 uA} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10 L=2 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l37 lab=MID}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l40 lab=VSS}
T {Output sink, 1 uA: sets gm of M9 against the comparator gate (about 4.4 pF) and 0.2 V/us of fall} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R1 L=320 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 0 630 0 0 {name=l42 lab=cz}
C {devices/lab_pin.sym} -20 600 0 0 {name=l43 lab=VSS}
T {Nulling resistor, L = 320: its left-half-plane zero lies under the crossover, 70 to 98 degrees of margin; L = 130 left 31 to 35} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C1 model=cap_mim_m3_1 W=52 L=52 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l44 lab=cz}
C {devices/lab_pin.sym} 500 630 0 0 {name=l45 lab=MID}
T {Miller capacitor, about 5.5 pF for 0.35 MHz of crossover with the gate load} 440 650 0 0 0.2 0.2 {}
