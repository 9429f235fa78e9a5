v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One-shot latch and driver} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=SET}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=RESET}
C {devices/iopin.sym} -200 -40 0 0 {name=p5 lab=RAMP}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=PULSE_B}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {NOR latch, Q low whenever RESET is high} 270 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 1 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as MPA} 690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNA L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum logic devices} 1110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MNB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as MNA} 1530 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l17 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same as MPA} 1950 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l21 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 230 0 1 {name=l23 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 220 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same as MPA} 270 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=MNC L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l25 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 600 260 0 0 {name=l26 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 640 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same as MNA} 690 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l29 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l30 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same as MNA} 1110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l33 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l34 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {same as MPA} 1530 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 260 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l37 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l38 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {same as MNA} 1950 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MSW L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l41 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 220 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {discharge switch, under 2 kohm} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=MPF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 550 0 1 {name=l45 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 600 520 0 0 {name=l46 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 640 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {same as MPA} 690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MNF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l49 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l50 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {same as MSW} 1110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 520 0 0 {name=MPG L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l53 sig_type=std_logic lab=PULSE_B}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l54 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {driver for the filter input} 1530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 0 {name=MNG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l57 sig_type=std_logic lab=PULSE_B}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l58 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {same as MSW} 1950 480 0 0 0.2 0.2 {}
