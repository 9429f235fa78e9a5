* Mirror with its gate net PB on every kind of card
.subckt other A B
XMO A PB B B sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt mirror VDD VSS PB OUT IN params: unit=1
* PB as drain and gate of the diode
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XMP2 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1
XMP3 N1
* gate on the continuation line
+ PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1
MN1 PB IN VSS VSS nmos L=1 W=2
MN2 OUT PB N1 VSS nmos L=1 W=2
XMN3 N1 IN PB VSS sky130_fd_pr__nfet_01v8 L=1 W=2
XR1 PB VSS VSS sky130_fd_pr__res_high_po_0p35 L=10
XAMP OUT PB IN VDD amp
C1 PB VSS 10f
.ends
