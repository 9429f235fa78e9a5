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
T {Bias diode, two 4/2 fingers at 1.8 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {Tail, wide so it stays saturated with the inputs at 0.58 V} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M1 L=4 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {Input pair, large area for an offset sigma under 0.7 mV, L of 4 um because its drains swing apart and DIBL of a short pair shrinks the hysteresis} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M2 L=4 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {Matched to M1} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M3 L=4 W=11 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDD}
T {Diode load in strong inversion (W/L of 1/4 a finger), which keeps the switching sharp at ff 85 C and its mismatch small against the pair} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M4 L=4 W=11 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {Matched to M3} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=M15 L=4 W=14 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 520 270 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=VDD}
T {Cross-coupled load, 14/11 of the diode sets 12 to 15 mV of hysteresis over corners} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M16 L=4 W=14 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l29 lab=y}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 lab=VDD}
T {Matched to M15} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M7 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l33 lab=z}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l36 lab=VDD}
T {Output pull-up, copies the diode current of side y} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M8 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l37 lab=w}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l38 lab=x}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l40 lab=VDD}
T {Copies the diode current of side x} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=w}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=w}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VSS}
T {Mirror diode} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M10 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l45 lab=z}
C {devices/lab_pin.sym} 480 600 0 0 {name=l46 lab=w}
C {devices/lab_pin.sym} 520 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 600 0 1 {name=l48 lab=VSS}
T {Output pull-down, matched to M9} 440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l49 lab=zb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l50 lab=z}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l52 lab=VSS}
T {First inverter, small so the slow edge of z sees little load} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l53 lab=zb}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l54 lab=z}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l56 lab=VDD}
T {First inverter pull-up} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l58 lab=zb}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l60 lab=VSS}
T {Output inverter, drives one inv_2 gate} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l61 lab=OUT}
C {devices/lab_pin.sym} -20 900 0 0 {name=l62 lab=zb}
C {devices/lab_pin.sym} 20 870 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 1 {name=l64 lab=VDD}
T {Output inverter pull-up} -60 950 0 0 0.2 0.2 {}
