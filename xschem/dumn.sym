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
L 4 -30 -20 30 -20 {}
L 4 30 -20 30 20 {}
L 4 30 20 -30 20 {}
L 4 -30 20 -30 -20 {}
L 4 0 -40 0 -20 {}
L 4 -50 0 -30 0 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=A dir=inout}
B 5 -52.5 -2.5 -47.5 2.5 {name=ENB dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -20 -8 0 0 0.2 0.2 {}
T {@name} 35 -35 0 0 0.2 0.2 {}
T {A} 5 -37 0 0 0.15 0.15 {}
T {ENB} -27 -15 0 0 0.12 0.12 {}
T {VSS} 5 25 0 0 0.12 0.12 {}
