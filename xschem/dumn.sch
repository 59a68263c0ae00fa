v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=ENB}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MD
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -30 180 -30 {lab=A}
C {lab_pin.sym} 180 -30 0 1 {name=l_26941366 sig_type=std_logic lab=A}
N 120 30 180 30 {lab=A}
C {lab_pin.sym} 180 30 0 1 {name=l_12611883 sig_type=std_logic lab=A}
N 80 0 40 0 {lab=ENB}
C {lab_pin.sym} 40 0 0 0 {name=l_30396865 sig_type=std_logic lab=ENB}
N 120 0 150 0 {lab=VSS}
C {lab_pin.sym} 150 0 0 1 {name=l_1782567 sig_type=std_logic lab=VSS}
T {MD 1.5/0.13 = half the switch NMOS (3/0.13), drain and source both on A,
gate on the switch's complement ENB: when the switch opens, MD turns on and
takes back about the half of the channel charge that the switch dumps on A.} 260 -40 0 0 0.25 0.25 {}
T {dumn: half-size NMOS dummy against the charge that an opening NMOS switch
leaves on node A (used on the array output nodes, review R7).} -300 -180 0 0 0.3 0.3 {}
