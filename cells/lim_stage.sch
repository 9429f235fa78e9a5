v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiter gain stage} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -70 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 -10 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -200 20 0 0 {name=p7 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {10 units, 18 uA tail} 290 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M1 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {6/2 standard Vt: gain near 4, offset under 0.2 mV at the input} 850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=M2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Matched to M1} 1410 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=R1 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 230 0 1 {name=l14 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {41 kohm: its drop sets the next common mode} 290 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 200 0 0 {name=R2 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 170 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 230 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 740 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Matched to R1} 850 160 0 0 0.2 0.2 {}
