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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 145 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IB dir=in}
L 4 -80 40 -60 40 {}
T {IB} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=MODE dir=in}
L 4 -80 60 -60 60 {}
T {MODE} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ARM dir=in}
L 4 -80 80 -60 80 {}
T {ARM} -55 74 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=NB dir=out}
L 4 60 0 80 0 {}
T {NB} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=MODEB dir=out}
L 4 60 20 80 20 {}
T {MODEB} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=ARMB dir=out}
L 4 60 40 80 40 {}
T {ARMB} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VDDH dir=out}
L 4 60 60 80 60 {}
T {VDDH} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=ND dir=out}
L 4 60 80 80 80 {}
T {ND} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=PD dir=out}
L 4 60 100 80 100 {}
T {PD} 55 94 0 1 0.15 0.15 {}
