v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=THR}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=MID}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=MODE}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=MODEB}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=INP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=THR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=MODEB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Mode 0 path from the RC mean, LVT so it conducts at 0.9 V with 1.62 V of supply} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=INP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=MODE}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=THR}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {PMOS half of the mode-0 path} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=MID}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=MODE}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=t}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {Mode 1 path from the midpoint, first half} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=t}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=MODEB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=MID}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {PMOS of the first half} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=t}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=MODE}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=INP}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {Second half: with t at VSS in mode 0 only this NMOS leaks into INP, about 20 pA at ff_hot} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=INP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=MODEB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=t}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {PMOS of the second half, its gate 0.7 V above its source when off} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 lab=t}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=MODEB}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=VSS}
T {Grounds t in mode 0, so no LVT PMOS sits at zero gate voltage across INP} 440 350 0 0 0.2 0.2 {}
