v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oguey-Aebischer current reference} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -200 -120 0 0 {name=p3 lab=PB}
C {devices/opin.sym} -200 -80 0 0 {name=p4 lab=IB_LIM}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=IB_DBL}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=IB_LPF}
C {devices/opin.sym} -200 40 0 0 {name=p7 lab=IB_SLC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP1_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {PB unit 3/20: long L holds gm/I near 4 /V for about 0.6 % current match a unit; four units in the diode} 270 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MP1_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as MP1_1} 690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP1_3 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {same as MP1_1} 1110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 0 {name=MP1_4 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {same as MP1_1} 1530 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 0 0 0 {name=MP2_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {four units into MN1, as MP1 into MN2} 1950 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=MP2_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 290 0 1 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same as MP2_1} 270 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 260 0 0 {name=MP2_3 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 260 0 0 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 290 0 1 {name=l27 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 640 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as MP2_1} 690 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MP2_4 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l30 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l31 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {same as MP2_1} 1110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 260 0 0 {name=MP3_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l34 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l35 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {four units into the MN4 diode} 1530 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 260 0 0 {name=MP3_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l38 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l39 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {same as MP3_1} 1950 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 520 0 0 {name=MP3_3 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 550 0 1 {name=l43 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 220 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {same as MP3_1} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 520 0 0 {name=MP3_4 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 520 0 0 {name=l46 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 550 0 1 {name=l47 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 640 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {same as MP3_1} 690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MC1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l49 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l50 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l51 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {cascode keeps MN1 drain fixed against supply} 1110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=MN1_1 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l53 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l54 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {weak inversion, two 32/1 units (64 um2) at the current density that sets Iu near 0.9 uA} 1530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 0 {name=MN1_2 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l57 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l58 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {same as MN1_1} 1950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MC2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l61 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 180 780 0 0 {name=l62 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 220 810 0 1 {name=l63 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 220 780 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {cascode keeps MN2 drain fixed against supply} 270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=MN2_1 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 1 {name=l65 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 780 0 0 {name=l66 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 640 810 0 1 {name=l67 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 640 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {sixteen units against two of MN1 give K = 8, interdigitated with MN1} 690 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MN2_2 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l69 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l70 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l71 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1110 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 780 0 0 {name=MN2_3 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 0 1 {name=l73 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1440 780 0 0 {name=l74 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l75 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1530 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 780 0 0 {name=MN2_4 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 750 0 1 {name=l77 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1860 780 0 0 {name=l78 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1900 810 0 1 {name=l79 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1900 780 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1950 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MN2_5 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l81 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l82 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l83 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {same as MN2_1} 270 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=MN2_6 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l85 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l86 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l87 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {same as MN2_1} 690 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MN2_7 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l89 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l90 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l91 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1110 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1040 0 0 {name=MN2_8 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1010 0 1 {name=l93 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=l94 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l95 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 1040 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1530 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1040 0 0 {name=MN2_9 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1010 0 1 {name=l97 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1860 1040 0 0 {name=l98 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=l99 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1900 1040 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1950 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MN2_10 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l101 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l102 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l103 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {same as MN2_1} 270 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=MN2_11 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l105 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l106 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 640 1330 0 1 {name=l107 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 640 1300 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {same as MN2_1} 690 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MN2_12 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l109 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l110 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l111 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1110 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1300 0 0 {name=MN2_13 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1270 0 1 {name=l113 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1440 1300 0 0 {name=l114 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1480 1330 0 1 {name=l115 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 1300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1530 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1300 0 0 {name=MN2_14 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1270 0 1 {name=l117 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1860 1300 0 0 {name=l118 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1900 1330 0 1 {name=l119 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1900 1300 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {same as MN2_1} 1950 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MN2_15 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l121 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l122 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l123 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {same as MN2_1} 270 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1560 0 0 {name=MN2_16 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1530 0 1 {name=l125 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 1560 0 0 {name=l126 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 640 1590 0 1 {name=l127 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 640 1560 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {same as MN2_1} 690 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=MN3_1 L=5 W=0.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l129 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l130 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {triode device in place of the resistor; four 0.95/5 slices keep the narrow-width Vt that sets the +0.15 %/K} 1110 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1560 0 0 {name=MN3_2 L=5 W=0.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1530 0 1 {name=l133 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1440 1560 0 0 {name=l134 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1480 1590 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1560 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {same as MN3_1} 1530 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1560 0 0 {name=MN3_3 L=5 W=0.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1530 0 1 {name=l137 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1860 1560 0 0 {name=l138 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1900 1590 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1560 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {same as MN3_1} 1950 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1820 0 0 {name=MN3_4 L=5 W=0.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l141 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l142 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1820 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {same as MN3_1} 270 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1820 0 0 {name=MN4_1 L=10 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1790 0 1 {name=l145 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 600 1820 0 0 {name=l146 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 640 1850 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1820 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {strong inversion diode that biases the gate of MN3, four slices} 690 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1820 0 0 {name=MN4_2 L=10 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l149 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l150 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1060 1850 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1820 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {same as MN4_1} 1110 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1820 0 0 {name=MN4_3 L=10 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1790 0 1 {name=l153 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1440 1820 0 0 {name=l154 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1480 1850 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1820 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {same as MN4_1} 1530 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1820 0 0 {name=MN4_4 L=10 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1790 0 1 {name=l157 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1860 1820 0 0 {name=l158 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1900 1850 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1820 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {same as MN4_1} 1950 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=MS4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2110 0 1 {name=l163 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 2080 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {start-up pull-up, two long devices keep it near 0.1 uA} 270 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2080 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2050 0 1 {name=l165 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 600 2080 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 2110 0 1 {name=l167 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 640 2080 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {same as MS4} 690 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2080 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l169 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l170 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1060 2110 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2080 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {sinks many times the pull-up once the loop runs} 1110 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2080 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2050 0 1 {name=l173 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1440 2080 0 0 {name=l174 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1480 2110 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 2080 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {start-up device: pulls PB down until H turns the cascodes on} 1530 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2080 0 0 {name=MOLIM_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 2050 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 2080 0 0 {name=l178 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1900 2110 0 1 {name=l179 sig_type=std_logic lab=IB_LIM}
C {devices/lab_pin.sym} 1900 2080 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {two PB units per output} 1950 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2340 0 0 {name=MOLIM_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 2340 0 0 {name=l182 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l183 sig_type=std_logic lab=IB_LIM}
C {devices/lab_pin.sym} 220 2340 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {same as MOLIM_1} 270 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2340 0 0 {name=MODBL_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 2310 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 2340 0 0 {name=l186 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 2370 0 1 {name=l187 sig_type=std_logic lab=IB_DBL}
C {devices/lab_pin.sym} 640 2340 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {two PB units per output} 690 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2340 0 0 {name=MODBL_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2310 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l190 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l191 sig_type=std_logic lab=IB_DBL}
C {devices/lab_pin.sym} 1060 2340 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {same as MODBL_1} 1110 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2340 0 0 {name=MOLPF_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 2310 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 2340 0 0 {name=l194 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 2370 0 1 {name=l195 sig_type=std_logic lab=IB_LPF}
C {devices/lab_pin.sym} 1480 2340 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {two PB units per output} 1530 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2340 0 0 {name=MOLPF_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 2310 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 2340 0 0 {name=l198 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1900 2370 0 1 {name=l199 sig_type=std_logic lab=IB_LPF}
C {devices/lab_pin.sym} 1900 2340 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {same as MOLPF_1} 1950 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2600 0 0 {name=MOSLC_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l202 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l203 sig_type=std_logic lab=IB_SLC}
C {devices/lab_pin.sym} 220 2600 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {two PB units per output} 270 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2600 0 0 {name=MOSLC_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 2570 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 2600 0 0 {name=l206 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 2630 0 1 {name=l207 sig_type=std_logic lab=IB_SLC}
C {devices/lab_pin.sym} 640 2600 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {same as MOSLC_1} 690 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2600 0 0 {name=MDP_1 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2570 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 2630 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 2600 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {end dummies of the PB unit array} 1110 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2600 0 0 {name=MDP_2 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 2570 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 2600 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 2630 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 2600 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {same as MDP_1} 1530 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2600 0 0 {name=MDP_3 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 2570 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 2600 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 2630 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 2600 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {same as MDP_1} 1950 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2860 0 0 {name=MDP_4 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 2860 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 2890 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 2860 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {same as MDP_1} 270 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2860 0 0 {name=MDN_1 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2830 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 2860 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 2890 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 2860 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {end dummies of the MN1 and MN2 array} 690 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2860 0 0 {name=MDN_2 L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2830 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2860 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2890 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2860 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {same as MDN_1} 1110 2820 0 0 0.2 0.2 {}
