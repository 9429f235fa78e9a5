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
B 5 -122.5 -22.5 -117.5 -17.5 {name=BG dir=in}
L 4 -120 -20 -100 -20 {}
T {BG} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PB dir=in}
L 4 -120 0 -100 0 {}
T {PB} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=A dir=out}
L 4 100 20 120 20 {}
T {A} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=B dir=out}
L 4 100 40 120 40 {}
T {B} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VTH dir=out}
L 4 100 60 120 60 {}
T {VTH} 95 54 0 1 0.2 0.2 {}
