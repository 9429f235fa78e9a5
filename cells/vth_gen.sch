v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Banba threshold generator} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=BG}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=TA}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=TB}
C {devices/opin.sym} -200 40 0 0 {name=p7 lab=VTH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {three equal sources of the current sum} 270 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 1 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as MA} 690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MO L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {same as MA} 1110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1460 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {one unit} 1530 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1880 0 0 0 {name=Q20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l16 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {eight units} 1950 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 260 0 0 {name=Q21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 180 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 290 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {same as Q20} 270 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 620 260 0 0 {name=Q22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l22 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 600 260 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 290 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as Q20} 690 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1040 260 0 0 {name=Q23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l25 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {same as Q20} 1110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1460 260 0 0 {name=Q24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l28 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {same as Q20} 1530 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1880 260 0 0 {name=Q25 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l31 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {same as Q20} 1950 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 520 0 0 {name=Q26 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l34 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 180 520 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 550 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {same as Q20} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 620 520 0 0 {name=Q27 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l37 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 600 520 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 550 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {same as Q20} 690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 520 0 0 {name=R0 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l40 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l41 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {delta VEB resistor} 1110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 520 0 0 {name=RA1 L=132 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l43 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l44 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {VEB resistor, tapped for the op-amp} 1530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 520 0 0 {name=RA2 L=308 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 490 0 1 {name=l46 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1880 550 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {tap at 0.7 of VEB puts the op-amp inputs in the PMOS-lvt window} 1950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 780 0 0 {name=RB1 L=132 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 750 0 1 {name=l49 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 200 810 0 1 {name=l50 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 180 780 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {same as RA2} 270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 780 0 0 {name=RB2 L=308 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 750 0 1 {name=l52 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 620 810 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 780 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {same as RA2} 690 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 780 0 0 {name=R3 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l55 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {output resistor, ratio to RA sets the slope of VTH} 1110 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 780 0 0 {name=CV model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l58 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {holds VTH against comparator kickback} 1530 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 780 0 0 {name=MPS L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 810 0 1 {name=l60 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1860 780 0 0 {name=l61 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1900 750 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 780 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {one unit into the sense pnp} 1950 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 1040 0 0 {name=QS model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l64 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {sense pnp: A above VS means Q1 carries more than one unit} 270 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1040 0 0 {name=MPT L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l67 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l68 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {same as MPS} 690 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MND L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l71 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l72 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {local NMOS bias diode} 1110 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1040 0 0 {name=MNT L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1010 0 1 {name=l75 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=l76 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1040 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {detector tail, one unit} 1530 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1040 0 0 {name=MD1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 1010 0 1 {name=l79 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1860 1040 0 0 {name=l80 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=l81 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 1900 1040 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {detector pair compares A with VS} 1950 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MD2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l83 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l84 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l85 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {same as MD1} 270 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1300 0 0 {name=MLA L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 1330 0 1 {name=l87 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l88 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1300 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {same as MPS} 690 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1300 0 0 {name=MLO L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l91 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l92 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {same as MPS} 1110 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1300 0 0 {name=MJ L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 1330 0 1 {name=l95 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1440 1300 0 0 {name=l96 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 1480 1270 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 1300 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {injects into A while Q1 is starved, so offset cannot hold the loop low} 1530 1260 0 0 0.2 0.2 {}
