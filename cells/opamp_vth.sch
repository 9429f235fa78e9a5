v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold op-amp} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MBP_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {two PB units into the local NMOS bias} 270 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MBP_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as MBP_1} 690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MBN L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {local NMOS bias diode} 1110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MT_1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {tail, two units of MBN} 1530 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MT_2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as MT_1} 1950 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=MI1_1 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l21 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 290 0 1 {name=l23 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 220 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {NMOS-lvt pair at VEB itself, weak inversion; four 12/5 units a side, ABBA, for 0.4 mV sigma} 270 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 260 0 0 {name=MI1_2 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l25 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 600 260 0 0 {name=l26 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 640 290 0 1 {name=l27 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 640 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same as MI1_1} 690 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 260 0 0 {name=MI1_3 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l29 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l30 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l31 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same as MI1_1} 1110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 260 0 0 {name=MI1_4 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l33 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l34 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l35 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {same as MI1_1} 1530 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 260 0 0 {name=MI2_1 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l37 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l38 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l39 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {same unit as MI1_1} 1950 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=MI2_2 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l41 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 550 0 1 {name=l43 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 220 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {same as MI2_1} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 520 0 0 {name=MI2_3 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l45 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 600 520 0 0 {name=l46 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 640 550 0 1 {name=l47 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 640 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {same as MI2_1} 690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 520 0 0 {name=MI2_4 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l49 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l50 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l51 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {same as MI2_1} 1110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 520 0 0 {name=ML1_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l54 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l55 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {long load, low gm/I, so its mismatch adds little; ABBA} 1530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 520 0 0 {name=ML1_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l58 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l59 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {same as ML1_1} 1950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 780 0 0 {name=ML2_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 780 0 0 {name=l62 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 810 0 1 {name=l63 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 220 780 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {same unit as ML1_1} 270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 780 0 0 {name=ML2_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 780 0 0 {name=l66 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 640 810 0 1 {name=l67 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 640 780 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {same as ML2_1} 690 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MQ L=5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l70 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l71 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {second stage, short enough to keep its pole above the loop crossover} 1110 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 780 0 0 {name=MK_1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 0 1 {name=l73 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1440 780 0 0 {name=l74 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {second-stage sink, eight units of MBN} 1530 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 780 0 0 {name=MK_2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 750 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1860 780 0 0 {name=l78 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1900 810 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 780 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {same as MK_1} 1950 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MK_3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l81 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l82 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {same as MK_1} 270 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=MK_4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l86 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {same as MK_1} 690 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MK_5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l90 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {same as MK_1} 1110 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1040 0 0 {name=MK_6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1010 0 1 {name=l93 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=l94 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1040 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {same as MK_1} 1530 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1040 0 0 {name=MK_7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1010 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1860 1040 0 0 {name=l98 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1040 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {same as MK_1} 1950 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MK_8 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l101 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l102 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {same as MK_1} 270 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1300 0 0 {name=CC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l106 sig_type=std_logic lab=CZ}
T {Miller capacitor, about 4 pF for 350 kHz crossover} 690 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 1300 0 0 {name=RZ_1 L=32 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l107 sig_type=std_logic lab=RZ1}
C {devices/lab_pin.sym} 1040 1330 0 1 {name=l108 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {zero-nulling resistor, three segments of the threshold unit} 1110 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1460 1300 0 0 {name=RZ_2 L=32 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l110 sig_type=std_logic lab=RZ2}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l111 sig_type=std_logic lab=RZ1}
C {devices/lab_pin.sym} 1440 1300 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {same as RZ_1} 1530 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1880 1300 0 0 {name=RZ_3 L=32 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 1270 0 1 {name=l113 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1880 1330 0 1 {name=l114 sig_type=std_logic lab=RZ2}
C {devices/lab_pin.sym} 1860 1300 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {same as RZ_1} 1950 1260 0 0 0.2 0.2 {}
