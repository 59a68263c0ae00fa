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
L 4 80 -20 80 360 {}
L 4 80 360 -80 360 {}
L 4 -80 360 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=QS_A dir=in}
L 4 -100 0 -80 0 {}
T {QS_A} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=QP_A dir=in}
L 4 -100 20 -80 20 {}
T {QP_A} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=QS_B dir=in}
L 4 -100 40 -80 40 {}
T {QS_B} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=QP_B dir=in}
L 4 -100 60 -80 60 {}
T {QP_B} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=D dir=in}
L 4 -100 80 -80 80 {}
T {D} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=SN_A dir=out}
L 4 80 0 100 0 {}
T {SN_A} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=SNB_A dir=out}
L 4 80 20 100 20 {}
T {SNB_A} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=PH_A dir=out}
L 4 80 40 100 40 {}
T {PH_A} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=PHB_A dir=out}
L 4 80 60 100 60 {}
T {PHB_A} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=PL_A dir=out}
L 4 80 80 100 80 {}
T {PL_A} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=PLB_A dir=out}
L 4 80 100 100 100 {}
T {PLB_A} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=EQ_A dir=out}
L 4 80 120 100 120 {}
T {EQ_A} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=EQB_A dir=out}
L 4 80 140 100 140 {}
T {EQB_A} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=SN_B dir=out}
L 4 80 160 100 160 {}
T {SN_B} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=SNB_B dir=out}
L 4 80 180 100 180 {}
T {SNB_B} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=PH_B dir=out}
L 4 80 200 100 200 {}
T {PH_B} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=PHB_B dir=out}
L 4 80 220 100 220 {}
T {PHB_B} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=PL_B dir=out}
L 4 80 240 100 240 {}
T {PL_B} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=PLB_B dir=out}
L 4 80 260 100 260 {}
T {PLB_B} 75 254 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=EQ_B dir=out}
L 4 80 280 100 280 {}
T {EQ_B} 75 274 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=EQB_B dir=out}
L 4 80 300 100 300 {}
T {EQB_B} 75 294 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 377.5 2.5 382.5 {name=VSS dir=inout}
L 4 0 -40 0 -20 {}
L 4 0 360 0 380 {}
T {VDD} 4 -18 0 0 0.12 0.12 {}
T {VSS} 4 346 0 0 0.12 0.12 {}
T {@symname} -30 170.0 0 0 0.2 0.2 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
