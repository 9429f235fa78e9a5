v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=MODE}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=ARM}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=NB}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=MODEB}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=ARMB}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=VDDH}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=ND}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=MODEB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=MODE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MODE inverter, static pin} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=MODE}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=MODEB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {MODE inverter pull-up} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ARMB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=ARM}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {ARM inverter, driven by a kit buffer} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=ARM}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=ARMB}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {ARM inverter pull-up} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=IB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=MODE}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=NB}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {Passes the comparator's bias gate in mode 1; carries no DC current} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=NB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=MODEB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=IB}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {PMOS half of the bias switch} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 lab=NB}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=MODEB}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=VSS}
T {Grounds every holder mirror gate in mode 0} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M8 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 lab=MODEB}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l31 lab=VDDH}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 lab=VDD}
T {Header of the LVT PMOS mirrors: standard Vt, so they leak nothing in mode 0; about 5 mV drop at 5 uA} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M9 L=20 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l33 lab=PD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l36 lab=VSS}
T {Droop reference, 1/190 of the bias diode in W/L, about 30 nA; two 0.42 um fingers match the copies below} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M10 L=20 W=50.4 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l38 lab=PD}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l39 lab=PD}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l40 lab=VDD}
T {Droop diode, 120 fingers of 0.42/20: the 2-finger copies get 1/60, about 0.5 nA} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11 L=20 W=25.2 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=PD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=ND}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
T {Half of the droop reference for the NMOS side} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M12 L=20 W=26.88 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l45 lab=ND}
C {devices/lab_pin.sym} 480 600 0 0 {name=l46 lab=ND}
C {devices/lab_pin.sym} 520 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 600 0 1 {name=l48 lab=VSS}
T {NMOS droop diode, 64 fingers: 2/64 of 15 nA, sized 6 % low because the NMOS copy gains about 12 % at ff_hot} 440 650 0 0 0.2 0.2 {}
