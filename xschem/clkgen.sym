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
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q0 dir=out}
L 4 80 0 100 0 {}
T {Q0} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=Q1 dir=out}
L 4 80 20 100 20 {}
T {Q1} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=Q2 dir=out}
L 4 80 40 100 40 {}
T {Q2} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=Q3 dir=out}
L 4 80 60 100 60 {}
T {Q3} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=H0 dir=out}
L 4 80 80 100 80 {}
T {H0} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=H1 dir=out}
L 4 80 100 100 100 {}
T {H1} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=H2 dir=out}
L 4 80 120 100 120 {}
T {H2} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=H3 dir=out}
L 4 80 140 100 140 {}
T {H3} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=CKD dir=out}
L 4 80 160 100 160 {}
T {CKD} 75 154 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
L 4 0 -40 0 -20 {}
L 4 0 220 0 240 {}
T {VDD} 4 -18 0 0 0.12 0.12 {}
T {VSS} 4 206 0 0 0.12 0.12 {}
T {@symname} -30 100.0 0 0 0.2 0.2 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
