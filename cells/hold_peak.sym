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
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 245 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDDH dir=in}
L 4 -80 40 -60 40 {}
T {VDDH} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IN dir=in}
L 4 -80 60 -60 60 {}
T {IN} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=FB dir=in}
L 4 -80 80 -60 80 {}
T {FB} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=NB dir=in}
L 4 -80 100 -60 100 {}
T {NB} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ND dir=in}
L 4 -80 120 -60 120 {}
T {ND} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ARM dir=in}
L 4 -80 140 -60 140 {}
T {ARM} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ARMB dir=in}
L 4 -80 160 -60 160 {}
T {ARMB} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=MODE dir=in}
L 4 -80 180 -60 180 {}
T {MODE} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=MODEB dir=in}
L 4 -80 200 -60 200 {}
T {MODEB} -55 194 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 60 0 80 0 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
