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
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -83.5 -78.5 -78.5 {name=IBIAS dir=in}
T {IBIAS} -55 -86 0 0 0.15 0.15 {}
L 4 80 -80 60 -80 {}
B 5 78.5 -83.5 82.5 -78.5 {name=IBD dir=inout}
T {IBD} 40 -86 0 1 0.15 0.15 {}
L 4 80 -50 60 -50 {}
B 5 78.5 -53.5 82.5 -48.5 {name=IBT dir=inout}
T {IBT} 40 -56 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 78.5 -23.5 82.5 -18.5 {name=IBB dir=inout}
T {IBB} 40 -26 0 1 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -53.5 -78.5 -48.5 {name=VDD dir=inout}
T {VDD} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -23.5 -78.5 -18.5 {name=VSS dir=inout}
T {VSS} -55 -26 0 0 0.15 0.15 {}
T {@symname} -30 -135 0 0 0.2 0.2 {}
T {@name} -30 115 0 0 0.2 0.2 {}
