v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiter comparator} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -70 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=AVGP}
C {devices/ipin.sym} -200 -10 0 0 {name=p6 lab=AVGN}
C {devices/ipin.sym} -200 20 0 0 {name=p7 lab=REF}
C {devices/opin.sym} -200 50 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} -200 80 0 0 {name=p9 lab=OUTN}
C {devices/ipin.sym} -200 110 0 0 {name=p10 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {4 units, 7.2 uA tail} 290 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 0 0 0 {name=M1 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 780 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {6/0.5 low Vt for gm at the high common mode} 850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 0 0 0 {name=M2 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l9 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Matched to M1} 1410 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l14 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 180 200 0 0 {name=l15 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Low Vt diode for headroom at ss, L=1 for mirror accuracy} 290 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 200 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 230 0 1 {name=l18 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 740 200 0 0 {name=l19 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 780 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Matched to M3} 850 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 200 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l22 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l23 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Side a up into xa} 1410 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 430 0 1 {name=l26 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l27 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 220 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {Side b up into xb} 290 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 400 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 430 0 1 {name=l30 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 740 400 0 0 {name=l31 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 780 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {Side a into the NMOS mirror} 850 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 400 0 0 {name=M15 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l34 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l35 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Side b into the NMOS mirror} 1410 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M16 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l37 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 220 630 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l39 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 220 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {NMOS mirror diode, side a} 290 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 1 {name=l41 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 780 630 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 600 0 0 {name=l43 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 780 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {NMOS mirror diode, side b} 850 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 1 {name=l45 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1340 630 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l47 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Side b down from xa: xa carries the difference of the sides} 1410 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l49 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 220 830 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 800 0 0 {name=l51 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 220 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Side a down from xb} 290 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 800 0 0 {name=M10 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 1 {name=l53 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 830 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 800 0 0 {name=l55 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 780 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {Transimpedance inverter, 0.42/3 and 0.84/3: it rests at mid-supply without IF, where its class-A current stays near 3 uA at ff_hot, and its edges take about 10 ns} 850 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 800 0 0 {name=M11 L=3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l58 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l59 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M12 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l63 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Matched to M10 and M11} 290 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1000 0 0 {name=M13 L=3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l66 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l67 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1000 0 0 {name=R1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l69 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l70 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {1.1 Mohm: gain near 60 at rest, rails at full current} 1410 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1200 0 0 {name=R2 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l72 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l73 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {Matched to R1} 290 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1200 0 0 {name=M21 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l75 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l77 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {One unit, common-mode loop tail} 850 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1200 0 0 {name=M18 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l79 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l80 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l81 sig_type=std_logic lab=AVGP}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {Senses the output common mode on the averaging nodes, 4/2 to keep the loop offset small against VDD/2} 1410 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=M19 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l83 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l84 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l85 sig_type=std_logic lab=AVGN}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {Drains summed, so the difference cancels} 290 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1400 0 0 {name=M20 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1370 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1430 0 1 {name=l88 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l89 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {Two fingers matched to M18, compares with REF at VDD/2} 850 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1400 0 0 {name=M22 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1370 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 1430 0 1 {name=l92 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l93 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1340 1400 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {Common-mode diode} 1410 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=M23 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l96 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l97 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {Common-mode current into xa} 290 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1600 0 0 {name=M24 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1570 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1630 0 1 {name=l100 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l101 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 780 1600 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {Common-mode current into xb} 850 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1600 0 0 {name=M25 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1570 0 1 {name=l103 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1340 1630 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=l105 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1340 1600 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {Half unit, takes the standing common-mode current} 1410 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=M26 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l107 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l109 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {Half unit, matched to M25} 290 1760 0 0 0.2 0.2 {}
