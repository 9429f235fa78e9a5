v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VDD dir=inout}
L 4 60 -50 80 -50 {}
T {VDD} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VSS dir=inout}
L 4 60 -30 80 -30 {}
T {VSS} 55 -36 0 1 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=INP dir=in}
L 4 -80 -50 -60 -50 {}
T {INP} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INN dir=in}
L 4 -80 -30 -60 -30 {}
T {INN} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=AVGP dir=in}
L 4 -80 -10 -60 -10 {}
T {AVGP} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=AVGN dir=in}
L 4 -80 10 -60 10 {}
T {AVGN} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=REF dir=in}
L 4 -80 30 -60 30 {}
T {REF} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUTP dir=out}
L 4 60 -10 80 -10 {}
T {OUTP} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=OUTN dir=out}
L 4 60 10 80 10 {}
T {OUTN} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=NB dir=in}
L 4 -80 50 -60 50 {}
T {NB} -55 44 0 0 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.2 0.2 {}
