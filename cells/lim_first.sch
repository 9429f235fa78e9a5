v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiter first stage} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -70 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=AVGP}
C {devices/ipin.sym} -200 -10 0 0 {name=p6 lab=AVGN}
C {devices/opin.sym} -200 20 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -200 50 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -200 80 0 0 {name=p9 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Takes IB, 2/2 unit of every tail in the limiter} 290 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M5 L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {16 units, 29 uA tail} 850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=M1 L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {60/2 standard Vt: sigma(Vos) near 0.45 mV, weak inversion for gm} 1410 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=l15 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Matched to M1} 290 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 760 200 0 0 {name=R1 L=280 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 230 0 1 {name=l18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 740 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {32 kohm, gain near 9; 2.85 um wide for 0.1 % matching} 850 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 200 0 0 {name=R2 L=280 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {Matched to R1} 1410 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l23 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 220 430 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l25 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 400 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {One unit, 1.8 uA correction tail} 290 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 400 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 1 {name=l27 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 780 430 0 1 {name=l28 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 740 400 0 0 {name=l29 sig_type=std_logic lab=AVGP}
C {devices/lab_pin.sym} 780 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {Correction pair, AVGP lowers OUTP} 850 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 400 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l31 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l32 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l33 sig_type=std_logic lab=AVGN}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {Matched to M3} 1410 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 600 0 0 {name=R3 L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l35 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 200 630 0 1 {name=l36 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 180 600 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {61 kohm degeneration: correction gm about 3 % of M1} 290 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 600 0 0 {name=R4 L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 570 0 1 {name=l38 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 760 630 0 1 {name=l39 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 740 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Matched to R3} 850 560 0 0 0.2 0.2 {}
