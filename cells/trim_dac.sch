v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charging current DAC} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=TRIM2}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=TRIM0}
C {devices/opin.sym} -200 40 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MU_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {eight fixed PB units} 270 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MU_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as MU_1} 690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MU_3 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {same as MU_1} 1110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 0 {name=MU_4 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {same as MU_1} 1530 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 0 0 0 {name=MU_5 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same as MU_1} 1950 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=MU_6 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 290 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same as MU_1} 270 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 260 0 0 {name=MU_7 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 260 0 0 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 290 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as MU_1} 690 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MU_8 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l30 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {same as MU_1} 1110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 260 0 0 {name=MU0 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l34 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l35 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {one switched PB unit} 1530 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l37 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l38 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {series switch, drops a few mV} 1950 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 220 550 0 1 {name=l43 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 220 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {minimum inverter for the static pin} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l45 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 600 520 0 0 {name=l46 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 640 550 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum inverter for the static pin} 690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=MU1_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l50 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l51 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {two switched PB units} 1110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 520 0 0 {name=MU1_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l54 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l55 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {same as MU1_1} 1530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 520 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l57 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l58 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l59 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {same as MS0} 1950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 780 0 0 {name=l62 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 220 810 0 1 {name=l63 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 220 780 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {minimum inverter for the static pin} 270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 1 {name=l65 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 600 780 0 0 {name=l66 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 640 810 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {minimum inverter for the static pin} 690 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MU2_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l70 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l71 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {four switched PB units} 1110 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 780 0 0 {name=MU2_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 780 0 0 {name=l74 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l75 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {same as MU2_1} 1530 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 780 0 0 {name=MU2_3 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 750 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 780 0 0 {name=l78 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1900 810 0 1 {name=l79 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1900 780 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {same as MU2_1} 1950 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1040 0 0 {name=MU2_4 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l82 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l83 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {same as MU2_1} 270 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1040 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l85 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l86 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l87 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {same as MS0} 690 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1040 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l90 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l91 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {minimum inverter for the static pin} 1110 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1040 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1010 0 1 {name=l93 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=l94 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1040 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {minimum inverter for the static pin} 1530 1000 0 0 0.2 0.2 {}
