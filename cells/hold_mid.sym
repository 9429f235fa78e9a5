v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 165 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDDH dir=in}
L 4 -80 40 -60 40 {}
T {VDDH} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PEAK dir=in}
L 4 -80 60 -60 60 {}
T {PEAK} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VALLEY dir=in}
L 4 -80 80 -60 80 {}
T {VALLEY} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=FB dir=in}
L 4 -80 100 -60 100 {}
T {FB} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=NB dir=in}
L 4 -80 120 -60 120 {}
T {NB} -55 114 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=MID dir=out}
L 4 60 0 80 0 {}
T {MID} 55 -6 0 1 0.15 0.15 {}
