v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VDDH}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=FB}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=NB}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=ARM}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=ARMB}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=MODE}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=MODEB}
C {devices/opin.sym} -400 40 0 0 {name=p12 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Tail, 0.44 of the bias diode's W/L, about 0.8 uA: 8 uA of one-way current at full input, 0.7 V/us on the hold capacitor} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {Input pair on demod, LVT for inputs down to 0.6 V; small W/L keeps gm/I low for phase margin} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {Feedback side of the pair, gate on the hold node} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VDDH}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=a}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {Diode of the demod side, LVT for headroom at 1.62 V} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=VDDH}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDD}
T {Diode of the hold side, matched to M4} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=VDDH}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=na}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {Copies the demod-side current into the NMOS diode} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 L=2 W=2.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 lab=na}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=na}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 lab=VSS}
T {NMOS diode of the demod-side current, five units of 0.5/2: L = 4 put its pole low enough to leave 55 degrees in ARM} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l29 lab=VDDH}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l31 lab=e}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 lab=VDD}
T {Pushes the hold-side current into e} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M9 L=2 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l33 lab=e}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l34 lab=na}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l36 lab=VSS}
T {Pulls 0.8 of the demod current out of e, always} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l37 lab=e1}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l38 lab=na}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l40 lab=VSS}
T {The last 0.2 of the demod current, in hold only: in ARM e carries 0.1 of the tail at balance for the phase margin} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=e}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=ARMB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=e1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VSS}
T {Switches M10 out in ARM} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l45 lab=e}
C {devices/lab_pin.sym} 480 600 0 0 {name=l46 lab=e}
C {devices/lab_pin.sym} 520 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 600 0 1 {name=l48 lab=VSS}
T {Diode of the one-way device, standard Vt to match it} 440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M13 L=1 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 980 600 0 0 {name=l50 lab=e}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l52 lab=VSS}
T {One-way device, ten units of M12 (8 uA at full input): long standard-Vt NMOS, about 60 pA off at ff_hot with its gate at VSS; five units took up to 1.6 us to come within 5 mV of a 70 mV step} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=M14 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l53 lab=VDDH}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l55 lab=d}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l56 lab=VDD}
T {Pushes the hold-side current into d} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M15 L=2 W=2.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l57 lab=d1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l58 lab=na}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l60 lab=VSS}
T {Pulls 1.0 of the demod current out of d in ARM: the one-way and the reset device then carry about 0.3 uA each at balance; 1.2 drew 0.34 to 0.39 uA more in ARM, and up to 10.18 uA for the whole set at ff_hot under mismatch} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l61 lab=d}
C {devices/lab_pin.sym} -20 900 0 0 {name=l62 lab=ARM}
C {devices/lab_pin.sym} 20 930 0 1 {name=l63 lab=d1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l64 lab=VSS}
T {Switches M15 in with ARM, so no current flows from the clamped d in hold} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M17 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 480 900 0 0 {name=l66 lab=d}
C {devices/lab_pin.sym} 520 930 0 1 {name=l67 lab=d}
C {devices/lab_pin.sym} 520 900 0 1 {name=l68 lab=VDD}
T {Diode of the reset device} 440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M18 L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 980 900 0 0 {name=l70 lab=d}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l72 lab=VDD}
T {Reset device, five units of M17: pulls the hold node up toward demod in ARM only} 940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l73 lab=e}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l74 lab=MODEB}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l76 lab=VSS}
T {Holds the one-way gate at VSS in mode 0} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l78 lab=ARM}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l79 lab=d}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l80 lab=VDD}
T {Holds the reset gate at VDD in hold} 1940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=MODE}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l83 lab=d}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 lab=VDD}
T {Holds the reset gate at VDD in mode 0} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M22 L=20 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l86 lab=PD}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l88 lab=VDD}
T {Droop source, 1/60 of the 30 nA reference: 0.5 nA, 0.05 mV/us on 10 pF} 440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C1 model=cap_mim_m3_1 W=74 L=74 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l89 lab=OUT}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l90 lab=VSS}
T {Hold capacitor, about 10 pF: the loop's only high-impedance node} 940 1250 0 0 0.2 0.2 {}
