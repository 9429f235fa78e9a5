v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Bias diode, two 4/2 fingers at 1.8 uA: moderate inversion, so the tail keeps a low saturation voltage} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {Tail, 4x the diode (7.2 uA), about 0.1 V across it at the lowest input} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M1 L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {Input pair, LVT in weak inversion so the inputs work down to 0.58 V at ss -40 C} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M2 L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {Matched to M1} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l17 lab=d1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=d1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDD}
T {Mirror load, LVT for headroom at 1.62 V, L of 1 um for matching} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l21 lab=d2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {Matched to M3} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=M6 L=1 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=d2}
C {devices/lab_pin.sym} 520 270 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=VDD}
T {Output stage, 10x of the load so its current matches the sink with no systematic offset} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M7 L=2 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 lab=VSS}
T {Output sink, 20x of the diode, sets gm of M6 for the second pole} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l33 lab=d2}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l34 lab=zc}
T {Miller capacitor, 0.8 pF for about 12 MHz of loop crossover in the filter} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 300 0 0 {name=R1 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l35 lab=zc}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l36 lab=OUT}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l37 lab=VSS}
T {Nulling resistor, near 1/gm of M6, moves the right-half-plane zero away} 1940 350 0 0 0.2 0.2 {}
