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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MT L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail, two units} 270 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MI1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 1 {name=l5 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=TL}
T {large pair for low offset, own well} 690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MI2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=TL}
T {same as MI1} 1110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 0 0 0 {name=ML1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {lvt load leaves the input pair out of triode at ff and 85 C} 1530 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 0 0 0 {name=ML2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as ML1} 1950 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=MO L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 220 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {four times ML1 for zero systematic offset} 270 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 260 0 0 {name=MPO L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 290 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 260 0 0 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {four units} 690 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 260 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l30 sig_type=std_logic lab=CZ}
T {Miller capacitor} 1110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 260 0 0 {name=RZ L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l31 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l32 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {zero-nulling resistor} 1530 220 0 0 0.2 0.2 {}
