v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Frequency doubler} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -200 -70 0 0 {name=p4 lab=TRIG}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Bias diode, one unit} 290 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 780 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Drives the RC and the gates} 850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=R1 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l13 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 200 230 0 1 {name=l14 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 180 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {200 kohm delay resistor} 290 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 200 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 1 {name=l16 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 760 230 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {About 0.18 pF: trigger width near 24 ns at tt} 850 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l18 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l20 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {Common-source stage; long L limits the current while rc crosses} 1410 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M4 L=1 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 430 0 1 {name=l23 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 180 400 0 0 {name=l24 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 220 400 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {Low Vt load puts the switching point near mid-supply, so both edges give equal widths} 290 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 1 {name=l26 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 780 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 400 0 0 {name=l28 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 780 400 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {Inverter} 850 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 400 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l31 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l32 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l34 sig_type=std_logic lab=dlr}
C {devices/lab_pin.sym} 220 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l36 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 220 600 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {Inverter, restores the delayed polarity} 290 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 600 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 630 0 1 {name=l39 sig_type=std_logic lab=dlr}
C {devices/lab_pin.sym} 740 600 0 0 {name=l40 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 780 600 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 1 {name=l42 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 1340 630 0 1 {name=l43 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l44 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {Passes dlb while IN is high} 1410 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l46 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 220 830 0 1 {name=l47 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 180 800 0 0 {name=l48 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 220 800 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 800 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 1 {name=l50 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 780 830 0 1 {name=l51 sig_type=std_logic lab=dlr}
C {devices/lab_pin.sym} 740 800 0 0 {name=l52 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 780 800 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {Passes dlr while IN is low} 850 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 800 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l54 sig_type=std_logic lab=dlr}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l55 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l56 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l58 sig_type=std_logic lab=pbd}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l60 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {One unit into the head diode} 290 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1000 0 0 {name=M14 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l63 sig_type=std_logic lab=pbd}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l64 sig_type=std_logic lab=pbd}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {Head diode, low Vt for headroom at 1.62 V} 850 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1000 0 0 {name=M15 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 970 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 1030 0 1 {name=l67 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l68 sig_type=std_logic lab=pbd}
C {devices/lab_pin.sym} 1340 1000 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {Head, one unit: bounds the input stage current when IN rests at mid-supply} 1410 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l70 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l71 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l72 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {Input stage pull-up} 290 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l74 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l75 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l76 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {Input stage pull-down} 850 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1200 0 0 {name=M18 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l78 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l80 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {Foot, one unit} 1410 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M19 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l82 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l84 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {Foot, second unit: twice the head, so IN at mid-supply pulls a low and the trip sits near the NMOS threshold} 290 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1400 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1370 0 1 {name=l86 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 780 1430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l88 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {Restores IN at full drive for the gates} 850 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1400 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1370 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 1430 0 1 {name=l91 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l92 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1340 1400 0 1 {name=l93 sig_type=std_logic lab=VDD}
