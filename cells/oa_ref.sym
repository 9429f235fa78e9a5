v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
L 4 -120 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSS dir=inout}
L 4 -120 -40 -100 -40 {}
T {VSS} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=PB dir=out}
L 4 100 -20 120 -20 {}
T {PB} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IB_LIM dir=out}
L 4 100 0 120 0 {}
T {IB_LIM} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=IB_DBL dir=out}
L 4 100 20 120 20 {}
T {IB_DBL} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=IB_LPF dir=out}
L 4 100 40 120 40 {}
T {IB_LPF} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=IB_SLC dir=out}
L 4 100 60 120 60 {}
T {IB_SLC} 95 54 0 1 0.2 0.2 {}
