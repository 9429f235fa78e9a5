v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}
L 4 60 -20 80 -20 {}
T {VDD} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
L 4 60 0 80 0 {}
T {VSS} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
L 4 -80 -20 -60 -20 {}
T {IN} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=TRIG dir=out}
L 4 60 20 80 20 {}
T {TRIG} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IB dir=in}
L 4 -80 0 -60 0 {}
T {IB} -55 -6 0 0 0.2 0.2 {}
T {@symname} -50 -60 0 0 0.25 0.25 {}
T {@name} -50 45 0 0 0.2 0.2 {}
