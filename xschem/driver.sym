v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -80 -110 -60 -110 {}
B 5 -82.5 -113.5 -78.5 -108.5 {name=INP dir=in}
T {INP} -55 -116 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -83.5 -78.5 -78.5 {name=INN dir=in}
T {INN} -55 -86 0 0 0.15 0.15 {}
L 4 80 -110 60 -110 {}
B 5 78.5 -113.5 82.5 -108.5 {name=OUTP dir=out}
T {OUTP} 40 -116 0 1 0.15 0.15 {}
L 4 80 -80 60 -80 {}
B 5 78.5 -83.5 82.5 -78.5 {name=OUTN dir=out}
T {OUTN} 40 -86 0 1 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -53.5 -78.5 -48.5 {name=IB dir=inout}
T {IB} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -23.5 -78.5 -18.5 {name=VDD dir=inout}
T {VDD} -55 -26 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -78.5 12.5 {name=VSS dir=inout}
T {VSS} -55 4 0 0 0.15 0.15 {}
T {@symname} -30 -165 0 0 0.2 0.2 {}
T {@name} -30 145 0 0 0.2 0.2 {}
