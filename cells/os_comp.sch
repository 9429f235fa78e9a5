v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp comparator} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MBP L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {one unit into the local NMOS bias} 270 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MBN L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {local NMOS bias diode} 690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail, four units} 1110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS-lvt pair for VTH of 0.81 to 0.98 V} 1530 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as M1} 1950 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=MLA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l21 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 220 230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same as MBP} 270 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 260 0 0 {name=MLB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 290 0 1 {name=l25 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 600 260 0 0 {name=l26 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 640 230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as MBP} 690 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l29 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l30 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {second stage} 1110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l33 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {eight units, twice the balanced pull-up} 1530 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l37 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l38 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {output inverters restore the edges} 1950 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l41 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 220 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {output inverters restore the edges} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 550 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 520 0 0 {name=l46 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 640 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {same as MP3} 690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l50 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {same as MN3} 1110 480 0 0 0.2 0.2 {}
